* lnta: cascoded inverter transconductor

.subckt lnta in out ibl en frst vdd vss

* enable and reset complements
XIe1 enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XIe2 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u
XIf1 frstb frst vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XIf2 frstb frst vss vss sg13_lv_nmos w=0.3u l=0.13u

* coupling, one capacitor a gate
XCcn gn in cap_cmim w=18.2u l=18.2u                     ; 0.5 pF, 13x the gate: 93 % of rfin reaches it
XCcp gp in cap_cmim w=18.2u l=18.2u

* gate bias from the replicas
XRfn gn vgn vss rhigh w=0.5u l=37u                     ; 100 kohm: a few % of the match's conductance
XRfp gp vgp vss rhigh w=0.5u l=37u
* frst bypass, sized so that the two gates' release kicks cancel in the output current
XBn1 gn frst vgn vss sg13_lv_nmos w=2u l=0.13u         ; gn near 0.5 V at ss: both halves needed
XBn2 gn frstb vgn vdd sg13_lv_pmos w=4u l=0.13u
XBp1 gp frst vgp vss sg13_lv_nmos w=4u l=0.13u
XBp2 gp frstb vgp vdd sg13_lv_pmos w=4u l=0.13u

* inverter
XMp yp gp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12     ; 1.45 ibl, weak inversion: gm/Id near its top
XMpc out vbp yp yp sg13_lv_pmos w=8u l=0.3u ng=4        ; 4 fingers: small junction on out (Cp)
XMnc out vbn xn vss sg13_lv_nmos w=8u l=0.3u ng=4
XMn xn gn vss vss sg13_lv_nmos w=17.3u l=0.18u ng=12   ; 2.2 ibl; the same gate area as Mp
* common-mode trim, behind the cascode
XMt yp vt vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2        ; In - Ip, about 0.75 ibl; 8x its diode

* reference mirror
XMdio ibl ibl vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2    ; ibl from gmref
XMpu ibl en vdd vdd sg13_lv_pmos w=0.5u l=0.13u        ; en low: mirrors off

* NMOS replica, Mn and Mnc at two thirds, cascoded diode
XRn1 vgn ibl vdd vdd sg13_lv_pmos w=5.8u l=0.5u ng=4   ; 1.45 ibl: gates precharged well before frst falls
XRn4 vgn en cap_cmim w=16.3u l=16.3u                    ; 400 fF kick: en lifts vgn past its working value
XRn2 vgn vbn xr vss sg13_lv_nmos w=5.33u l=0.3u ng=2
XRn3 xr vgn vss vss sg13_lv_nmos w=11.5u l=0.18u ng=8
* PMOS replica, Mp and Mpc at full size
XRp1 yq vgp vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12
XRp2 vgp vbp yq yq sg13_lv_pmos w=8u l=0.3u ng=4
XRp3 vgp vbn sn vss sg13_lv_nmos w=0.87u l=1u           ; 1.45 ibl; vbn parked high pulls vgp down fast

* cascode gates
XCb1 vbn ibl vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4       ; 2 ibl: settled before frst falls
XCb2 vbn vbn sn vss sg13_lv_nmos w=1.2u l=1u             ; long, narrow: about 0.2 V over Mnc's Vgs at every corner
XCb3 vbp vbn vss vss sg13_lv_nmos w=1.2u l=1u            ; 2 ibl again
XCb4 vbp vbp sp vdd sg13_lv_pmos w=2.4u l=1u             ; Mp keeps about 0.24 V of Vds
XCb5 vbn vss cap_cmim w=16.3u l=16.3u                    ; 400 fF: the cascodes' Cgd otherwise costs Rout
XCb6 vbp vdd cap_cmim w=16.3u l=16.3u
* Park both gates beyond their working value in power-down and cut their diodes, so that at
* enable each diode's strong side, not its current source, carries the decoupling to it.
XCs1 sn en vss vss sg13_lv_nmos w=2u l=0.13u
XCs2 sp enb vdd vdd sg13_lv_pmos w=4u l=0.13u

* output common-mode loop
* The reference is 0.55 of the PMOS replica's gate, so the filter's common mode sits low at ss
* (the commutation switches' overdrive) and high at ff (Mnc's Vds).
XDa vdt enb vgp vdd sg13_lv_pmos w=1u l=0.13u           ; divider off in power-down
XDr1 vref vdt vss rhigh w=0.5u l=165u                   ; 450 kohm: a small load on vgp
XDr2 vref vss vss rhigh w=0.5u l=202u                   ; 550 kohm
XLt ls ibl vdd vdd sg13_lv_pmos w=1u l=0.5u             ; ibl/4 tail
XL1 vt1 out ls ls sg13_lv_pmos w=2u l=0.13u            ; small: its gate is part of Cp
XL2 vt2 vref ls ls sg13_lv_pmos w=2u l=0.13u
XLe vt1 vt1 vss vss sg13_lv_nmos w=1u l=2u
XLd vt2 vt2 vss vss sg13_lv_nmos w=1u l=2u              ; dummy diode: equal drain voltages in the pair
XLm vt3 vt1 vss vss sg13_lv_nmos w=1u l=2u
XLp vt3 vt3 vdd vdd sg13_lv_pmos w=0.5u l=0.5u          ; trim mirror, 1:8
XLc vt3 vt vss rhigh w=0.5u l=18.4u                     ; 50 kohm with XLg: the diode's noise off yp at the LO
XLg vt vdd cap_cmim w=4u l=4u

* start-up boost into yp, on only while the pair's out side carries over 0.6 of the tail
XBc1 nb ibl vdd vdd sg13_lv_pmos w=0.6u l=0.5u
XBc2 nb vt1 vss vss sg13_lv_nmos w=1u l=2u
XBo yp nb vdd vdd sg13_lv_pmos w=2u l=0.13u
XBp nb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* power-down, replicas and biases to their off rails
XPd1 vgn enb vss vss sg13_lv_nmos w=0.3u l=0.13u
XPd2 vgp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XPd3 vbn en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XPd4 vbp enb vss vss sg13_lv_nmos w=0.5u l=0.13u
* power-down, stack, pair and trim defined (Newton failed at -40 C with them floating)
XPd5 xn enb vss vss sg13_lv_nmos w=0.3u l=0.13u
XPd6 yp enb vss vss sg13_lv_nmos w=0.3u l=0.13u
XPd7 ls enb vss vss sg13_lv_nmos w=0.3u l=0.13u
XPd8 vt3 en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends lnta
