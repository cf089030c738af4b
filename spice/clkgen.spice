* clkgen: clock generator

* leaf gates, cg_ to avoid clashes
.subckt cg_inv a y vdd vss wn=0.3u wp=0.45u l=0.13u
XMN y a vss vss sg13_lv_nmos w={wn} l={l} ng=1
XMP y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1
.ends cg_inv

* y = !(a & b), a next to the output
.subckt cg_nand2 a b y vdd vss wn=0.4u wp=0.45u
XMNA y a n1 vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMNB n1 b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMPA y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMPB y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends cg_nand2

.subckt cg_nand3 a b c y vdd vss wn=0.5u wp=0.45u
XMNA y a n1 vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMNB n1 b n2 vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMNC n2 c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMPA y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMPB y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMPC y c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends cg_nand3

* y = !((a1 | a2) & (b1 | b2))
.subckt cg_oai22 a1 a2 b1 b2 y vdd vss wn=0.4u wp=0.8u
XMNA1 y a1 nm vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMNA2 y a2 nm vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMNB1 nm b1 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMNB2 nm b2 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMPA1 y a1 pa vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMPA2 pa a2 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMPB1 y b1 pb vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMPB2 pb b2 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends cg_oai22

* y = !(a | b), a next to the output
.subckt cg_nor2 a b y vdd vss wn=0.3u wp=0.9u
XMNA y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMNB y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMPA y a p1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMPB p1 b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends cg_nor2

.subckt cg_nor3 a b c y vdd vss wn=0.3u wp=1.2u
XMNA y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMNB y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMNC y c vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMPA y a p1 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMPB p1 b p2 vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMPC p2 c vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends cg_nor3

* y = !((a1 & a2) | (b1 & b2))
.subckt cg_aoi22 a1 a2 b1 b2 y vdd vss wn=0.4u wp=0.9u
XMNA1 y a1 na vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMNA2 na a2 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMNB1 y b1 nb vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMNB2 nb b2 vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMPA1 pm a1 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMPA2 pm a2 vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMPB1 y b1 pm vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XMPB2 y b2 pm vdd sg13_lv_pmos w={wp} l=0.13u ng=1
.ends cg_aoi22

* TSPC flip-flops, q = !d at ck rising
* wn = 0.4u ends each stage well inside the 0.28 ns half period at ss, -40 C
.subckt cg_tspc_a d ck q rst enx vdd vss wn=0.4u wp=0.6u
XM1 a d vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XM2 x ck a vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XM3 x d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XM4 y ck vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XM5 y x b vss sg13_lv_nmos w={wn} l=0.13u ng=1
XM6 b ck vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XM7 c y vdd vdd sg13_lv_pmos w={2*wp} l=0.13u ng=1      ; 2 wp: in series with the reset opener
XMRS q rst c vdd sg13_lv_pmos w={2*wp} l=0.13u ng=1
XM8 q ck e vss sg13_lv_nmos w={wn} l=0.13u ng=1
XM9 e y vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
* reset: x high, q low
XMXP x enx vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMQN q rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends cg_tspc_a

.subckt cg_tspc_b d ck q rst enx vdd vss wn=0.4u wp=0.6u
XM1 a d vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XM2 x ck a vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XM3 x d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XM4 y ck vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XM5 y x b vss sg13_lv_nmos w={wn} l=0.13u ng=1
XM6 b ck vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XM7 q y vdd vdd sg13_lv_pmos w={2*wp} l=0.13u ng=1
XM8 q ck e vss sg13_lv_nmos w={wn} l=0.13u ng=1
XM9 e y vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
* reset: x low, y high, q low
XMXN x rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMYP y enx vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMQN q rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends cg_tspc_b

