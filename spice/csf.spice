* csf: commutated charge-sharing mixer-filter

* vdd is unused here and kept as the block's port.
.subckt csf in lo lob ia ib da db ra rb frst pd sump sumn vdd vss

* commutation, the only devices on the commutated node
XMlop in lo ch1p vss sg13_lv_nmos w=3u l=0.13u ng=2    ; shared drain on in: about 2 fF of Cp each
XMlon in lob ch1n vss sg13_lv_nmos w=3u l=0.13u ng=2

* CH1, eight units a side
XCH1p1 ch1p vss cap_cmim w=8.11u l=8.11u                ; 8.11 um square: 100 fF with its fringe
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

* rotating capacitors
XCRap crap vss cap_cmim w=8.11u l=8.11u
XCRan cran vss cap_cmim w=8.11u l=8.11u
XCRbp crbp vss cap_cmim w=8.11u l=8.11u
XCRbn crbn vss cap_cmim w=8.11u l=8.11u
* integrate
XMiap crap ia ch1p vss sg13_lv_nmos w=4u l=0.13u ng=2  ; Ron x CR a sixth of the slot at ss
XMian cran ia ch1n vss sg13_lv_nmos w=4u l=0.13u ng=2
XMibp crbp ib ch1p vss sg13_lv_nmos w=4u l=0.13u ng=2
XMibn crbn ib ch1n vss sg13_lv_nmos w=4u l=0.13u ng=2
* dump
XMdap crap da v2p vss sg13_lv_nmos w=3u l=0.13u ng=2   ; 5 tau into CR and CH2 in the half slot at ss
XMdan cran da v2n vss sg13_lv_nmos w=3u l=0.13u ng=2
XMdbp crbp db v2p vss sg13_lv_nmos w=3u l=0.13u ng=2
XMdbn crbn db v2n vss sg13_lv_nmos w=3u l=0.13u ng=2
* reset, each CR onto its twin
XMra crap ra cran vss sg13_lv_nmos w=2u l=0.13u ng=2   ; 5 tau in the half slot at ss
XMrb crbp rb crbn vss sg13_lv_nmos w=2u l=0.13u ng=2

* CH2, bottom plates on bbamp's summing nodes
XCH2p v2p sump cap_cmim w=8.11u l=8.11u
XCH2n v2n sumn cap_cmim w=8.11u l=8.11u

* filter reset, P = N
XMfr1 ch1p frst ch1n vss sg13_lv_nmos w=2u l=0.13u ng=2
XMfr2 v2p frst v2n vss sg13_lv_nmos w=1u l=0.13u ng=2

* power-down discharge
XMpd1 ch1p pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; 900 fF in a few ns
XMpd2 ch1n pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpd3 crap pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpd4 cran pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpd5 crbp pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpd6 crbn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpd7 v2p pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMpd8 v2n pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends csf
