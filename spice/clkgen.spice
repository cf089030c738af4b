* clkgen: clock generator

* ---------------------------------------------------------------------------------------
* Leaf gates (names prefixed cg_ so that they cannot clash with other blocks' cells)
* ---------------------------------------------------------------------------------------
.subckt cg_inv a y vdd vss wn=0.3u wp=0.45u l=0.13u
XMN y a vss vss sg13_lv_nmos w={wn} l={l} ng=1
XMP y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1
.ends cg_inv

* y = !(a & b); a is the input next to the output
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


* y = !(a | b); a is the input next to the output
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

* ---------------------------------------------------------------------------------------
* TSPC positive-edge flip-flop (Yuan-Svensson, nine devices), inverting: q = !d sampled at
* ck rising. Stage 1 (x = !d while ck low), stage 2 (y precharged while ck low, evaluates
* !x at ck high), stage 3 (q = !y while ck high, held while ck low).
* Three reset flavours force every node statically with en low, whatever ck does, with no
* device fighting another; the flavour follows the values of d and q in the reset state:
*   cg_tspc_a (d = 0, q = 0): x pulled high, q's pull-up opened by a series PMOS, q low.
*   cg_tspc_b (d = 1, q = 0): x pulled low, y pulled high, q low.
*   cg_tspc_cs (d = 0, q = 1): x pulled high, q pulled high (the lob flip-flop).
* rst is high and enx low while en is low.
* Sizes: wn/wp of the data and clock devices; 1.8 GHz at ss -40 C needs each stage well
* inside the 0.28 ns half period, which 0.4u NMOS on a few fF gives with margin.
* ---------------------------------------------------------------------------------------
.subckt cg_tspc_a d ck q rst enx vdd vss wn=0.4u wp=0.6u
XM1 a d vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XM2 x ck a vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XM3 x d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XM4 y ck vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XM5 y x b vss sg13_lv_nmos w={wn} l=0.13u ng=1
XM6 b ck vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
* q pull-up: two PMOS in series (y, then the reset opener), each twice wp to keep the rise
XM7 c y vdd vdd sg13_lv_pmos w={2*wp} l=0.13u ng=1
XMRS q rst c vdd sg13_lv_pmos w={2*wp} l=0.13u ng=1
XM8 q ck e vss sg13_lv_nmos w={wn} l=0.13u ng=1
XM9 e y vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
* reset: x high (d = 0 keeps XM3 off, no fight), q low (pull-up opened)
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
* reset: x low (d = 1 keeps XM1 off, no fight), y high (x low keeps XM5 off), q low (y high
* keeps XM7 off)
XMXN x rst vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XMYP y enx vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMQN q rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends cg_tspc_b

* cg_tspc_cs (d = 0 in reset, q = 1 in reset), output stage as cg_tspc_a (series PMOS on
* rst, an NMOS drain on q) so that the lo / lob pair matches: x pulled high (d = 0 keeps
* XM3 off), q pulled high (x = 1 leaves y low once clocked: XM9 off, no fight).
.subckt cg_tspc_cs d ck q rst enx vdd vss wn=0.4u wp=0.6u
XM1 a d vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XM2 x ck a vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XM3 x d vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XM4 y ck vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
XM5 y x b vss sg13_lv_nmos w={wn} l=0.13u ng=1
XM6 b ck vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XM7 c y vdd vdd sg13_lv_pmos w={2*wp} l=0.13u ng=1
XMRS q rst c vdd sg13_lv_pmos w={2*wp} l=0.13u ng=1
XM8 q ck e vss sg13_lv_nmos w={wn} l=0.13u ng=1
XM9 e y vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
XMXP x enx vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XMQP q enx vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMQD q vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends cg_tspc_cs


* ---------------------------------------------------------------------------------------
* clkgen
* ---------------------------------------------------------------------------------------
.subckt clkgen clk en cen lo lob ia ib da db ra rb clk8 ckc vddd vss

* --- enable and reset distribution: rst = !en, enx = en (both static while en is held)
XEN1 en rst vddd vss cg_inv wn=0.5u wp=0.75u
XEN2 rst enx vddd vss cg_inv wn=0.5u wp=0.75u
Cw_rst rst vss 3f     $ estimated wire load
Cw_enx enx vss 3f     $ estimated wire load

* --- latch-based clock gate. s = !clk & en, r = !clk & !en & L: L changes only while clk is
* low, so gclk = clk & L never carries a runt pulse. clk drives gates only (bench load).
XGS clk rst s vddd vss cg_nor2 wn=0.3u wp=0.9u
XGR clk en lb r vddd vss cg_nor3 wn=0.3u wp=1.2u
XGL r lb l vddd vss cg_nor2 wn=0.3u wp=0.9u
XGLB s l lb vddd vss cg_nor2 wn=0.3u wp=0.9u
* gclk = clk & L in two stages (the bench clock drives the NAND's gates). In the NAND, L sits
* next to the output so that the inner node stays low while L = 0. gclk drives the clock
* inputs of the two lo flip-flops and of H, P (about 12 fF with wiring).
XGN l clk gcb vddd vss cg_nand2 wn=0.8u wp=0.7u
XGB gcb gclk vddd vss cg_inv wn=1.1u wp=2.0u
Cw_gclk gclk vss 3f     $ estimated wire load
* gate for the slot outputs: open = L & en (L rises only while clk is low, before the first
* gclk edge; en falling closes it at once)
XOP lb rst open0 vddd vss cg_nor2 wn=0.3u wp=0.9u
XOP1 open0 openb vddd vss cg_inv wn=0.3u wp=0.45u
XOP2 openb open vddd vss cg_inv wn=0.6u wp=0.9u
Cw_open open vss 3f     $ estimated wire load

* --- lo / lob: two TSPC flip-flops with identical output stages on the same gclk edge.
* k0 toggles (d = q); the lob flip-flop samples k0b = !k0, so its output qlb is the
* complement of k0. In reset k0 = 0 and qlb = 1 (k0b is held low by rst so that the lob
* flip-flop's d agrees): the pair is consistent from the first edge on, and the drivers'
* first stages (NAND with open) park lo and lob low. qlb also clocks k1 through a buffer.
XFK0 k0 gclk k0 rst enx vddd vss cg_tspc_a wn=0.45u wp=0.7u
XK0B k0 rst k0b vddd vss cg_nor2 wn=0.6u wp=1.2u
XFLB k0b gclk qlb rst enx vddd vss cg_tspc_cs wn=0.45u wp=0.7u
Cw_qlb qlb vss 1f     $ estimated wire load
Cw_k0 k0 vss 1f     $ estimated wire load
* drivers: six stages, taper about 2.5 after XLX1/XLX2; the last stage is sized for 15 fF
* of switch gates, PMOS-heavy (wp/wn 2.3) so that lo and lob cross a little above mid-rail
* (both-off time at 0.75 V of a few ps at tt, no overlap).
* XLX1/XLX2 place lo's fall against ia and ib falling: ia within 21 ps of lo and ib 31 to
* 44 ps after it at every corner, on csf's own gate loads. At l = 0.2u lo fell 37 ps later
* (tt), CR left CH1P while it was still connected, and V2 stepped by -0.5 mV at ss and ff.
XLA k0 open lo0 vddd vss cg_nand2 wn=0.4u wp=0.45u
XLX1 lo0 lox vddd vss cg_inv wn=0.3u wp=0.45u l=0.13u
XLX2 lox lo1 vddd vss cg_inv wn=0.3u wp=0.45u l=0.13u
XLB lo1 lo2 vddd vss cg_inv wn=0.6u wp=1.0u
XLC lo2 lo3 vddd vss cg_inv wn=1.0u wp=1.5u
XLD lo3 lo vddd vss cg_inv wn=2.3u wp=4.3u
XBA qlb open lb0 vddd vss cg_nand2 wn=0.4u wp=0.45u
XBX1 lb0 lbx vddd vss cg_inv wn=0.3u wp=0.45u l=0.13u
XBX2 lbx lb1 vddd vss cg_inv wn=0.3u wp=0.45u l=0.13u
XBB lb1 lb2 vddd vss cg_inv wn=0.6u wp=1.0u
XBC lb2 lb3 vddd vss cg_inv wn=1.0u wp=1.5u
XBD lb3 lob vddd vss cg_inv wn=2.3u wp=4.3u

* --- slot counter: H (half slot) and P (slot parity), a two-bit binary counter clocked by
* gclk, so that the slot phases switch on the very gclk edge where lo falls. It steps when
* k0 = k1 = 1, i.e. on the gclk edge that ends every second lo period (4 Ts = a half slot);
* k1 toggles on qlb (every lo period). All four (H, P) states and both k1 states lie on the
* one cycle: the counter cannot lock up.
*   H next = H ^ (k0 & k1) ;  P next = P ^ (k0 & k1 & H)   (d = the complement: the
*   flip-flops invert)
* k1's clock comes from qlb through two gates: a flip-flop's clock-input capacitance
* changes with its state, and straight on qlb it would move lob's edges every other lo
* period. qlb carries dummy gates equal to k0's own d feedback (0.7u P, 0.45u N), and XKC1
* matches XK0B on k0, so lo and lob see equal loads.
XKC1 qlb vss kcb vddd vss cg_nor2 wn=0.6u wp=1.2u
XKC2 kcb kck vddd vss cg_inv wn=0.4u wp=0.6u
* kcb (= k0) and k0b carry about equal loads (XKC2 against XFLB's d, and one OAI22 input
* each per mux); XKC1 is a NOR2 with one input grounded so that it mirrors XK0B exactly
XDQP vddd qlb vddd vddd sg13_lv_pmos w=0.7u l=0.13u ng=1
XDQN vss qlb vss vss sg13_lv_nmos w=0.45u l=0.13u ng=1
XFK1 k1 kck k1 rst enx vddd vss cg_tspc_a wn=0.5u wp=0.6u
* Next-state logic, kept short after k0 (k0 moves one Ts before the edge that uses it):
*   d_H = !H_next = k0 ? m1 : !H,   m1 = k1 ? H : !H          (m1b = k1 ^ H)
*   d_P = !P_next = k0 ? m2 : !P,   m2 = (k1 & H) ? P : !P    (m2b = (k1 & H) ^ P)
* m1b and m2b settle a lo period ahead; the OAI22 mux takes k0b (XK0B on k0) and kcb
* (XKC1 on qlb, = k0): one gate from the flip-flops (two gates missed the step at ss
* -40 C), buffered so that the mux's state-dependent input capacitance stays off k0 and
* qlb (straight on k0 it moved lo by up to 10 ps from cycle to cycle); both are low in
* reset, so H and P do not step on the first edge.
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
* p's flip-flop drives only two inverters: loaded with the pair's NAND3 as well, its output
* stage could not pull p fully low inside one clock-high phase at ss -40 C (p sat at 0.4 V)
XPB p pb vddd vss cg_inv wn=1.0u wp=1.5u
XPT pb pt vddd vss cg_inv wn=1.0u wp=1.5u

* --- rotation phases. Two cross-coupled NAND3 pairs, each a non-overlap latch:
*   n_ia / n_ib on P (n_ia low = even slot = ia wanted), m_d / m_r on H (m_d low = first
*   half = dump, m_r low = second half = reset); each NAND also takes open (all high
*   while the gate is shut: every phase parked low).
* A NAND of a pair falls only after its twin has risen, so the new phase is released only
* once the old one has been turned off, whatever the skew of P, H and their inverters.
*   ia = !n_ia   ib = !n_ib   db = !(n_ia | m_d)   rb = !(n_ia | m_r)
*   da = !(n_ib | m_d)   ra = !(n_ib | m_r)
* So at a slot edge ia, rb (or ib, ra) fall straight from n_ia (n_ib) rising, and ib, da (or
* ia, db) rise after the twin NAND's fall; at mid-slot d falls from m_d rising and r rises
* after m_r's fall. Every gap is one NAND3 fall plus a driver's rise less a driver's fall:
* about one and a half gate delays. NAND3: the twin's input next to the output.
XNIA n_ib pb open n_ia vddd vss cg_nand3 wn=2.4u wp=2.0u
XNIB n_ia pt open n_ib vddd vss cg_nand3 wn=2.4u wp=2.0u
XMD hb open m_d vddd vss cg_nand2 wn=1.0u wp=1.0u
XMR m_d h2 open m_r vddd vss cg_nand3 wn=0.85u wp=1.0u
* drivers: 12 fF (ia ib da db) and 8 fF (ra rb) of switch gates
XRIA n_ia ia vddd vss cg_inv wn=0.8u wp=2.5u
XRIB n_ib ib vddd vss cg_inv wn=0.8u wp=2.5u
XRDB n_ia m_d db vddd vss cg_nor2 wn=0.7u wp=4.5u
XRRB n_ia m_r rb vddd vss cg_nor2 wn=0.5u wp=3.0u
XRDA n_ib m_d da vddd vss cg_nor2 wn=0.7u wp=4.5u
XRRA n_ib m_r ra vddd vss cg_nor2 wn=0.5u wp=3.0u

* --- clk8 = open & !H: high in the first half slot, rising at slot start
XC8N hb open c8b vddd vss cg_nand2
XC8D c8b clk8 vddd vss cg_inv wn=0.6u wp=1.0u

* --- ckc = H & cen_l & open, cen_l = cen latched while H is low (transparent in the first
* half slot, when seq moves cen after clk8 rises; held in the second half)
XTN1 cen hb cl vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XTP1 cen h2 cl vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
XCLI cl clb vddd vss cg_inv
XCLF clb clf vddd vss cg_inv
XTN2 clf h2 cl vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XTP2 clf hb cl vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
XCKN h2 cl open ckb vddd vss cg_nand3
XCKD ckb ckc vddd vss cg_inv wn=0.8u wp=1.3u

.ends clkgen
