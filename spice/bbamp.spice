* bbamp: baseband amplifier and bias reference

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

* enable and reset inverters
XIe1 enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u      ; enb = not en
XIe2 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
XIa1 arstb arst vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; arstb = not arst, for the reset gates' PMOS
XIa2 arstb arst vss vss sg13_lv_nmos w=0.3u l=0.13u

* bias mirror
XB1 iba iba vss vss sg13_lv_nmos w=8u l=2u ng=2           ; 10 uA; L = 2u: little DIBL, so the mirrors copy it at any Vds
XB2 iba enb vss vss sg13_lv_nmos w=0.5u l=0.13u           ; en low: mirror gates to vss
XCk iba en cap_cmim w=11.5u l=11.5u                        ; start kick, 200 fF: en's rise lifts the 450 fF of mirror gates
XB3 pbl iba vss vss sg13_lv_nmos w=4u l=2u                ; 5 uA for the PMOS bias of the vcm replica
XB4 pbl pbl vdd vdd sg13_lv_pmos w=2u l=2u
XB5 pbl en vdd vdd sg13_lv_pmos w=0.5u l=0.13u            ; en low: PMOS gates to vdd

* vcm, an input-pair replica
XV1 vcm pbl vdd vdd sg13_lv_pmos w=2u l=2u           ; 5 uA
XV2 vcm vcm vs vss sg13_lv_nmos w=5u l=0.5u          ; half an input device at half its current
XV3 vs vs vss vss sg13_lv_nmos w=4u l=4u            ; diode near XB1's density: the tail's Vgs, so the tail keeps Vds > Vdsat
XCv vcm vss cap_cmim w=3.6u l=3.6u                   ; 20 fF: quiet CMFB reference, small for start-up
XCkv vcm en cap_cmim w=16.3u l=16.3u                  ; start kick, 400 fF: en's rise lifts vcm by about 0.5 V

* first stage
XT tail iba vss vss sg13_lv_nmos w=16u l=2u ng=4           ; 20 uA tail
XM1 d1 sump tail vss sg13_lv_nmos w=10u l=0.5u       ; input pair: WL = 5 um2 for 2.5 mV sigma
XM2 d2 sumn tail vss sg13_lv_nmos w=10u l=0.5u       ; gm about 200 uS each at 10 uA
XL1 d1 cmx vdd vdd sg13_lv_pmos w=2.35u l=0.5u       ; loads, 11 uA each, all of it under CMFB control
XL2 d2 cmx vdd vdd sg13_lv_pmos w=2.35u l=0.5u
XE1 d1 iba vss vss sg13_lv_nmos w=0.8u l=2u           ; 1 uA bleed: turns XP1 on with the pair and loads off
XE2 d2 iba vss vss sg13_lv_nmos w=0.8u l=2u

* second stage
XP1 oqp d1 vdd vdd sg13_lv_pmos w=6u l=0.5u          ; 15 uA, gm2 about 170 uS
XN1 oqp iba vss vss sg13_lv_nmos w=12u l=2u ng=3           ; 15 uA sink
XP2 oqn d2 vdd vdd sg13_lv_pmos w=6u l=0.5u
XN2 oqn iba vss vss sg13_lv_nmos w=12u l=2u ng=3
XRz1 d1 cz1 vss rhigh w=0.5u l=2u                    ; Rz about 1.5/gm2: zero into the left half plane
XCc1 cz1 oqp cap_cmim w=7.6u l=7.6u                  ; Cc 88 fF: GBW = gm1 / (2 pi Cc) about 250 MHz
XRz2 d2 cz2 vss rhigh w=0.5u l=2u
XCc2 cz2 oqn cap_cmim w=7.6u l=7.6u
* slew helper during reset
XKe1 oqp en ke1 vss sg13_lv_nmos w=0.5u l=0.13u
XKa1 ke1 arst vss vss sg13_lv_nmos w=1u l=4u          ; long: the arst gate drive sets ~30 uA, no bias needed
XKe2 oqn en ke2 vss sg13_lv_nmos w=0.5u l=0.13u
XKa2 ke2 arst vss vss sg13_lv_nmos w=1u l=4u

