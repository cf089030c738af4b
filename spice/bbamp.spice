* bbamp: placeholder until its first cut lands
.subckt bbamp sump sumn outp outn vcm ibl arst en vdd vss
.ends bbamp
