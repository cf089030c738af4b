* wurx: 900 MHz wake-up receiver front end, top level

.subckt wurx rfin clk en vthp vthn vcm dout valid det clk8 vdd vddd vss
* signal chain
Xlnta rfin gmo ibl en frst vdd vss lnta
Xcsf gmo lo lob ia ib da db ra rb frst pd sump sumn vdd vss csf
Xamp sump sumn outp outn vcm iba arst en vdd vss bbamp
Xcmp outp outn vthp vthn ckc ibc dout vdd vss cmp
* bias reference (in bbamp's file)
Xref lo lob en ibl iba ibc vdd vss gmref
* clocks and control
Xclk clk en cen lo lob ia ib da db ra rb clk8 ckc vddd vss clkgen
* seq is the deck's: RTL in d_cosim (function decks) or kit cells (power deck)
Xseq clk8 en dout frst arst cen valid det vddd vss seq
* pd = not en for the filter's discharge switches: a kit inverter on the digital supply
Xpd pd en vddd vss sg13g2_inv_1

* estimated wire loads between blocks (about 0.2 fF/um on Metal2-3 at these lengths)
Cw_lo lo vss 4f          ; clkgen to the commutation switches, about 20 um
Cw_lob lob vss 4f
Cw_ia ia vss 6f          ; rotation phases run along the capacitor array, about 30 um
Cw_ib ib vss 6f
Cw_da da vss 6f
Cw_db db vss 6f
Cw_ra ra vss 6f
Cw_rb rb vss 6f
Cw_frst frst vss 8f      ; seq to lnta and csf, about 40 um
Cw_pd pd vss 6f
Cw_sump sump vss 2f      ; CH2 bottom plates to the amplifier inputs, kept short (about 10 um)
Cw_sumn sumn vss 2f
Cw_outp outp vss 4f      ; amplifier to comparator, about 20 um
Cw_outn outn vss 4f
Cw_ckc ckc vss 4f
Cw_ibl ibl vss 6f        ; reference to the transconductor's mirror, about 30 um
Cw_iba iba vss 3f        ; reference to the amplifier, about 15 um
Cw_ibc ibc vss 4f        ; reference to the comparator, about 20 um
Cw_arst arst vss 4f
Cw_dout dout vss 3f
.ends wurx
