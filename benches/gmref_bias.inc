* gmref_bias: the reference on bench clocks, for decks that set bench currents from it

* own supplies, and en from 1 ns: the operating points of the deck see it powered down
Vgr_dd gr_vdd 0 {vdd}
Vgr_dl gr_vdl 0 {vdd}
Vgr_en gr_en 0 pwl(0 0 1n 0 1.05n {vddd})

* lo and lob as clkgen gives them, through 50 ohm
Vgr_lo gr_los 0 pulse(0 {vddd} 1.3n 50p 50p {0.5/900meg-60p} {1/900meg})
Vgr_lob gr_lobs 0 pulse(0 {vddd} {1.3n+0.5/900meg} 50p 50p {0.5/900meg-60p} {1/900meg})
Rgr_lo gr_los gr_lo 50
Rgr_lob gr_lobs gr_lob 50
Cgr_lo gr_lo 0 15f
Cgr_lob gr_lob 0 15f
Xgr gr_lo gr_lob gr_en gr_ibl gr_iba gr_ibc gr_vdd 0 gmref

* loads through ammeters: lnta's PMOS diode, bbamp's NMOS diode, an NMOS diode for cmp
XGrl gr_iblm gr_iblm gr_vdl gr_vdl sg13_lv_pmos w=4u l=0.5u ng=2
Vgr_l gr_iblm gr_ibl 0
Vgr_a gr_iba gr_ibam 0
XGra gr_ibam gr_ibam 0 0 sg13_lv_nmos w=8u l=2u ng=2
Vgr_c gr_ibc gr_ibcm 0
XGrc gr_ibcm gr_ibcm 0 0 sg13_lv_nmos w=4u l=1u ng=2
* powered down at -40 C these nodes float on leakage alone and Newton failed: 1 Gohm each
Rgr_l gr_ibl gr_vdl 1G
Rgr_a gr_ibam 0 1G
Rgr_c gr_ibcm 0 1G
