* seq: the sequencer's RTL in d_cosim, for the function benches

.subckt seq clk8 en dec frst arst cen valid det vddd vss
* one threshold at vddd/2: no unknown band, so a clock edge is one event, not 0->x->1
Aseq_in [clk8 en dec] [d_clk8 d_en d_dec] seq_adc
.model seq_adc adc_bridge (in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=5p fall_delay=5p)
* rtl/seq.sv compiled by Icarus (mk/seq.mk); ports in the module's order
Aseq_rtl [d_clk8 d_en d_dec] [d_frst d_arst d_cen d_valid d_det] seq_rtl
.model seq_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/seq/seq.vvp"] delay=100p)
Aseq_out [d_frst d_arst d_cen d_valid d_det] [a_frst a_arst a_cen a_valid a_det] seq_dac
.model seq_dac dac_bridge (out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=50p t_fall=50p)
* each output driven by a kit buffer on vddd, so loads see a real driver
Xseq_bf1 frst a_frst vddd vss sg13g2_buf_1
Xseq_bf2 arst a_arst vddd vss sg13g2_buf_1
Xseq_bf3 cen a_cen vddd vss sg13g2_buf_1
Xseq_bf4 valid a_valid vddd vss sg13g2_buf_1
Xseq_bf5 det a_det vddd vss sg13g2_buf_1
.ends seq
