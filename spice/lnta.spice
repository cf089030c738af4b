* lnta: placeholder until its first cut lands
.subckt lnta in out ibl en frst vdd vss
.ends lnta
