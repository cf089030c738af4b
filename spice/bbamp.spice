* bbamp: baseband amplifier and the bias reference of wurx

* ---- gmref: beta multiplier on a switched-capacitor resistor ----
* gm(MN1) = k / R with R = 1 / (2 fLO Csc), k between 1 (strong inversion) and ln 4 (weak), so
* the transconductor's gm follows the filter's f C products over corners.
.subckt gmref lo lob en ibl iba ibc vdd vss

* enable; enb also drives the start kick below
XIe1 enb en vdd vdd sg13_lv_pmos w=2u l=0.13u
XIe2 enb en vss vss sg13_lv_nmos w=1u l=0.13u

* core, K = 4
XR1 nb nb vss vss sg13_lv_nmos w=4u l=0.5u ng=2        ; MN1, 12 uA at tt: L = 0.5u keeps nb's pole fast
XR2 pb nb rs vss sg13_lv_nmos w=16u l=0.5u ng=8        ; MN2 = 4 x MN1, one wide device
XR3 nb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2          ; 1:1 mirror; its four gates on pb (about 100 fF)
XR4 pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2          ;   make the mirror's pole the dominant one (RB-1)
XCs rs vss cap_cmim w=16u l=16u                         ; 384 fF: R Cs = 3 ns, a 15 % step on rs at each dump

* switched-capacitor resistor: two units in antiphase, R = 1 / (2 fLO Csc), 8 kohm
XSa1 rs lo ca vss sg13_lv_nmos w=1u l=0.13u             ; rs near 70 mV: NMOS switches fully on at ss
XSa2 ca lob vss vss sg13_lv_nmos w=1u l=0.13u           ;   (Ron Csc about 50 ps, a tenth of a half period)
XSb1 rs lob cb vss sg13_lv_nmos w=1u l=0.13u
XSb2 cb lo vss vss sg13_lv_nmos w=1u l=0.13u
XCa ca vss cap_cmim w=6.8u l=6.8u                       ; Csc 69 fF: sets ibl to 12 uA at tt
XCb cb vss cap_cmim w=6.8u l=6.8u

* power-down: gates to the rails, capacitors discharged (their start values)
XR5 pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XR6 nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XR7 rs enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XR8 ca enb vss vss sg13_lv_nmos w=0.3u l=0.13u
XR9 cb enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* start kick: enb's fall pulls pb about 0.5 V down at once, near its working value
XCk pb enb cap_cmim w=8.2u l=8.2u                       ; 100 fF against about 120 fF on pb

* start-up: while nb is low, su is high and XS1 pulls pb down and nb up
XS1 pb su nb vss sg13_lv_nmos w=4u l=0.5u               ; strong: pb has to fall 0.6 V at once
XS2 su nb vss vss sg13_lv_nmos w=8u l=0.5u              ; sense: twice MN1, so su falls before nb settles
XS3 su enb vdd vdd sg13_lv_pmos w=0.3u l=2u             ; pull-up, a few uA, off with en low
XS4 su enb vss vss sg13_lv_nmos w=0.3u l=0.13u          ; en low: start-up parked off

* outputs
XOl ibl nb vss vss sg13_lv_nmos w=4u l=0.5u ng=2        ; ibl: 1:1 with MN1, sunk from lnta's PMOS diode
XOa iba pb vdd vdd sg13_lv_pmos w=4.15u l=1u ng=2       ; iba: 10 uA at tt into bbamp's NMOS diode
XOc ibc pb vdd vdd sg13_lv_pmos w=4.15u l=1u ng=2       ; ibc: 10 uA at tt into cmp's NMOS diode
.ends gmref

.subckt bbcore sump sumn oqp oqn outp outn vcm iba arst en vdd vss

* ---- enable and reset logic (static CMOS on vdd; en and arst swing 0..vddd) ----
XIe1 enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u      ; enb = not en
XIe2 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
XIa1 arstb arst vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; arstb = not arst (PMOS half of the reset TGs)
XIa2 arstb arst vss vss sg13_lv_nmos w=0.3u l=0.13u

