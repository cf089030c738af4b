clkgen_phases: clkgen from the 1.8 GHz bench clock, en, and seq (d_cosim) giving cen
* The bench clock (0..vddd, 50 ps edges, 50 % at mid-swing) enters through 50 ohm. It starts
* at 10 ns: 2-10 ns measure power-down with the clock stopped (low), 12-20 ns with it
* running; en rises at 20.5 ns (through 1 kohm, 50 ps edge).
* Loads are estimates of the switch gates and wiring: lo, lob 15 fF; ia ib da db 12 fF;
* ra rb 8 fF; ckc 10 fF (the comparator's clock inputs); clk8 one sg13g2_buf_1 input.
* On the drawn csf core's own loads (csf_quiet) ia and ib fall about 55 ps later against lo
* than here, so slot_lo_skew_ps is not where the core sees the slot edge.
* clkgen has its own vddd source (Vddd) so its current is measured alone; seq, the clk8
* load cell and dec come from Vdds.
.include ../spice/seq_cosim.spice

.param tper=555.56p tedge=50p
Vddd vddd 0 {vddd}
Vdds vdds 0 {vddd}
Vclk clks 0 pulse(0 {vddd} 10n {tedge} {tedge} {tper/2-tedge} {tper})
Rclk clks clk 50
Ven ens 0 pwl(0 0 20.5n 0 20.55n {vddd})
Ren ens en 1k
* dec: no decision fires until 150 ns, then the comparator holds a one
Vdec decs 0 pwl(0 0 150n 0 150.05n {vddd})
Rdec decs dec 1k

Xcg clk en cen lo lob ia ib da db ra rb clk8 ckc vddd 0 clkgen
Clo lo 0 15f
Clob lob 0 15f
Cia ia 0 12f
Cib ib 0 12f
Cda da 0 12f
Cdb db 0 12f
Cra ra 0 8f
Crb rb 0 8f
Cckc ckc 0 10f
Xc8l clk8l clk8 vdds 0 sg13g2_buf_1
Xsq clk8 en dec frst arst cen valid det vdds 0 seq

.save v(vddd) v(lo) v(lob) v(ia) v(ib) v(da) v(db) v(ra) v(rb) v(clk8) v(ckc) v(en)
+ v(arst) v(frst) v(cen) v(valid) v(det) i(Vddd)

.control
set num_threads=1
tran 2p 160n 0 5p
meas tran vdd_av avg v(vddd) from=1n to=2n
let vh = 0.5*vdd_av
let vt = 0.75
* --- power-down: clock stopped (2-10 ns), clock running (12-20 ns, 14 whole periods)
meas tran q_stop integ i(Vddd) from=2n to=10n
meas tran q_run integ i(Vddd) from=12n to=19.7778n
let pd_stop_ua = -1e6*q_stop/8n
let pd_ua = -1e6*q_run/7.7778n
* --- en reference
meas tran t_en when v(en)=$&vh rise=1
* --- lo duty (at mid-swing) over one period, well after start
meas tran lo_hi trig v(lo) val=$&vh rise=60 targ v(lo) val=$&vh fall=60
meas tran lo_per trig v(lo) val=$&vh rise=60 targ v(lo) val=$&vh rise=61
let lo_duty_pct = 100*lo_hi/lo_per
* --- lo/lob at 0.75 V: both-off (gap) and both-on (overlap) times over 40 edges, each
* lob edge taken as the first one after 300 ps before the lo edge it answers
let gmax = -1
let gmin = 1
let k = 40
while k < 60
  meas tran tlf when v(lo)=0.75 fall=$&k
  let tw = tlf - 300p
  meas tran tbr when v(lob)=0.75 rise=1 td=$&tw
  let g1 = tbr - tlf
  meas tran tbf when v(lob)=0.75 fall=1 td=$&tlf
  let tw = tbf - 300p
  meas tran tlr when v(lo)=0.75 rise=1 td=$&tw
  let g2 = tlr - tbf
  if g1 > gmax
    let gmax = g1
  end
  if g2 > gmax
    let gmax = g2
  end
  if g1 < gmin
    let gmin = g1
  end
  if g2 < gmin
    let gmin = g2
  end
  let k = k + 1
end
let lo_gap_ps = 1e12*gmax
let lo_overlap_ps = 0
if gmin < 0
  let lo_overlap_ps = -1e12*gmin
end
let lo_gap_min_ps = 1e12*gmin
* --- lo/lob shortest both-off time at 0.6 V over the same 40 edges
let gsmin = 1
let k = 40
while k < 60
  meas tran tlf when v(lo)=0.6 fall=$&k
  let tw = tlf - 300p
  meas tran tbr when v(lob)=0.6 rise=1 td=$&tw
  meas tran tbf when v(lob)=0.6 fall=1 td=$&tlf
  let tw = tbf - 300p
  meas tran tlr when v(lo)=0.6 rise=1 td=$&tw
  if tbr - tlf < gsmin
    let gsmin = tbr - tlf
  end
  if tlr - tbf < gsmin
    let gsmin = tlr - tbf
  end
  let k = k + 1
end
let lo_gap_low_ps = 1e12*gsmin
* --- rotation phases at mid-swing. Counting: ia, db rise first when the gate opens (slot 0
* even); at slot boundary n (n = 1 ends slot 0) ia or ib falls.
* even -> odd boundary (ia fall k = boundary 2k-1): ia -> da, rb -> ib, ia -> ib
* odd -> even (ib fall k): ra -> ia, ib -> db, ib -> ia
* mid-slot: db -> rb (even), da -> ra (odd)
let pmin = 1
let pmax = 0
let k = 3
while k < 6
  let kk = k + 1
  meas tran a1 when v(ia)=$&vh fall=$&k
  meas tran a2 when v(da)=$&vh rise=$&k
  meas tran a3 when v(rb)=$&vh fall=$&k
  meas tran a4 when v(ib)=$&vh rise=$&k
  meas tran b1 when v(ib)=$&vh fall=$&k
  meas tran b2 when v(ia)=$&vh rise=$&kk
  meas tran b3 when v(ra)=$&vh fall=$&k
  meas tran b4 when v(db)=$&vh rise=$&kk
  meas tran c1 when v(db)=$&vh fall=$&k
  meas tran c2 when v(rb)=$&vh rise=$&k
  meas tran c3 when v(da)=$&vh fall=$&k
  meas tran c4 when v(ra)=$&vh rise=$&k
  let gp = vector(8)
  let gp[0] = a2 - a1
  let gp[1] = a4 - a3
  let gp[2] = a4 - a1
  let gp[3] = b2 - b3
  let gp[4] = b4 - b1
  let gp[5] = b2 - b1
  let gp[6] = c2 - c1
  let gp[7] = c4 - c3
  if vecmin(gp) < pmin
    let pmin = vecmin(gp)
  end
  if vecmax(gp) > pmax
    let pmax = vecmax(gp)
  end
  let k = k + 1
end
let phase_gap_min_ps = 1e12*pmin
let phase_gap_max_ps = 1e12*pmax
* ia high time and the slot (ia period / 2)
meas tran ia_hi trig v(ia) val=$&vh rise=4 targ v(ia) val=$&vh fall=4
meas tran ia_per trig v(ia) val=$&vh rise=4 targ v(ia) val=$&vh rise=5
let ia_high_ns = 1e9*ia_hi
let slot_ns = 1e9*ia_per/2
* slot edge against the lo edge: middle of the ia -> ib gap minus the nearest lo fall
meas tran s1 when v(ia)=$&vh fall=4
meas tran s2 when v(ib)=$&vh rise=4
let smid = (s1 + s2)/2
let tdl = smid - 250p
meas tran tlo when v(lo)=$&vh fall=1 td=$&tdl
let slot_lo_skew_ps = 1e12*(smid - tlo)
* clk8 rising against the slot start (ib rising at the boundary)
meas tran tc8 when v(clk8)=$&vh rise=1 td=$&tdl
let clk8_skew_ps = 1e12*(tc8 - smid)
* --- seq timing from en
meas tran ta when v(arst)=$&vh fall=1
meas tran tf when v(frst)=$&vh fall=1
meas tran tc when v(cen)=$&vh rise=1
meas tran tk when v(ckc)=$&vh rise=1
meas tran tv when v(valid)=$&vh rise=1
let t_arst_ns = 1e9*(ta - t_en)
let t_frst_ns = 1e9*(tf - t_en)
let t_cen_ns = 1e9*(tc - t_en)
let t_ckc_ns = 1e9*(tk - t_en)
let t_valid_ns = 1e9*(tv - t_en)
* ckc high time (second half slot)
meas tran ck_hi trig v(ckc) val=$&vh rise=2 targ v(ckc) val=$&vh fall=2
let ckc_high_ns = 1e9*ck_hi
* --- active supply current, 8 whole slots (64 Ts) after cen, ckc running
meas tran q_act integ i(Vddd) from=120n to=155.556n
let i_vddd_ua = -1e6*q_act/35.556n
let p_clkgen_uw = i_vddd_ua*vdd_av
print i_vddd_ua
print p_clkgen_uw
print pd_ua
print pd_stop_ua
print lo_duty_pct lo_gap_ps lo_overlap_ps lo_gap_min_ps lo_gap_low_ps phase_gap_min_ps phase_gap_max_ps
print ia_high_ns slot_ns slot_lo_skew_ps clk8_skew_ps
print t_arst_ns t_frst_ns t_cen_ns t_ckc_ns t_valid_ns ckc_high_ns
.endc
