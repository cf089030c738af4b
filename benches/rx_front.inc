* rx_front: the bench around the macro
.include lmatch.inc
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
* 50 ohm port: a sine EMF of rf_amp behind 50 ohm, through the off-macro L-match to rfin
Vsrc src 0 sin(0 {rf_amp} 905meg 0 0 {rf_phase})
Rsrc src port 50
Xmatch port rfin lmatch
* 1.8 GHz bench clock, 50 ps edges, through 50 ohm
Vclk clks 0 pulse(0 {vddd} 0.2n 50p 50p {0.5/1.8g-50p} {1/1.8g})
Rclk clks clk 50
* enable, 50 ps edge through 50 ohm
Ven ens 0 pwl(0 0 {t_en} 0 {t_en+50p} {vddd})
Ren ens en 50
* threshold: vthp = vcm + 20 mV, vthn = vcm - 20 mV, each through 10 kohm (a bench reference
* that follows the macro's vcm pin and draws nothing from it)
Ethp thps thpo vcm 0 1
Vthp thpo 0 20m
Rthp thps vthp 10k
Ethn thns thno vcm 0 1
Vthn thno 0 -20m
Rthn thns vthn 10k
* the macro; its outputs loaded by an estimate of a pad-less on-chip consumer
Xwurx rfin clk en vthp vthn vcm dout valid det clk8 vdd vddd 0 wurx
Cl_dout dout 0 5f
Cl_valid valid 0 5f
Cl_det det 0 5f
Cl_clk8 clk8 0 5f
Cl_vcm vcm 0 20f

* start the comparator's output latch decided, as an earlier active period left it (stale = 1 is
* a fired decision): from its metastable operating point the latch draws about 100 uA and
* resolves late, either way
.ic v(xwurx.xcmp.q)={stale*vddd} v(xwurx.xcmp.qb)={(1-stale)*vddd}
