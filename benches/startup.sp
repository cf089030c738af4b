startup: transconductor and amplifier with its reference, out of power-down
* lnta (through the port and L-match, no carrier) into csf, csf's CH2 bottom plates on bbamp's
* summing nodes, bbamp loaded by cmp. The clocks are parked low as clkgen parks them before its
* first slot; the resets come from the bench at the sequencer's counts: arst falls at slot 8 and
* frst at slot 12 after en (4.444 ns slots), pd = not en. Figures (post script
* measure/startup.py): t_lnta_ns, lnta's output bias within 1 % of final from en; t_amp_ns, the
* later of the amplifier's output common mode and its vcm within 1 % of final from en.
.param t_en=5n slot={8/1.8g}
.include lmatch.inc
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vsrc src 0 0
Rsrc src port 50
Xmatch port rfin lmatch
Ven ens 0 pwl(0 0 {t_en} 0 {t_en+50p} {vddd})
Ren ens en 50
Vpd pds 0 pwl(0 {vddd} {t_en} {vddd} {t_en+50p} 0)
Rpd pds pd 50
Varst arsts 0 pwl(0 {vddd} {t_en+8*slot} {vddd} {t_en+8*slot+50p} 0)
Rarst arsts arst 50
Vfrst frsts 0 pwl(0 {vddd} {t_en+12*slot} {vddd} {t_en+12*slot+50p} 0)
Rfrst frsts frst 50
* clocks parked low, through 50 ohm as clkgen's drivers hold them
Vpark park 0 0
Rlo park lo 50
Rlob park lob 50
Ria park ia 50
Rib park ib 50
Rda park da 50
Rdb park db 50
Rra park ra 50
Rrb park rb 50
Rckc park ckc 50
Xlnta rfin gmo ibl en frst vdd 0 lnta
Xcsf gmo lo lob ia ib da db ra rb frst pd sump sumn vdd 0 csf
Xamp sump sumn outp outn vcm ibl arst en vdd 0 bbamp
Xcmp outp outn vcm vcm ckc dout vdd 0 cmp
Cl_dout dout 0 5f
.save v(en) v(vddd) v(gmo) v(outp) v(outn) v(vcm)
.tran 20p 250n
.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat en vddd gmo outp outn vcm
.endc
