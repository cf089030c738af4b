* clkgen: placeholder until its first cut lands
.subckt clkgen clk en cen lo lob ia ib da db ra rb clk8 ckc vddd vss
.ends clkgen