* CMFB, two pairs against vcm
XCtA1 ta1 iba vss vss sg13_lv_nmos w=4u l=2u          ; 5 uA, one mirror finger
XCtA2 ta2 iba vss vss sg13_lv_nmos w=4u l=2u
XRdA ta1 ta2 vss rhigh w=0.5u l=11u                  ; 33 kohm: Gm about gm / 2, for CM loop gain and swing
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
XPD1 d1 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u       ; en low: XP1, XP2 off
XPD2 d2 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPO1 oqp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u      ; en low: outputs, and through arst the summing nodes, at vdd
XPO2 oqn en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* feedback capacitors
XCf1 sump outn cap_cmim w=2.83u l=2.83u              ; Cf = CH2/8, 12.5 fF, bottom plate on the output
XCf2 sumn outp cap_cmim w=2.83u l=2.83u
* reset gates across Cf
XA1n sump arst outn vss sg13_lv_nmos w=0.5u l=0.13u
XA1p sump arstb outn vdd sg13_lv_pmos w=0.5u l=0.13u
XA2n sumn arst outp vss sg13_lv_nmos w=0.5u l=0.13u
XA2p sumn arstb outp vdd sg13_lv_pmos w=0.5u l=0.13u
* pseudo-resistors
XH1a sump hpg hm1 sump sg13_lv_pmos w=0.3u l=5u      ; two in series, half the Vds each, well on the summing node
XH1b hm1 hpg outn sump sg13_lv_pmos w=0.3u l=5u
XH2a sumn hpg hm2 sumn sg13_lv_pmos w=0.3u l=5u
XH2b hm2 hpg outp sumn sg13_lv_pmos w=0.3u l=5u
* pseudo-resistor replica
XHr hpg hpg vcm vcm sg13_lv_pmos w=8.7u l=5u ng=29    ; 29 fingers at vcm: R = 2 k Ut / Ihp, about 150 Mohm
XHp hpg enb vss vss sg13_lv_nmos w=0.3u l=0.13u       ; en low: hpg at 0 V, pseudo-resistors on hard at start-up
XHs hpg iba vss vss sg13_lv_nmos w=0.15u l=40u         ; Ihp = iba x (0.15/40)/(8/2), about 9 nA

* dead-state guard
XG1 det vcm tail vss sg13_lv_nmos w=0.3u l=4u         ; trip sense at 1/270 of the pair's W/L, 95 nA at work
XG10 hold vcm tail vss sg13_lv_nmos w=0.3u l=2u       ; hold sense: adds to XG1 while dead, to let go near the working point
XG11 det dead hold vss sg13_lv_nmos w=0.3u l=0.13u
XG2 det pbl vdd vdd sg13_lv_pmos w=0.3u l=4u          ; pull-up from the vcm replica's bias
XG3 det en vdd vdd sg13_lv_pmos w=0.3u l=0.13u        ; en low: guard off
XG4 dead det vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XG5 dead det vss vss sg13_lv_nmos w=0.3u l=0.13u
XG6 live dead vdd vdd sg13_lv_pmos w=0.3u l=0.13u     ; live sits on vdd at work: Vsg = 0 on the sources below
XG7 live dead vss vss sg13_lv_nmos w=0.3u l=0.13u
* summing-node sources
XG8 sump live vdd vdd sg13_lv_pmos w=0.15u l=4u       ; 1.3 uA at ss (10 mV/ns on CH2 and Cf), 14 pA of leak at ff
XG9 sumn live vdd vdd sg13_lv_pmos w=0.15u l=4u

* estimated wire loads
Cw_sump sump vss 2f   ; estimated wire load
Cw_sumn sumn vss 2f   ; estimated wire load
.ends bbcore

* the amplifier, oqp and oqn on outp and outn
.subckt bbamp sump sumn outp outn vcm iba arst en vdd vss
Xcore sump sumn outp outn outp outn vcm iba arst en vdd vss bbcore
.ends bbamp
