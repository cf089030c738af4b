rx_quiet_stale: no carrier with dout high before en, whole circuit on transistors, seq as RTL
.param rf_amp=0 t_en=5n rf_phase=0 stale=1
.include ../spice/wurx.spice
.include ../spice/seq_cosim.spice
.include rx_front.inc
.save v(en) v(vddd) v(clk8) v(valid) v(dout) v(det) v(xwurx.outp) v(xwurx.outn)
* 200 ns from enable: the first resolved decision overwrites the stale latch near 115 ns, and
* rx_quiet covers the rest of the 400 ns with the same analog state
.tran 10p 206n
.control
set wr_singlescale
set wr_vecnames
run
let outp = v(xwurx.outp)
let outn = v(xwurx.outn)
wrdata rx.dat en vddd clk8 valid dout det outp outn
.endc