* ---- bias: the reference's iba into the mirror diode ----
XB1 iba iba vss vss sg13_lv_nmos w=8u l=2u ng=2           ; 10 uA; L = 2u: little DIBL, so the mirrors copy it at any Vds
XB2 iba enb vss vss sg13_lv_nmos w=0.5u l=0.13u           ; en low: mirror gates to vss
XCk iba en cap_cmim w=11.5u l=11.5u                        ; start kick, 200 fF: en's rise lifts the mirror gates (about
*                                                            450 fF) near their working value, which 10 uA alone took 40 ns to reach
XB3 pbl iba vss vss sg13_lv_nmos w=4u l=2u                ; 5 uA for the PMOS bias of the vcm replica
XB4 pbl pbl vdd vdd sg13_lv_pmos w=2u l=2u
XB5 pbl en vdd vdd sg13_lv_pmos w=0.5u l=0.13u            ; en low: PMOS gates to vdd

* ---- vcm: Vgs of an input-pair replica (same current density) over a tail-like diode ----
XV1 vcm pbl vdd vdd sg13_lv_pmos w=2u l=2u           ; 5 uA
XV2 vcm vcm vs vss sg13_lv_nmos w=5u l=0.5u          ; half an input device at half its current
XV3 vs vs vss vss sg13_lv_nmos w=4u l=4u            ; diode near XB1's density: the tail's Vgs, so the tail keeps Vds > Vdsat
XCv vcm vss cap_cmim w=3.6u l=3.6u                   ; 20 fF: quiet reference for the CMFB; small for start-up
*                                                      (60 fF left vcm 5 % low when arst fell at 35 ns)
XCkv vcm en cap_cmim w=16.3u l=16.3u                  ; start kick, 400 fF: en's rise lifts vcm (about 400 fF, most of it
*                                                      the pseudo-resistor replica) by about 0.5 V; 5 uA alone took 40 ns

* ---- first stage ----
XT tail iba vss vss sg13_lv_nmos w=16u l=2u ng=4           ; 20 uA tail
XM1 d1 sump tail vss sg13_lv_nmos w=10u l=0.5u       ; input pair: WL = 5 um2 for 2.5 mV sigma
XM2 d2 sumn tail vss sg13_lv_nmos w=10u l=0.5u       ;   gm about 200 uS each at 10 uA
XL1 d1 cmx vdd vdd sg13_lv_pmos w=2.35u l=0.5u       ; loads, 11 uA each, all under CMFB control (a fixed part
XL2 d2 cmx vdd vdd sg13_lv_pmos w=2.35u l=0.5u       ;   let outputs and summing nodes rest at 0 V: found at ss)
XE1 d1 iba vss vss sg13_lv_nmos w=0.8u l=2u           ; 1 uA bleed: with the pair and the loads off (outputs at
XE2 d2 iba vss vss sg13_lv_nmos w=0.8u l=2u           ;   0 V) it pulls d1/d2 down, turns XP1/XP2 on: no dead state

