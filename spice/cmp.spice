* cmp: placeholder until its first cut lands
.subckt cmp inp inn vthp vthn ckc dout vdd vss
.ends cmp
