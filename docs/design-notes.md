# Design notes: failures met, their causes and fixes

Each entry names the block, the bench and corner where the failure was seen, its cause, and
what was changed. Open ones say so.

## lnta (transconductor)

1. **Output resistance 75 kohm against a 0.2 Mohm target** (lnta_ac, tt). Each stack has only
   the input device's Vgs (0.35 to 0.5 V) as headroom, since out = gate at DC: every device sits
   near 0.2 V of Vds, where a 0.13 um device gives gm/gds of about 10; Rf's feedback through the
   resonant gate adds about 6 uS. Fix, partial: 0.3 um cascodes and 500 fF on the cascode gates.
   Raising the current to 30 uA (item 2) brought Rout to 58 kohm. **Open**: 58 kohm at tt
   (89 at ss, 38 at ff). Its leak, 1/(2 Rout) = 9 uS, is a fifth of the commutated node's
   Gp (46 uS), so it costs about 1 dB; a longer Rf trades conductance for capacitance one for one
   near 100 um, so it is not the knob.
2. **Gain to V2 30.9 dB at 20 uA, 0.66 mS** (csf_leak, tt): the commutated node's Cp, about
   24 fF, leaks more than the first gain plan allowed. Fix: header ratio 3 and 24 um input
   devices, about 1 mS; V2 is now 33.2 dB at tt.
3. **Header out of saturation at ss -40 C 1.14 V** (lnta_ac, ss): only about 0.08 V is left for
   it, and the inverter's current falls to about 24 uA with a fixed 10 uA reference. gm holds
   (0.94 mS) because gm/Id rises when cold. **Open**, watched in the corner runs.
4. **PMOS input at the edge of saturation at ff 85 C** (lnta_ac, ff): Vds 0.12 V against about
   0.17 V needed; part of the lower gm and Rout at ff. **Open**, watched in the corner runs.
5. **Common-mode ringing** of the bias loop through Rf, the gate and the inverter into the filter
   capacitors: about 6 MHz with a Q near 4, seen on the 20 uA version only. Common mode only,
   but it reaches bbamp through CH2 and the frst release excites it. **Open**: to be rerun.

## csf (mixer-filter)

1. **Rotation switches too resistive at ss -40 C** (csf_leak, ss): at 1.5 um, Ron was 18 kohm,
   so CR shared only about 92 % with CH1 in a slot. Fix: ia/ib 4 um, da/db 3 um, ra/rb 2 um.
   The ss gain fell 0.7 dB with it: incomplete sharing had hidden part of GR; full sharing is
   what the filter's equations assume.
2. **lo/lob switch too resistive at ss** (csf_leak, ss): 12 kohm at 2 um. Fix: 3 um, +1.4 dB at
   ss for about 1.3 fF more Cp.

## Benches

1. `ac lin 2 f f` gave a single point: one `ac` per frequency instead (lnta_ac).
2. `.save` also restricts what an operating point keeps: the Ron ammeters are saved explicitly
   (csf_leak).
3. A scratch deck with rfin floating converged to a false operating point; the benches have a DC
   path through the L-match's inductor.
