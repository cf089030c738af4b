csf_quiet: P/N step of the filter with no carrier, lnta + csf + clkgen + seq (RV-3)
* The front end up to CH2 with the chip's own clocks and resets, no carrier, and bbamp's
* summing nodes held at 0.7 V through 100 ohm, so the differential on CH2's top plates is the
* filter's own. v2_mv is v2p - v2n averaged from 80 to 120 ns (frst falls at 58 ns); bbamp
* puts 8 times it at its output. 120 ns cost about 4 CPU-minutes at tt.
.param t_en=5n
.include ../spice/seq_cosim.spice
.include lmatch.inc

* supplies, port, clock and enable as in rx_front.inc
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vsrc src 0 0
Rsrc src port 50
Xmatch port rfin lmatch
Vclk clks 0 pulse(0 {vddd} 0.2n 50p 50p {0.5/1.8g-50p} {1/1.8g})
Rclk clks clk 50
Ven ens 0 pwl(0 0 {t_en} 0 {t_en+50p} {vddd})
Ren ens en 50

* the front end
Ibl ibl 0 10u
Xl rfin gmo ibl en frst vdd 0 lnta
Xc gmo lo lob ia ib da db ra rb frst pd sump sumn vdd 0 csf
Vsum vsum 0 0.7
Rsump vsum sump 100
Rsumn vsum sumn 100
Xclk clk en cen lo lob ia ib da db ra rb clk8 ckc vddd 0 clkgen
Vdec dec 0 0
Xsq clk8 en dec frst arst cen valid det vddd 0 seq
Xpd pd en vddd 0 sg13g2_inv_1

* wire loads as in wurx.spice; ckc and clk8 carry the comparator's and seq's inputs
Cw_lo lo 0 4f
Cw_lob lob 0 4f
Cw_ia ia 0 6f
Cw_ib ib 0 6f
Cw_da da 0 6f
Cw_db db 0 6f
Cw_ra ra 0 6f
Cw_rb rb 0 6f
Cw_frst frst 0 8f
Cw_pd pd 0 6f
Cckc ckc 0 14f
Cclk8 clk8 0 8f

.save v(xc.v2p) v(xc.v2n) v(xc.ch1p) v(xc.ch1n)
.tran 10p 120n
.control
run
meas tran v2p_avg avg v(xc.v2p) from=80n to=120n
meas tran v2n_avg avg v(xc.v2n) from=80n to=120n
let v2_mv = 1e3*(v2p_avg - v2n_avg)
print v2_mv
.endc
.end
