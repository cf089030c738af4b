model_bias: gmref's output currents at one corner, for the model's bench currents
.include @HEADER@
.include @NETLIST@
.include @BENCHES@/gmref_bias.inc

* A deck of its own: with the other blocks' copies beside it, gmref's 40 ns transient cost
* 134 CPU-s at tt for the 3 s it costs alone. The currents go to the next decks as bench sources.

.control
let gr_ibl = 0
let gr_iba = 0
let gr_ibc = 0
tran 20p @T_REF@
meas tran gr_ibl avg i(vgr_l) from=@T_AVG@ to=@T_REF@
meas tran gr_iba avg i(vgr_a) from=@T_AVG@ to=@T_REF@
meas tran gr_ibc avg i(vgr_c) from=@T_AVG@ to=@T_REF@
let ibl_ua = 1e6*gr_ibl
let iba_ua = 1e6*gr_iba
let ibc_ua = 1e6*gr_ibc
print ibl_ua iba_ua ibc_ua
.endc
.end
