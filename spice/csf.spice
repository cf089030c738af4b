* csf: placeholder until its first cut lands
.subckt csf in lo lob ia ib da db ra rb frst pd sump sumn vdd vss
.ends csf