* ---- second stage: PMOS common source, NMOS sink, on oqp/oqn ----
XP1 oqp d1 vdd vdd sg13_lv_pmos w=6u l=0.5u          ; 15 uA, gm2 about 170 uS
XN1 oqp iba vss vss sg13_lv_nmos w=12u l=2u ng=3           ; 15 uA sink
XP2 oqn d2 vdd vdd sg13_lv_pmos w=6u l=0.5u
XN2 oqn iba vss vss sg13_lv_nmos w=12u l=2u ng=3
XRz1 d1 cz1 vss rhigh w=0.5u l=2u                    ; Rz about 1.5/gm2: zero into the left half plane
XCc1 cz1 oqp cap_cmim w=7.6u l=7.6u                  ; Cc 88 fF: GBW = gm1 / (2 pi Cc) about 250 MHz
XRz2 d2 cz2 vss rhigh w=0.5u l=2u
XCc2 cz2 oqn cap_cmim w=7.6u l=7.6u
* reset-time slew helper: while en and arst are high, about 30 uA more sink on each output. The
* outputs start at vdd (power-down park) and, with the summing nodes and CH2 on them through arst,
* slewed down at 15 uA: the stage was still off its operating point when arst fell at 35 ns, the
* summing nodes froze a 10 to 40 mV differential error (with mismatch) on CH2, and it came out x8
* at the output and decayed with the high-pass (about 1 us): tens of mV of false offset.
XKe1 oqp en ke1 vss sg13_lv_nmos w=0.5u l=0.13u
XKa1 ke1 arst vss vss sg13_lv_nmos w=1u l=4u          ; long: the arst gate drive sets ~30 uA, no bias needed
XKe2 oqn en ke2 vss sg13_lv_nmos w=0.5u l=0.13u
XKa2 ke2 arst vss vss sg13_lv_nmos w=1u l=4u

* ---- CMFB: two pairs compare each output with vcm; the sensing side's diode drives the loads ----
XCtA1 ta1 iba vss vss sg13_lv_nmos w=4u l=2u          ; 5 uA each source (mirror fingers): each pair degenerated by
XCtA2 ta2 iba vss vss sg13_lv_nmos w=4u l=2u          ;   33 kohm (Gm about gm / 2): CM loop gain, swing range
XRdA ta1 ta2 vss rhigh w=0.5u l=11u
XCA1 cmx outp ta1 vss sg13_lv_nmos w=2u l=0.5u
XCA2 cmy vcm ta2 vss sg13_lv_nmos w=2u l=0.5u
XCtB1 tb1 iba vss vss sg13_lv_nmos w=4u l=2u
XCtB2 tb2 iba vss vss sg13_lv_nmos w=4u l=2u
XRdB tb1 tb2 vss rhigh w=0.5u l=11u
XCB1 cmx outn tb1 vss sg13_lv_nmos w=2u l=0.5u
XCB2 cmy vcm tb2 vss sg13_lv_nmos w=2u l=0.5u
XDX cmx cmx vdd vdd sg13_lv_pmos w=2.1u l=0.5u        ; 10 uA; the loads mirror it x1.1, w trimmed for Vds (short L: small cmx cap)
XDY cmy cmy vdd vdd sg13_lv_pmos w=2.1u l=0.5u         ; dummy diode: equal drain voltages
XPX cmx en vdd vdd sg13_lv_pmos w=0.3u l=0.13u       ; en low: loads off
XPD1 d1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u       ; en low: XP1/XP2 off, outputs fall to 0 V, so
XPD2 d2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u       ;   the wide sinks leak with no Vds
XPO1 oqp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u      ; en low: outputs (and, through arst, the summing nodes) at
XPO2 oqn en vdd vdd sg13_lv_pmos w=0.3u l=0.13u      ;   vdd: from there the CMFB pulls them down fast (from 0 V
*                                                      the 1 uA bleeds took 80 ns to bring the stage back)

