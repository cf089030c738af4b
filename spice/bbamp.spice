* bbamp: baseband amplifier of wurx, with the chip's bias reference.
* Fully differential two-stage Miller OTA (NMOS input pair, PMOS common-source second
* stage, Rz-Cc compensation, two-pair CMFB to vcm) in capacitive feedback: Cf = CH2/8 from
* each output to the opposite summing node, so outp - outn = 8 (v2p - v2n), 18 dB.
* A PMOS pseudo-resistor across each Cf, its gate from a diode-connected replica of the same
* device on a reference current, sets the high-pass (DR-10). arst high shorts each Cf.
* A constant-gm reference on rhigh, with start-up, gated by en, biases everything and sinks
* 10 uA (tt) from pin ibl. vcm is a Vgs + Vds replica of the input pair and its tail (DR-9).
*
* Stability probe: Vstb*/Istb* are a 0 V and a 0 A element at each output (electrically a
* wire and nothing); only benches/amp_stb.sp excites them (alter acmag) for Tian's method.
*
* Currents at tt (1.2 V, 27 C): reference 2 x 10 uA, tail 20, second stage 2 x 25,
* CMFB 2 x 10, bleeds 2 x 1, vcm replica 5, pseudo-resistor replica 0.02 uA, start-up pull-up 0.1 uA.
.subckt bbamp sump sumn outp outn vcm ibl arst en vdd vss

* ---- enable and reset logic (static CMOS on vdd; en and arst swing 0..vddd) ----
XIe1 enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u      ; enb = not en
XIe2 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
XIa1 arstb arst vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; arstb = not arst (PMOS half of the reset TGs)
XIa2 arstb arst vss vss sg13_lv_nmos w=0.3u l=0.13u

* ---- constant-gm reference: I = 2 (1 - 1/sqrt 4)^2 / (un Cox (W/L)1 R^2), 10 uA at tt ----
XR1 nb nb vss vss sg13_lv_nmos w=8u l=2u ng=2             ; MN1 diode; L = 2u: little DIBL, so the mirrors copy it at any Vds
XR2 pb nb rs vss sg13_lv_nmos w=32u l=2u ng=8        ; MN2 = 4 x MN1 (K = 4), one wide device
XRr rs vss vss rhigh w=1u l=5u                       ; R sets gm(MN1) = 1/R; rhigh tracks Rz
XR3 nb pb vdd vdd sg13_lv_pmos w=4u l=2u ng=2             ; 1:1 PMOS mirror
XR4 pb pb vdd vdd sg13_lv_pmos w=4u l=2u ng=2
XR5 pb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; en low: PMOS gates to vdd
XR6 nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u       ; en low: NMOS gates to vss
* start-up: with nb low, su is pulled high and XS1 pulls pb down and nb up
XS1 pb su nb vss sg13_lv_nmos w=1u l=0.5u 
XS2 su nb vss vss sg13_lv_nmos w=4u l=0.5u           ; sense: su near 0 once running, at ss too
XS3 su enb vdd vdd sg13_lv_pmos w=0.3u l=4u          ; pull-up, about 1 uA (a 0.2 uA one took 50 ns to start), off with en low
XS4 su enb vss vss sg13_lv_nmos w=0.3u l=0.13u       ; en low: start-up parked off

* ---- ibl: 10 uA sunk for the transconductor's PMOS diode (1:1 with MN1) ----
XIb ibl nb vss vss sg13_lv_nmos w=8u l=2u ng=2

* ---- vcm: Vgs of an input-pair replica (same current density) over a tail-like diode ----
XV1 vcm pb vdd vdd sg13_lv_pmos w=2u l=2u            ; 5 uA
XV2 vcm vcm vs vss sg13_lv_nmos w=5u l=0.5u          ; half an input device at half its current
XV3 vs vs vss vss sg13_lv_nmos w=4u l=4u            ; diode near MN1's density: the tail's Vgs, so the tail keeps Vds > Vdsat
XCv vcm vss cap_cmim w=3.6u l=3.6u                   ; 20 fF: quiet reference for the CMFB; small for start-up
*                                                      (60 fF left vcm 5 % low when arst fell at 35 ns)

* ---- first stage ----
XT tail nb vss vss sg13_lv_nmos w=16u l=2u ng=4           ; 20 uA tail
XM1 d1 sump tail vss sg13_lv_nmos w=10u l=0.5u       ; input pair: WL = 5 um2 for 2.5 mV sigma
XM2 d2 sumn tail vss sg13_lv_nmos w=10u l=0.5u       ;   gm about 200 uS each at 10 uA
XL1 d1 cmx vdd vdd sg13_lv_pmos w=2.35u l=0.5u       ; loads, 11 uA each, all under CMFB control (a fixed part
XL2 d2 cmx vdd vdd sg13_lv_pmos w=2.35u l=0.5u       ;   let outputs and summing nodes rest at 0 V: found at ss)
XE1 d1 nb vss vss sg13_lv_nmos w=0.8u l=2u           ; 1 uA bleed: with the pair and the loads off (outputs at
XE2 d2 nb vss vss sg13_lv_nmos w=0.8u l=2u           ;   0 V) it pulls d1/d2 down, turns XP1/XP2 on: no dead state

* ---- second stage: PMOS common source, NMOS sink; output through the stability probe ----
XP1 oqp d1 vdd vdd sg13_lv_pmos w=6u l=0.5u          ; 15 uA, gm2 about 170 uS
XN1 oqp nb vss vss sg13_lv_nmos w=12u l=2u ng=3           ; 15 uA sink
XP2 oqn d2 vdd vdd sg13_lv_pmos w=6u l=0.5u
XN2 oqn nb vss vss sg13_lv_nmos w=12u l=2u ng=3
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
Vstbp oqp outp dc 0                                  ; stability probe (0 V), see header
Istbp vss oqp dc 0                                   ; stability probe (0 A)
Vstbn oqn outn dc 0
Istbn vss oqn dc 0

* ---- CMFB: two pairs compare each output with vcm; the sensing side's diode drives the loads ----
XCtA1 ta1 nb vss vss sg13_lv_nmos w=4u l=2u          ; 5 uA each source (MN1 fingers): each pair degenerated by
XCtA2 ta2 nb vss vss sg13_lv_nmos w=4u l=2u          ;   33 kohm (Gm about gm / 2): CM loop gain, swing range
XRdA ta1 ta2 vss rhigh w=0.5u l=11u
XCA1 cmx outp ta1 vss sg13_lv_nmos w=2u l=0.5u
XCA2 cmy vcm ta2 vss sg13_lv_nmos w=2u l=0.5u
XCtB1 tb1 nb vss vss sg13_lv_nmos w=4u l=2u
XCtB2 tb2 nb vss vss sg13_lv_nmos w=4u l=2u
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
XHs hpg nb vss vss sg13_lv_nmos w=0.15u l=40u         ; Ihp = MN1 current x (0.15/40)/(8/2), about 9 nA

* estimated wire loads
Cw_sump sump vss 2f   ; estimated wire load
Cw_sumn sumn vss 2f   ; estimated wire load
.ends bbamp