.subckt cg_tspc_cs d ck q rst enx vdd vss wn=0.4u wp=0.6u
XM1 a d vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XM2 x ck a vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XM3 x d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XM4 y ck vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XM5 y x b vss sg13_lv_nmos w={wn} l=0.13u ng=1
XM6 b ck vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XM7 c y vdd vdd sg13_lv_pmos w={2*wp} l=0.13u ng=1      ; output stage as cg_tspc_a's, so lo and lob match
XMRS q rst c vdd sg13_lv_pmos w={2*wp} l=0.13u ng=1
XM8 q ck e vss sg13_lv_nmos w={wn} l=0.13u ng=1
XM9 e y vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
* reset: x high, q high
XMXP x enx vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMQP q enx vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMQD q vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; always off: the drain load of cg_tspc_a's XMQN
.ends cg_tspc_cs

.subckt clkgen clk en cen lo lob ia ib da db ra rb clk8 ckc vddd vss

* enable and reset
XEN1 en rst vddd vss cg_inv wn=0.5u wp=0.75u
XEN2 rst enx vddd vss cg_inv wn=0.5u wp=0.75u
Cw_rst rst vss 3f     $ estimated wire load
Cw_enx enx vss 3f     $ estimated wire load

* latch-based clock gate
XGS clk rst s vddd vss cg_nor2 wn=0.3u wp=0.9u
XGR clk en lb r vddd vss cg_nor3 wn=0.3u wp=1.2u
XGL r lb l vddd vss cg_nor2 wn=0.3u wp=0.9u
XGLB s l lb vddd vss cg_nor2 wn=0.3u wp=0.9u
* gclk = clk & L
XGN l clk gcb vddd vss cg_nand2 wn=0.8u wp=0.7u          ; L next to the output: the inner node stays low while L = 0
XGB gcb gclk vddd vss cg_inv wn=1.1u wp=2.0u            ; about 12 fF: the lo, lob, H and P clock pins and wiring
Cw_gclk gclk vss 3f     $ estimated wire load
* open = L & en, the outputs' gate
XOP lb rst open0 vddd vss cg_nor2 wn=0.3u wp=0.9u
XOP1 open0 openb vddd vss cg_inv wn=0.3u wp=0.45u
XOP2 openb open vddd vss cg_inv wn=0.6u wp=0.9u
Cw_open open vss 3f     $ estimated wire load

* lo and lob flip-flops
XFK0 k0 gclk k0 rst enx vddd vss cg_tspc_a wn=0.45u wp=0.7u
XK0B k0 rst k0b vddd vss cg_nor2 wn=0.6u wp=1.2u         ; k0b held low in reset, as the lob flip-flop's d must be
XFLB k0b gclk qlb rst enx vddd vss cg_tspc_cs wn=0.45u wp=0.7u
Cw_qlb qlb vss 1f     $ estimated wire load
Cw_k0 k0 vss 1f     $ estimated wire load
* lo and lob drivers, taper about 2.5, the last stage with a fast fall
XLA k0 open lo0 vddd vss cg_nand2 wn=0.4u wp=0.45u
XLX1 lo0 lox vddd vss cg_inv wn=0.3u wp=0.45u l=0.13u   ; XLX1, XLX2 place lo's fall against ia and ib falling
XLX2 lox lo1 vddd vss cg_inv wn=0.3u wp=0.45u l=0.13u   ; l = 0.2u moved V2 by -0.10 mV at tt, -0.16 at ss
XLB lo1 lo2 vddd vss cg_inv wn=0.6u wp=1.0u
XLC lo2 lo3 vddd vss cg_inv wn=1.0u wp=1.5u
XLD lo3 lo vddd vss cg_inv wn=3.5u wp=3.5u              ; 15 fF of switch gates; wp = wn: lo and lob both off about 17 ps at 0.6 V
XBA qlb open lb0 vddd vss cg_nand2 wn=0.4u wp=0.45u
XBX1 lb0 lbx vddd vss cg_inv wn=0.3u wp=0.45u l=0.13u
XBX2 lbx lb1 vddd vss cg_inv wn=0.3u wp=0.45u l=0.13u
XBB lb1 lb2 vddd vss cg_inv wn=0.6u wp=1.0u
XBC lb2 lb3 vddd vss cg_inv wn=1.0u wp=1.5u
XBD lb3 lob vddd vss cg_inv wn=3.5u wp=3.5u

