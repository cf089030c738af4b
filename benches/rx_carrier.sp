rx_carrier: -60 dBm at 905 MHz from enable, whole circuit on transistors, seq as RTL
* Figures (post script measure/rx.py): t_detect_ns, enable to det rising; gain_db, the 5 MHz
* amplitude of outp - outn over the last whole IF period of the run, over the port's 316.2 uV.
* rf_phase is the carrier's start phase in degrees: 270 detected latest of four phases at tt and
* ss (262 ns at ss, doc/crossings.md).
.param rf_amp={2*316.2u} t_en=5n rf_phase=270 t_stop=425n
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
