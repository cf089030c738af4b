power: power-down current and active power, whole circuit with the sequencer as kit cells
.param rf_amp={2*316.2u} t_en=20n rf_phase=0 stale=0
.include ../spice/wurx.spice
.include ../build/seq/seq_cells.spice
.include rx_front.inc

.save v(en) i(vdd) i(vddd) v(vdd) v(vddd)
* figures are averages of supply current: a charge tolerance of 0.1 fC and reltol 3e-4 suffice
.option reltol=3e-4 chgtol=1e-13
.tran 50p 153n

* power is the average supply current times the constant supply; the active window is
* 130.64 to 152.86 ns (en at 20 ns, cen 106.2 ns later, one slot on, five slots of 4.444 ns)
.control
run
meas tran ipd_a avg i(vdd) from=5n to=20n
meas tran ipd_d avg i(vddd) from=5n to=20n
meas tran iact_a avg i(vdd) from=130.64n to=152.86n
meas tran iact_d avg i(vddd) from=130.64n to=152.86n
meas tran vdd_v find v(vdd) at=130.64n
meas tran vddd_v find v(vddd) at=130.64n
let pd_ua = -1e6*(ipd_a + ipd_d)
let pd_analog_ua = -1e6*ipd_a
let pd_digital_ua = -1e6*ipd_d
let active_mw = -1e3*(iact_a*vdd_v + iact_d*vddd_v)
let active_analog_mw = -1e3*iact_a*vdd_v
let active_digital_mw = -1e3*iact_d*vddd_v
print pd_ua pd_analog_ua pd_digital_ua active_mw active_analog_mw active_digital_mw
.endc
