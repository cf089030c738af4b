startup: transconductor, amplifier and reference out of power-down, on clkgen's clocks
.param t_en=5n slot={8/1.8g} tper={1/1.8g} tedge=50p
.include lmatch.inc
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vsrc src 0 0
Rsrc src port 50
Xmatch port rfin lmatch

* controls through 50 ohm
Vclk clks 0 pulse(0 {vddd} 1n {tedge} {tedge} {tper/2-tedge} {tper})
Rclk clks clk 50
Ven ens 0 pwl(0 0 {t_en} 0 {t_en+50p} {vddd})
Ren ens en 50
Vpd pds 0 pwl(0 {vddd} {t_en} {vddd} {t_en+50p} 0)
Rpd pds pd 50
Varst arsts 0 pwl(0 {vddd} {t_en+8*slot} {vddd} {t_en+8*slot+50p} 0)
Rarst arsts arst 50
Vfrst frsts 0 pwl(0 {vddd} {t_en+12*slot} {vddd} {t_en+12*slot+50p} 0)
Rfrst frsts frst 50
Vcen cen 0 0

* the chain
Xclk clk en cen lo lob ia ib da db ra rb clk8 ckc vddd 0 clkgen
Xref lo lob en ibl iba ibc vdd 0 gmref
Xlnta rfin gmo ibl en frst vdd 0 lnta
Xcsf gmo lo lob ia ib da db ra rb frst pd sump sumn vdd 0 csf
Xamp sump sumn outp outn vcm iba arst en vdd 0 bbamp
Xcmp outp outn vthp vthn ckc ibc dout vdd 0 cmp
* threshold from the vcm pin +- 20 mV through 10 kohm, drawing nothing from it, as the rx decks
Ethp thps thpo vcm 0 1
Vthp thpo 0 20m
Rthp thps vthp 10k
Ethn thns thno vcm 0 1
Vthn 0 thno 20m
Rthn thns vthn 10k
Cl_vcm vcm 0 20f
Cl_dout dout 0 5f

* wire loads as in wurx
Cw_lo lo 0 4f
Cw_lob lob 0 4f
Cw_ia ia 0 6f
Cw_ib ib 0 6f
Cw_da da 0 6f
Cw_db db 0 6f
Cw_ra ra 0 6f
Cw_rb rb 0 6f
Cw_ibl ibl 0 6f
Cw_iba iba 0 3f
Cw_ibc ibc 0 4f

.save v(en) v(vddd) v(gmo) v(outp) v(outn) v(vcm) v(ibl)
* bias settling only: the looser tolerances of the power deck
.option reltol=3e-4 chgtol=1e-13
.tran 20p 200n 0 50p
.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat en vddd gmo outp outn vcm ibl
.endc