* slot counter, k1 clocked from qlb
XKC1 qlb vss kcb vddd vss cg_nor2 wn=0.6u wp=1.2u        ; one input grounded: the same load on qlb as XK0B on k0
XKC2 kcb kck vddd vss cg_inv wn=0.4u wp=0.6u
XDQP vddd qlb vddd vddd sg13_lv_pmos w=0.7u l=0.13u ng=1 ; dummy gates: k0's own d feedback, matched on qlb
XDQN vss qlb vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XFK1 k1 kck k1 rst enx vddd vss cg_tspc_a wn=0.5u wp=0.6u
* next state of H and P
XK1B k1 k1b vddd vss cg_inv
XM1 k1 h k1b hb m1b vddd vss cg_aoi22 wn=0.3u wp=0.6u
XKHN k1 h khb vddd vss cg_nand2
XKHI khb kh vddd vss cg_inv
XM2 kh p khb pb m2b vddd vss cg_aoi22 wn=0.3u wp=0.6u
XDH k0b m1b kcb h dh vddd vss cg_oai22
XDP k0b m2b kcb p dp vddd vss cg_oai22
XFH dh gclk h rst enx vddd vss cg_tspc_b wn=0.6u wp=0.8u
XFP dp gclk p rst enx vddd vss cg_tspc_b wn=0.6u wp=0.8u
XHB h hb vddd vss cg_inv wn=0.5u wp=0.75u
XH2 hb h2 vddd vss cg_inv wn=0.5u wp=0.75u
XPB p pb vddd vss cg_inv wn=1.0u wp=1.5u                ; p buffered: with the NAND3s on it p sat at 0.4 V at ss, -40 C
XPT pb pt vddd vss cg_inv wn=1.0u wp=1.5u

* rotation phases, cross-coupled NAND3 pairs
XNIA n_ib pb open n_ia vddd vss cg_nand3 wn=2.4u wp=2.0u ; the twin's input next to the output
XNIB n_ia pt open n_ib vddd vss cg_nand3 wn=2.4u wp=2.0u
XMD hb open m_d vddd vss cg_nand2 wn=1.0u wp=1.0u
XMR m_d h2 open m_r vddd vss cg_nand3 wn=0.85u wp=1.0u
* phase drivers
XRIA n_ia ia vddd vss cg_inv wn=0.8u wp=2.5u            ; 12 fF of switch gates on ia, ib, da and db
XRIB n_ib ib vddd vss cg_inv wn=0.8u wp=2.5u
XRDB n_ia m_d db vddd vss cg_nor2 wn=0.7u wp=4.5u
XRRB n_ia m_r rb vddd vss cg_nor2 wn=0.5u wp=3.0u        ; 8 fF on ra and rb
XRDA n_ib m_d da vddd vss cg_nor2 wn=0.7u wp=4.5u
XRRA n_ib m_r ra vddd vss cg_nor2 wn=0.5u wp=3.0u

* clk8 = open & !H
XC8N hb open c8b vddd vss cg_nand2
XC8D c8b clk8 vddd vss cg_inv wn=0.6u wp=1.0u

* ckc = H & cen & open, cen latched in the first half slot
XTN1 cen hb cl vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XTP1 cen h2 cl vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
XCLI cl clb vddd vss cg_inv
XCLF clb clf vddd vss cg_inv
XTN2 clf h2 cl vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XTP2 clf hb cl vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
XCKN h2 cl open ckb vddd vss cg_nand3
XCKD ckb ckc vddd vss cg_inv wn=0.8u wp=1.3u

.ends clkgen
