rx_carrier: -60 dBm at 905 MHz from enable, whole circuit on transistors, seq as RTL
.param rf_amp={2*316.2u} t_en=5n rf_phase=0 t_stop=405n stale=0
.include ../spice/wurx.spice
.include ../spice/seq_cosim.spice
.include rx_front.inc
.save v(en) v(vddd) v(clk8) v(valid) v(dout) v(det) v(xwurx.outp) v(xwurx.outn)
.tran 10p {t_stop}
.control
set wr_singlescale
set wr_vecnames
run
let outp = v(xwurx.outp)
let outn = v(xwurx.outn)
wrdata rx.dat en vddd clk8 valid dout det outp outn
.endc
