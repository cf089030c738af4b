* cmp: double-tail comparator
.subckt cmp inp inn vthp vthn ckc ibc dout vdd vss

* bias and tails
XMb ibc ibc vss vss sg13_lv_nmos w=3u l=1.5u           ; diode, 10 uA, 0.40 V at tt
XCb ibc vss cap_cmim w=8.1u l=8.1u                     ; 100 fF: holds ibc against the tails' switching kicks
XMs1 tsig ibc ws1 vss sg13_lv_nmos w=6u l=1.5u ng=2    ; signal tail, 2 x ibc; 9 um2 for about 2 % match
XMs2 tthr ibc ws2 vss sg13_lv_nmos w=6u l=1.5u ng=2    ; threshold tail, its own, so both pairs weigh alike
XMw1 ws1 ckc vss vss sg13_lv_nmos w=3u l=0.13u ng=2    ; clock switch below the source: about 10 mV of drop
XMw2 ws2 ckc vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* input pairs
XM1 fa gp tsig vss sg13_lv_nmos w=7u l=0.7u ng=2       ; 4.9 um2 for 2.5 mV a pair; 7/0.7 halves the drain charge of 14/0.35
XM2 fb gn tsig vss sg13_lv_nmos w=7u l=0.7u ng=2
XM3 fb vthp tthr vss sg13_lv_nmos w=7u l=0.7u ng=2
XM4 fa vthn tthr vss sg13_lv_nmos w=7u l=0.7u ng=2

* input networks, alike on all four gates
XRgp inp gp vss rhigh w=1u l=6.8u                      ; 6.8 um2: the kicks' mean current times the R mismatch is an offset
XRgn inn gn vss rhigh w=1u l=6.8u
XCgp gp vss cap_cmim w=8.1u l=8.1u                     ; 100 fF on 10 kohm: 1 ns, nothing at the 5 MHz IF
XCgn gn vss cap_cmim w=8.1u l=8.1u
XCtp vthp vss cap_cmim w=8.1u l=8.1u                   ; the same 100 fF on the threshold feed's 10 kohm
XCtn vthn vss cap_cmim w=8.1u l=8.1u

* first stage precharge
XP9 fa ckc vdd vdd sg13_lv_pmos w=1u l=0.13u
XP10 fb ckc vdd vdd sg13_lv_pmos w=1u l=0.13u

* latch on its own clocked tail
XI1 ckb ckc vdd vdd sg13_lv_pmos w=1u l=0.13u
XI2 ckb ckc vss vss sg13_lv_nmos w=0.5u l=0.13u
XPt ls ckb vdd vdd sg13_lv_pmos w=0.5u l=0.2u          ; weak: its current crosses XR1/XR2 until fa/fb fall (power)
XP5 oa ob ls vdd sg13_lv_pmos w=2u l=0.2u              ; 0.25 to 0.4 um2: divided by the first stage's gain of about 10
XP6 ob oa ls vdd sg13_lv_pmos w=2u l=0.2u
XN5 oa ob vss vss sg13_lv_nmos w=1u l=0.25u
XN6 ob oa vss vss sg13_lv_nmos w=1u l=0.25u
XR1 oa fa vss vss sg13_lv_nmos w=1u l=0.25u
XR2 ob fb vss vss sg13_lv_nmos w=1u l=0.25u

* buffers, equal loads on oa and ob
XB1 sn oa vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XB2 sn oa vss vss sg13_lv_nmos w=0.3u l=0.13u
XB3 rn ob vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XB4 rn ob vss vss sg13_lv_nmos w=0.3u l=0.13u
XB5 sa sn vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XB6 sa sn vss vss sg13_lv_nmos w=0.3u l=0.13u
XB7 sb rn vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XB8 sb rn vss vss sg13_lv_nmos w=0.3u l=0.13u

* NOR SR latch, sa sets q
XQ1 q1 sb vdd vdd sg13_lv_pmos w=1u l=0.13u
XQ2 q qb q1 vdd sg13_lv_pmos w=1u l=0.13u
XQ3 q sb vss vss sg13_lv_nmos w=0.4u l=0.13u
XQ4 q qb vss vss sg13_lv_nmos w=0.4u l=0.13u
XQ5 q2 sa vdd vdd sg13_lv_pmos w=1u l=0.13u
XQ6 qb q q2 vdd sg13_lv_pmos w=1u l=0.13u
XQ7 qb sa vss vss sg13_lv_nmos w=0.4u l=0.13u
XQ8 qb q vss vss sg13_lv_nmos w=0.4u l=0.13u

* output
XO1 dout qb vdd vdd sg13_lv_pmos w=1u l=0.13u
XO2 dout qb vss vss sg13_lv_nmos w=0.5u l=0.13u
XO3 qd q vdd vdd sg13_lv_pmos w=1u l=0.13u             ; dummy inverter: equal loads on q and qb
XO4 qd q vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends cmp
