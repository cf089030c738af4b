* csf: commutated charge-sharing mixer-filter

* Per side CH1 = 8 x 100 fF, CRa = CRb = CH2 = 100 fF: a1 = 0.889, a2 = 0.5. The switches are
* NMOS driven 0..vddd by clkgen; the filter's common mode is lnta's output bias (0.3 to 0.5 V),
* which leaves them overdrive at ss -40 C. vdd is unused here and kept as the block's port.
.subckt csf in lo lob ia ib da db ra rb frst pd sump sumn vdd vss
* a 100 fF unit is 8.11 um square: 1.5 fF/um2 x 65.8 um2 + 0.04 fF/um x 32.4 um

* --- commutation: the lo/lob switches are the only devices on the commutated node ---
* 3 um, 2 fingers with the shared drain on `in` (AD = 0.57 um2): about 2 fF each on the
* commutated node (Gp = 2 fLO Cp). Ron 0.8 kohm at tt (0.43 V source, body effect), 6.9 kohm
* at ss -40 C 1.14 V (0.52 V source): Ron x Cp = 0.17 ns there, within the 0.55 ns half
* period. 2 um gave 12 kohm at ss and cost 1.4 dB of gain there for 1.3 fF less Cp.
XMlop in lo ch1p vss sg13_lv_nmos w=3u l=0.13u ng=2
XMlon in lob ch1n vss sg13_lv_nmos w=3u l=0.13u ng=2

* --- CH1: eight 100 fF units a side ---
XCH1p1 ch1p vss cap_cmim w=8.11u l=8.11u
XCH1p2 ch1p vss cap_cmim w=8.11u l=8.11u
XCH1p3 ch1p vss cap_cmim w=8.11u l=8.11u
XCH1p4 ch1p vss cap_cmim w=8.11u l=8.11u
XCH1p5 ch1p vss cap_cmim w=8.11u l=8.11u
XCH1p6 ch1p vss cap_cmim w=8.11u l=8.11u
XCH1p7 ch1p vss cap_cmim w=8.11u l=8.11u
XCH1p8 ch1p vss cap_cmim w=8.11u l=8.11u
XCH1n1 ch1n vss cap_cmim w=8.11u l=8.11u
XCH1n2 ch1n vss cap_cmim w=8.11u l=8.11u
XCH1n3 ch1n vss cap_cmim w=8.11u l=8.11u
XCH1n4 ch1n vss cap_cmim w=8.11u l=8.11u
XCH1n5 ch1n vss cap_cmim w=8.11u l=8.11u
XCH1n6 ch1n vss cap_cmim w=8.11u l=8.11u
XCH1n7 ch1n vss cap_cmim w=8.11u l=8.11u
XCH1n8 ch1n vss cap_cmim w=8.11u l=8.11u

* --- rotating capacitors ---
XCRap crap vss cap_cmim w=8.11u l=8.11u
XCRan cran vss cap_cmim w=8.11u l=8.11u
XCRbp crbp vss cap_cmim w=8.11u l=8.11u
XCRbn crbn vss cap_cmim w=8.11u l=8.11u
* integrate (ia/ib): 4 um: Ron 0.7 kohm tt, 6.7 kohm at ss -40 C 1.14 V (0.2 V overdrive
* at the 0.52 V common mode); Ron x CR = 0.7 ns there against the 4.4 ns slot (6 tau).
* 1.5 um left CR 8 % short of CH1 at ss (Ron 18 kohm) and cost gain there.
XMiap crap ia ch1p vss sg13_lv_nmos w=4u l=0.13u ng=2
XMian cran ia ch1n vss sg13_lv_nmos w=4u l=0.13u ng=2
XMibp crbp ib ch1p vss sg13_lv_nmos w=4u l=0.13u ng=2
XMibn crbn ib ch1n vss sg13_lv_nmos w=4u l=0.13u ng=2
* dump (da/db): 3 um; CR in series with CH2 is 50 fF: Ron x 50 fF = 0.45 ns at ss -40 C
* against the 2.2 ns half slot (5 tau), 50 ps at tt
XMdap crap da v2p vss sg13_lv_nmos w=3u l=0.13u ng=2
XMdan cran da v2n vss sg13_lv_nmos w=3u l=0.13u ng=2
XMdbp crbp db v2p vss sg13_lv_nmos w=3u l=0.13u ng=2
XMdbn crbn db v2n vss sg13_lv_nmos w=3u l=0.13u ng=2
* reset (ra/rb): CR of P onto CR of N (series 50 fF), 2 um: 5 tau in the half slot at ss
XMra crap ra cran vss sg13_lv_nmos w=2u l=0.13u ng=2
XMrb crbp rb crbn vss sg13_lv_nmos w=2u l=0.13u ng=2

* --- CH2: top plate v2p/v2n here, bottom plate on bbamp's summing node ---
XCH2p v2p sump cap_cmim w=8.11u l=8.11u
XCH2n v2n sumn cap_cmim w=8.11u l=8.11u

* --- filter reset (P = N) ---
XMfr1 ch1p frst ch1n vss sg13_lv_nmos w=2u l=0.13u ng=2
XMfr2 v2p frst v2n vss sg13_lv_nmos w=1u l=0.13u ng=2

* --- power-down: every internal node to vss (0.5 um each; 900 fF in a few ns) ---
XMpd1 ch1p pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpd2 ch1n pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpd3 crap pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpd4 cran pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpd5 crbp pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpd6 crbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpd7 v2p pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpd8 v2n pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends csf
