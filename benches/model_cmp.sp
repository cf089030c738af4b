model_cmp: comparator trip points and threshold weight at one corner, no mismatch
.include @HEADER@
.include @NETLIST@
.param vcm_in=@VCM@ ibc_bench=@IBC@

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm_in}
* one decision: ckc from 0.5 ns for half a slot, 50 ps edges through 50 ohm
Vck cks 0 pulse(0 {vddd} 0.5n 50p 50p 2.17n 1)

* copies kN: signal input x, threshold t through the bench's 10 kohm, both about vcm
@CMP_COPIES@
.ic @CMP_IC@

.control
tran 5p 2.8n
@CMP_MEAS@
.endc
.end
