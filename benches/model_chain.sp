model_chain: -60 dBm at 905 MHz from the port through lnta, the filter core, clkgen and bbamp to the comparator input
.include @HEADER@
.include @NETLIST@
.include @BENCHES@/lmatch.inc
.param ibl_bench=@IBL@ iba_bench=@IBA@ ibc_bench=@IBC@ v_filter=@VFILTER@ t_release=2n

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* carrier: EMF 2 x 316.2 uV (incident -60 dBm) from 50 ohm, through the off-macro L-match
Vsrc src 0 dc 0 sin(0 {2*316.2u} 905meg)
Rsrc src port 50
Xmatch port rfin lmatch

* bench clock, 50 ps edges through 50 ohm
Vclk clks 0 pulse(0 {vddd} 0.2n 50p 50p {0.5/1.8g-50p} {1/1.8g})
Rclk clks clk 50

* analog blocks enabled at the operating point; clkgen parked by its own en until 0.1 ns
Ven ens 0 {vddd}
Ren ens en 50
Venc encs 0 pwl(0 0 0.1n 0 0.15n {vddd})
Renc encs enc 50
Vcen cens 0 {vddd}
Rcen cens cen 50
Vpd pds 0 0
Rpd pds pd 50

* resets held at the operating point and released early, as bench edges
Vfrst frsts 0 pwl(0 {vddd} {t_release} {vddd} {t_release+50p} 0)
Rfrst frsts frst 50
Varst arsts 0 pwl(0 {vddd} {t_release} {vddd} {t_release+50p} 0)
Rarst arsts arst 50

* bias: bench sinks and sources set to gmref's copy at this corner
Ibl ibl 0 dc {ibl_bench}
Iba 0 iba dc {iba_bench}
Ibc 0 ibc dc {ibc_bench}

* the chain, wired as in wurx
Xlnta rfin gmo ibl en frst vdd 0 lnta
Xcsf gmo lo lob ia ib da db ra rb frst pd sump sumn vdd 0 csf
Xclk clk enc cen lo lob ia ib da db ra rb clk8 ckc vddd 0 clkgen
Xamp sump sumn outp outn vcm iba arst en vdd 0 bbamp
Xcmp outp outn vthp vthn ckc ibc dout vdd 0 cmp

* threshold from the vcm pin +- 20 mV through 10 kohm, drawing nothing from it
Ethp thps thpo vcm 0 1
Vthp thpo 0 20m
Rthp thps vthp 10k
Ethn thns thno vcm 0 1
Vthn 0 thno 20m
Rthn thns vthn 10k
Cl_vcm vcm 0 20f
Cl_dout dout 0 5f
Cl_clk8 clk8 0 5f

* wire loads as in wurx
Cw_lo lo 0 4f
Cw_lob lob 0 4f
Cw_ia ia 0 6f
Cw_ib ib 0 6f
Cw_da da 0 6f
Cw_db db 0 6f
Cw_ra ra 0 6f
Cw_rb rb 0 6f
Cw_frst frst 0 8f
Cw_pd pd 0 6f
Cw_outp outp 0 4f
Cw_outn outn 0 4f
Cw_ckc ckc 0 4f
Cw_ibl ibl 0 6f
Cw_iba iba 0 3f
Cw_ibc ibc 0 4f
Cw_arst arst 0 4f
Cw_dout dout 0 3f

* the filter's capacitors start at lnta's output bias, P = N; the comparator's latch decided
.ic v(xcsf.ch1p)={v_filter} v(xcsf.ch1n)={v_filter} v(xcsf.crap)={v_filter} v(xcsf.cran)={v_filter}
+ v(xcsf.crbp)={v_filter} v(xcsf.crbn)={v_filter} v(xcsf.v2p)={v_filter} v(xcsf.v2n)={v_filter}
+ v(xcmp.q)=0 v(xcmp.qb)={vddd}

* a gain, not a quiet drift: reltol 3e-4 moves gain_tr_db by 0.001 dB at tt and ss, 13 % faster
.option reltol=3e-4
.save v(outp) v(outn) v(clk8)
.control
tran 10p @T_STOP@
let diff = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata model_chain.dat diff v(clk8)
.endc
.end
