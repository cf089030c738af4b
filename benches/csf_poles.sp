csf_poles: pole ratios of the drawn filter core by charge sharing

.param tr = 50p

Vdd vdd 0 {vdd}

* Two runs of one sequence, the second with the differential reversed: measure/poles.py
* takes a1 and a2 from the differences between the runs, which cancel the charge that the
* gates inject whatever the signal.
* Each run: the common-mode preset (lo, lob, ia, da and frst together, as a reset leaves a
* rotating capacitor at the filter's common mode), CH1p filled by lo, CH1n by lob, the share
* (ia), the dump (da). Starting CRa and CH2 at 0 V instead put a 0.35 V common-mode step into
* each share, which the drawn core's P-to-N differences of parasitics turned into about 0.8 %
* of a1.
.param o = 93n

* source of the commutated node: 0.35 V, then 0.45 V while lo fills CH1p and 0.25 V for lob
* (the second run the other way round)
Vin in_s 0 pwl(0 0 2.5n 0 2.6n 0.35 22.5n 0.35 22.6n 0.45 43.5n 0.45 43.6n 0.25
+ {o+2.5n} 0.25 {o+2.6n} 0.35 {o+22.5n} 0.35 {o+22.6n} 0.25 {o+43.5n} 0.25 {o+43.6n} 0.45)
Rin in_s in 500

Xc in lo lob ia ib da db ra rb frst pd sump sumn vdd 0 csf

* bbamp's summing nodes held at 0.7 V
Vsum vsum 0 0.7
Rsump vsum sump 100
Rsumn vsum sumn 100

* clocks and controls, 0..vddd through 50 ohm
Vpd pd_s 0 pwl(0 {vddd} 2n {vddd} {2n+tr} 0)
Vfrst frst_s 0 pwl(0 0 3n 0 {3n+tr} {vddd} 21n {vddd} {21n+tr} 0
+ {o+3n} 0 {o+3n+tr} {vddd} {o+21n} {vddd} {o+21n+tr} 0)
Vlo lo_s 0 pwl(0 0 3n 0 {3n+tr} {vddd} 21n {vddd} {21n+tr} 0 24n 0 {24n+tr} {vddd} 42n {vddd} {42n+tr} 0
+ {o+3n} 0 {o+3n+tr} {vddd} {o+21n} {vddd} {o+21n+tr} 0 {o+24n} 0 {o+24n+tr} {vddd} {o+42n} {vddd} {o+42n+tr} 0)
Vlob lob_s 0 pwl(0 0 3n 0 {3n+tr} {vddd} 21n {vddd} {21n+tr} 0 45n 0 {45n+tr} {vddd} 63n {vddd} {63n+tr} 0
+ {o+3n} 0 {o+3n+tr} {vddd} {o+21n} {vddd} {o+21n+tr} 0 {o+45n} 0 {o+45n+tr} {vddd} {o+63n} {vddd} {o+63n+tr} 0)
Via ia_s 0 pwl(0 0 3n 0 {3n+tr} {vddd} 21n {vddd} {21n+tr} 0 66n 0 {66n+tr} {vddd} 76n {vddd} {76n+tr} 0
+ {o+3n} 0 {o+3n+tr} {vddd} {o+21n} {vddd} {o+21n+tr} 0 {o+66n} 0 {o+66n+tr} {vddd} {o+76n} {vddd} {o+76n+tr} 0)
Vda da_s 0 pwl(0 0 3n 0 {3n+tr} {vddd} 21n {vddd} {21n+tr} 0 79n 0 {79n+tr} {vddd} 89n {vddd} {89n+tr} 0
+ {o+3n} 0 {o+3n+tr} {vddd} {o+21n} {vddd} {o+21n+tr} 0 {o+79n} 0 {o+79n+tr} {vddd} {o+89n} {vddd} {o+89n+tr} 0)
Rpd pd_s pd 50
Rfrst frst_s frst 50
Rlo lo_s lo 50
Rlob lob_s lob 50
Ria ia_s ia 50
Rda da_s da 50

* unused phases held low
Rib ib 0 50
Rdb db 0 50
Rra ra 0 50
Rrb rb 0 50

.save v(ia) v(da) v(xc.ch1p) v(xc.ch1n) v(xc.crap) v(xc.cran) v(xc.v2p) v(xc.v2n)

.control
tran 5p 186n 0 20p
let ch1p = v(xc.ch1p)
let ch1n = v(xc.ch1n)
let crap = v(xc.crap)
let cran = v(xc.cran)
let v2p = v(xc.v2p)
let v2n = v(xc.v2n)
set wr_singlescale
set wr_vecnames
wrdata poles.dat ia da ch1p ch1n crap cran v2p v2n
.endc
.end
