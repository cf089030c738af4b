power: power-down current and active power, whole circuit with the sequencer as kit cells
* The sequencer is its Yosys netlist of kit cells (build/seq/seq_cells.spice, made by make), at
* transistor level from the kit's SPICE, so that its power and leakage are the kit library's.
* en is low from the start to 40 ns, with the bench clock running: pd_ua is the current of both
* supplies averaged over 10 to 40 ns, from this transient (not from an operating point). en then
* rises with a -60 dBm carrier at the port: active_mw is the power of both supplies averaged over
* 157 to 201.4 ns (ten slots, after cen at slot 24, 107 ns after en), while the macro receives
* and decides every slot. The kit-cell sequencer makes this the slowest deck: it is kept short.
.param rf_amp={2*316.2u} t_en=40n
.include ../spice/wurx.spice
.include ../build/seq/seq_cells.spice
.include rx_front.inc
.save v(en) i(vdd) i(vddd) v(vdd) v(vddd)
.tran 50p 202n
* The supplies are constant sources, so power is their average current times their voltage (a
* par() expression would be a vector that .save leaves out).
.control
run
meas tran ipd_a avg i(vdd) from=10n to=40n
meas tran ipd_d avg i(vddd) from=10n to=40n
meas tran iact_a avg i(vdd) from=157n to=201.444n
meas tran iact_d avg i(vddd) from=157n to=201.444n
meas tran vdd_v find v(vdd) at=100n
meas tran vddd_v find v(vddd) at=100n
let pd_ua = -1e6*(ipd_a + ipd_d)
let pd_analog_ua = -1e6*ipd_a
let pd_digital_ua = -1e6*ipd_d
let active_mw = -1e3*(iact_a*vdd_v + iact_d*vddd_v)
let active_analog_mw = -1e3*iact_a*vdd_v
let active_digital_mw = -1e3*iact_d*vddd_v
print pd_ua pd_analog_ua pd_digital_ua active_mw active_analog_mw active_digital_mw
.endc
