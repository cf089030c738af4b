* lnta: cascoded current-reuse inverter transconductor

* The inverter's current is forced by the header Mh (3 x ibl, which gmref sinks), not by its
* self-bias: Rf only makes out = gate = the input NMOS's Vgs at that current (0.3 to 0.5 V).
* gm = gmn + gmp, about 1 mS at 900 MHz. Cdec holds the PMOS source at RF so that the PMOS adds
* its gm.
.subckt lnta in out ibl en frst vdd vss

* --- coupling and bias feedback ---
* Cc 1 pF (25.77 um square, 1.5 fF/um2): 13 x the gate capacitance, so about 93 % of rfin
* reaches the gate; bottom plate (MINUS) on the pin, where its substrate parasitic adds to
* the off-chip shunt C.
XCc g in cap_cmim w=25.77u l=25.77u
* Rf about 300 kohm (rhigh 0.5 x 101 um, 1360 ohm/sq): DC bias only. At 900 MHz it loads
* the commutated node by about 6 uS (3.3 uS itself, the rest through the gate's resonant
* impedance and gm) and puts about 5 fF of its own on out; a longer Rf trades conductance
* for capacitance one for one near this length (DR-1: no low-R feedback).
XRf out g vss rhigh w=0.5u l=101u
* frst bypass: about 3 kohm at vddd, charges Cc in tens of ns; 1 um keeps its junction on
* out below 0.3 fF (out is the commutated node, Cp)
XMfr out frst g vss sg13_lv_nmos w=1u l=0.13u ng=2

* --- current reference mirror and header (also the power-down switch) ---
* Mdio: the diode that the reference's 10 uA flows through; L = 0.5 um for mirror accuracy
XMdio ibl ibl vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
* en low: ibl pulled to vdd, so Mdio, Mh and the bias mirrors carry nothing
XMpu ibl en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* Mh: 3 x Mdio (same 2 um fingers and L) = 30 uA. At ss -40 C 1.14 V only vdd - Vgs,n -
* Vsg,p, about 0.11 V, is left for it: it leaves saturation there, and with gmref's 8.4 uA it
* gives about 20 uA, not 25. More reference current raises gm but not the gain there: the
* filter's common mode rises with it and the lo switches' Ron with that.
XMh vs ibl vdd vdd sg13_lv_pmos w=12u l=0.5u ng=6
* Cdec 2 pF (36.5 um square): 90 ohm at 900 MHz, << 1/gmp = 2.5 kohm, so vs is AC ground
XCdec vs vss cap_cmim w=36.5u l=36.5u
* en low: vs (and through the PMOS stack, out and the gate) held at vdd, near vs's working
* value (0.89 V at tt). Started from 0 instead, 30 uA had to charge Cdec and Cc (3 pF) and the
* bias was not there when frst fell (startup: t_lnta 245 ns; now 72 ns at tt)
XMpv vs en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* --- the inverter ---
* Mp: 24 um at 30 uA, weak-to-moderate inversion: gm/Id near its top for the current and a
* low Vsg (headroom); minimum L for the best gm at 900 MHz. Its n-well is its source (no body
* effect: headroom at ss).
* Mn: L = 0.18 um at the gate area of 24/0.13 (about the same input capacitance, so the
* L-match holds). Its Vgs is the filter's common mode, and the longer channel lowers it by
* about 30 mV at ss -40 C, where the lo switches had only about 0.07 V of overdrive at 0.52 V
* (Ron 6.9 kohm, Ron x Cp a third of the half period); the header gets the same 30 mV.
* L = 0.25 um gained as much at ss but lost 1.4 dB of gm at ff (csf_leak, V2).
* Gate capacitance about 75 fF in all, resonated by the L-match.
XMp yp g vs vs sg13_lv_pmos w=24u l=0.13u ng=12
XMn xn g vss vss sg13_lv_nmos w=17.3u l=0.18u ng=12
* Cascodes: 8 um in 4 fingers (drain strips shared, AD = 0.19 um x W) keep their junctions
* and overlaps on out small (out is the commutated node, Cp); L = 0.3 um for 3x the ro of
* a minimum-length device at the 0.2 V of Vds that each stack device gets (each stack, NMOS
* and PMOS, has only its input's Vgs, 0.35 to 0.5 V, since out = gate at DC).
XMpc out vbp yp yp sg13_lv_pmos w=8u l=0.3u ng=4
XMnc out vbn xn vss sg13_lv_nmos w=8u l=0.3u ng=4

* --- cascode biases from the mirrored current (off when en is low: no current) ---
* NMOS cascode gate: a replica of Mn at Mn's current density (1.44 um at 2.5 uA = 17.3 um at
* 30 uA, same L) gives Vgs,n; 2.5 uA x 80 kohm adds 0.2 V, so Mn keeps about 0.2 V of Vds (tt).
XMbn vbn ibl vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XRbn vbn vbnd vss rhigh w=0.5u l=27u
XMbnd vbnd vbnd vss vss sg13_lv_nmos w=1.44u l=0.18u ng=1
* PMOS cascode gate: 2.5 uA x 45 kohm = 0.13 V above vss, which splits the PMOS stack's
* Vsg,p between Mp and Mpc (window about Vg + 0.1 V - Vsg,c ... Vg - 0.12 V).
XMbp vbp ibl vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
XRbp vbp vss vss rhigh w=0.5u l=15u
* decoupling of the cascode gates at RF (50 fF, 5.8 um square: 3.5 kohm at 900 MHz, against
* the bias branches' 80 and 45 kohm and a cascode Cgd of about 3 fF); the cascodes' Cgd would
* otherwise move their gates with out and cost Rout. 500 fF charged by 2.5 uA took 200 ns, so
* the bias was still moving when frst fell: 50 fF settles within about 30 ns of the reference
XCbn vbn vss cap_cmim w=5.8u l=5.8u
XCbp vbp vss cap_cmim w=5.8u l=5.8u
.ends lnta
