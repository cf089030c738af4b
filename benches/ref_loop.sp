ref_loop: gmref from power-down on bench lo/lob: output currents, settling and the loop's step response
.param tedge=50p t_en=5n t_step=150n tlo={1/900meg}

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Ven ens 0 pwl(0 0 {t_en} 0 {t_en+50p} {vddd})
Ren ens en 50

* lo/lob as clkgen gives them: from en, 900 MHz, 50 ps edges, meeting below mid-swing
Vlo los 0 pulse(0 {vddd} {t_en+0.3n} {tedge} {tedge} {tlo/2-tedge-10p} {tlo})
Vlob lobs 0 pulse(0 {vddd} {t_en+0.3n+tlo/2} {tedge} {tedge} {tlo/2-tedge-10p} {tlo})
Rlo los lo 50
Rlob lobs lob 50
Clo lo 0 15f
Clob lob 0 15f

Xref lo lob en ibl iba ibc vdd 0 gmref
* loads
Vml vdl 0 {vdd}
XDl iblm iblm vdl vdl sg13_lv_pmos w=4u l=0.5u ng=2
Vil iblm ibl 0
Via iba ibam 0
XDa ibam ibam 0 0 sg13_lv_nmos w=8u l=2u ng=2
Vic ibc ibcm 0
XDc ibcm ibcm 0 0 sg13_lv_nmos w=4u l=1u ng=2
* loop disturbance
Istep 0 xref.pb dc 0 pulse(0 0.5u {t_step} 100p 100p 1 2)

.save v(en) v(lo) v(xref.rs) v(xref.pb) v(xref.nb) i(vil) i(via) i(vic) i(vdd)

.control
set num_threads=1
tran 5p 250n 0 20p

* settled currents, over whole LO periods before the step
meas tran ibl_avg avg i(vil) from=130n to={130n+18*1.11111n}
meas tran iba_avg avg i(via) from=130n to={130n+18*1.11111n}
meas tran ibc_avg avg i(vic) from=130n to={130n+18*1.11111n}
meas tran idd_avg avg i(vdd) from=130n to={130n+18*1.11111n}
let ibl_ua = 1e6*ibl_avg
let iba_ua = 1e6*iba_avg
let ibc_ua = 1e6*ibc_avg
print ibl_ua iba_ua ibc_ua

* power-down current before en (vdd and the bench's share of vddd are separate sources)
meas tran idd_pd avg i(vdd) from=3n to=4.5n
let pd_ref_ua = -1e6*idd_pd
print pd_ref_ua

* ibl averaged over each LO period from en; settling within 1 %
let n = 120
let k = 0
let tstart = 5n
let av = vector(n)
while k < n
  let ta = tstart + k*1.11111n
  let tb = ta + 1.11111n
  meas tran ak avg i(vil) from=$&ta to=$&tb
  let av[k] = ak
  let k = k + 1
end
let final = av[n-1]
let k = n - 1
let settle = 0
while k > 0
  if abs(av[k] - final) > 0.01*abs(final)
    let settle = (k+1)*1.11111n
    break
  end
  let k = k - 1
end
let t_ref_ns = 1e9*settle
print t_ref_ns

* step response after t_step
let m = 80
let k = 0
let bv = vector(m)
while k < m
  let ta = 150n + k*1.11111n
  let tb = ta + 1.11111n
  meas tran bk avg i(vil) from=$&ta to=$&tb
  let bv[k] = bk
  let k = k + 1
end
let before = av[n-1]
let after = bv[m-1]
let dir = 1
if after < before
  let dir = -1
end
let peak = vecmax(dir*bv)
let overshoot_pct = 100*(peak - dir*after)/abs(after - before)
let lnos = ln(max(overshoot_pct, 1e-6)/100)
let zeta = -lnos/sqrt(pi^2 + lnos^2)
if overshoot_pct < 0.01
  let zeta = 1
end
let pm_deg = 180/pi*atan(2*zeta/sqrt(sqrt(1+4*zeta^4)-2*zeta^2))
let step_pct = 100*(after - before)/before
print step_pct overshoot_pct pm_deg
.endc
.end