* ---- feedback: Cf = CH2/8 (12.5 fF), bottom plate on the low-impedance output ----
XCf1 sump outn cap_cmim w=2.83u l=2.83u
XCf2 sumn outp cap_cmim w=2.83u l=2.83u
* arst: transmission gate across each Cf
XA1n sump arst outn vss sg13_lv_nmos w=0.5u l=0.13u
XA1p sump arstb outn vdd sg13_lv_pmos w=0.5u l=0.13u
XA2n sumn arst outp vss sg13_lv_nmos w=0.5u l=0.13u
XA2p sumn arstb outp vdd sg13_lv_pmos w=0.5u l=0.13u
* pseudo-resistor: two 0.3/5 PMOS in series (half the Vds each), n-well on the summing node
XH1a sump hpg hm1 sump sg13_lv_pmos w=0.3u l=5u
XH1b hm1 hpg outn sump sg13_lv_pmos w=0.3u l=5u
XH2a sumn hpg hm2 sumn sg13_lv_pmos w=0.3u l=5u
XH2b hm2 hpg outp sumn sg13_lv_pmos w=0.3u l=5u
* replica: 29 fingers of the same 0.3/5 device, source and well at vcm (the summing nodes' DC)
* R = 2 k Ut / Ihp: k = 29, Ihp about 9 nA gives about 150 Mohm: 0.15 MHz tt, 0.07 ss, 0.3 ff
XHr hpg hpg vcm vcm sg13_lv_pmos w=8.7u l=5u ng=29
XHp hpg enb vss vss sg13_lv_nmos w=0.3u l=0.13u       ; en low: hpg at 0 V, so at start-up the pseudo-resistors
*                                                      conduct hard and the replica (not the 9 nA sink) sets hpg
XHs hpg iba vss vss sg13_lv_nmos w=0.15u l=40u         ; Ihp = iba x (0.15/40)/(8/2), about 9 nA

* ---- dead-state guard ----
* With the summing nodes near 0 V the pair and its tail carry nothing, the CMFB holds the outputs
* near 0.45 V (the loads need only the bleed) and the pseudo-resistors stay off. Transients held
* that state for their whole length (100 us at ss, 2 us at tt and ff). When the tail sags, det falls
* and two small PMOS sources lift both summing nodes until the tail is back. Only the summing
* nodes are pushed, so the guard's own action raises the tail and ends it (pulling d1/d2 down
* instead held the tail low and latched the guard on).
XG1 det vcm tail vss sg13_lv_nmos w=0.3u l=4u         ; trip sense: the pair's Vgs at 1/270 of its W/L, 95 nA at work
*                                                      against a 0.3 to 0.45 uA pull-up; trips at a tail sag of 90 mV
*                                                      (ss) to 180 mV (ff)
XG10 hold vcm tail vss sg13_lv_nmos w=0.3u l=2u       ; hold sense, 120 to 170 nA at work: while dead it adds to XG1, so
XG11 det dead hold vss sg13_lv_nmos w=0.3u l=0.13u    ;   the guard lets go only near the working point, or just above it
XG2 det pbl vdd vdd sg13_lv_pmos w=0.3u l=4u          ; pull-up from the vcm replica's bias
XG3 det en vdd vdd sg13_lv_pmos w=0.3u l=0.13u        ; en low: guard off
XG4 dead det vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XG5 dead det vss vss sg13_lv_nmos w=0.3u l=0.13u
XG6 live dead vdd vdd sg13_lv_pmos w=0.3u l=0.13u     ; live sits on vdd at work: Vsg = 0 on the sources below
XG7 live dead vss vss sg13_lv_nmos w=0.3u l=0.13u
* PMOS sources rather than NMOS followers from vdd: followers stop near vdd - Vt, 70 mV short of
* the working point at ss, and the pseudo-resistors close the rest at about 1 mV/us. The cost is
* leakage into the summing nodes at ff: 14 pA at 0.15/4 (0.7 mV of common mode), 42 pA at 0.3/2.
XG8 sump live vdd vdd sg13_lv_pmos w=0.15u l=4u       ; about 1.3 uA at ss: 10 mV/ns on CH2 and Cf
XG9 sumn live vdd vdd sg13_lv_pmos w=0.15u l=4u

* estimated wire loads
Cw_sump sump vss 2f   ; estimated wire load
Cw_sumn sumn vss 2f   ; estimated wire load
.ends bbcore

* the amplifier: its output stage drives the loop's side directly (amp_stb opens the loop
* between oqp/oqn and outp/outn of bbcore)
.subckt bbamp sump sumn outp outn vcm iba arst en vdd vss
Xcore sump sumn outp outn outp outn vcm iba arst en vdd vss bbcore
.ends bbamp
