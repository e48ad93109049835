* Program counter: TSPC down-counter, P and S latched at load, output retimed on D1, wake release

* Every device has L = 0.15 um. The counter runs at f_vco/4 with cycles as short as 3T (1.14 ns)
* and its output must settle within 2T of a D1 edge, which leaves no room for 2 Lmin.
* gmid_tt at L 0.15: nfet_01v8 106 uA/um and fT 71 GHz at VGS 1.1 V, pfet_01v8 43 uA/um at 1.2 V,
* hence pMOS about twice the nMOS width. Junctions: ad = as = 0.29 w, pd = ps = 2 w + 0.58.

* minimum inverter for static inputs
.subckt pcount_inv vdd vss a y wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pcount_inv

* L 0.3 inverter for delay
.subckt pcount_inv_slow vdd vss a y
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends pcount_inv_slow

.subckt pcount_nand2 vdd vss a b y wn=0.64 wp=0.84
xna y a i vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb i b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pcount_nand2

.subckt pcount_nand3 vdd vss a b c y wn=0.84 wp=0.84
xna y a i vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb i b j vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc j c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pcount_nand3

* NAND2 with both stack orders in parallel, so a and b see the same delay
.subckt pcount_nand2s vdd vss a b y wn=0.64 wp=0.84
xna y a i vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={0.145*wn} as={0.145*wn} pd={wn+0.58} ps={wn+0.58}
xnb i b vss vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={0.145*wn} as={0.145*wn} pd={wn+0.58} ps={wn+0.58}
xnc y b k vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={0.145*wn} as={0.145*wn} pd={wn+0.58} ps={wn+0.58}
xnd k a vss vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={0.145*wn} as={0.145*wn} pd={wn+0.58} ps={wn+0.58}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pcount_nand2s

.subckt pcount_nor2 vdd vss a b y wn=0.42 wp=1.68
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a i vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb i b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pcount_nor2

* y = not (a1 a2 + b)
.subckt pcount_aoi21 vdd vss a1 a2 b y wn=0.64 wp=1.68
xna1 y a1 i vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xna2 i a2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa1 j a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpa2 j a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b j vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pcount_aoi21

* y = not (a1 a2 + b1 b2)
.subckt pcount_aoi22 vdd vss a1 a2 b1 b2 y wn=0.64 wp=1.68
xna1 y a1 i vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xna2 i a2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb1 y b1 k vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb2 k b2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa1 j a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpa2 j a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb1 y b1 j vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb2 y b2 j vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pcount_aoi22

* TSPC flip-flop, rising edge, with static set and clear for a stopped clock
* The output stack holds xb (the latched d) above the clock, so qb never dips when d is low
* at the edge; the plain nine-transistor cell glitches there. set and clrb are only used
* while the clock is held low, so they never fight the output stack.
.subckt pcount_flop vdd vss ck d q qb set clrb wl=0.64 wo=0.84 wq=0.64
* input latch, transparent while ck is low
xp1 a d vdd vdd sky130_fd_pr__pfet_01v8 w={2*wl} l=0.15 ad={0.58*wl} as={0.58*wl} pd={4*wl+0.58} ps={4*wl+0.58}
xp2 x ck a vdd sky130_fd_pr__pfet_01v8 w={2*wl} l=0.15 ad={0.58*wl} as={0.58*wl} pd={4*wl+0.58} ps={4*wl+0.58}
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w={wl} l=0.15 ad={0.29*wl} as={0.29*wl} pd={2*wl+0.58} ps={2*wl+0.58}
xp3 xb x vdd vdd sky130_fd_pr__pfet_01v8 w={2*wl} l=0.15 ad={0.58*wl} as={0.58*wl} pd={4*wl+0.58} ps={4*wl+0.58}
xn3 xb x vss vss sky130_fd_pr__nfet_01v8 w={wl} l=0.15 ad={0.29*wl} as={0.29*wl} pd={2*wl+0.58} ps={2*wl+0.58}
* precharged stage, y = d after the edge
xp4 y ck vdd vdd sky130_fd_pr__pfet_01v8 w={wl} l=0.15 ad={0.29*wl} as={0.29*wl} pd={2*wl+0.58} ps={2*wl+0.58}
xn4 y x b vss sky130_fd_pr__nfet_01v8 w={wl} l=0.15 ad={0.29*wl} as={0.29*wl} pd={2*wl+0.58} ps={2*wl+0.58}
xn5 b ck vss vss sky130_fd_pr__nfet_01v8 w={wl} l=0.15 ad={0.29*wl} as={0.29*wl} pd={2*wl+0.58} ps={2*wl+0.58}
* output stage
* three-high stack at wo, so qb falls one stage after the edge
xp6 qb y vdd vdd sky130_fd_pr__pfet_01v8 w={1.5*wo} l=0.15 ad={0.435*wo} as={0.435*wo} pd={3*wo+0.58} ps={3*wo+0.58}
xn6 qb xb e vss sky130_fd_pr__nfet_01v8 w={wo} l=0.15 ad={0.29*wo} as={0.29*wo} pd={2*wo+0.58} ps={2*wo+0.58}
xn7 e ck f vss sky130_fd_pr__nfet_01v8 w={wo} l=0.15 ad={0.29*wo} as={0.29*wo} pd={2*wo+0.58} ps={2*wo+0.58}
xn8 f y vss vss sky130_fd_pr__nfet_01v8 w={wo} l=0.15 ad={0.29*wo} as={0.29*wo} pd={2*wo+0.58} ps={2*wo+0.58}
* static set and clear
* minimum size: they only act while the clock is held low, against a floating qb
xn9 qb set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp9 qb clrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* true output
xn10 q qb vss vss sky130_fd_pr__nfet_01v8 w={wq} l=0.15 ad={0.29*wq} as={0.29*wq} pd={2*wq+0.58} ps={2*wq+0.58}
xp10 q qb vdd vdd sky130_fd_pr__pfet_01v8 w={2*wq} l=0.15 ad={0.58*wq} as={0.58*wq} pd={4*wq+0.58} ps={4*wq+0.58}
* wiring inside a 3.5 by 7 um cell
cw_x x vss 0.3f
cw_xb xb vss 0.3f
cw_y y vss 0.3f
cw_qb qb vss 0.3f
.ends pcount_flop

.subckt pcount vdd vss clk p0 p1 p2 s0 s1 pre_p0 pre_p1 pre_p2 pre_s0 pre_s1 ref rst d1 d1b mc out
+ cntclk hold hold2 odd

* input buffers
* minimum size: codes and presets settle nanoseconds before they are used
xirst vdd vss rst rstb pcount_inv
xip0 vdd vss p0 pb0 pcount_inv
xip1 vdd vss p1 pb1 pcount_inv
xip2 vdd vss p2 pb2 pcount_inv
xis0 vdd vss s0 sb0 pcount_inv
xis1 vdd vss s1 sb1 pcount_inv
xipre0 vdd vss pre_p0 preb0 pcount_inv
xipre1 vdd vss pre_p1 preb1 pcount_inv
xipre2 vdd vss pre_p2 preb2 pcount_inv
xipres0 vdd vss pre_s0 presb0 pcount_inv
xipres1 vdd vss pre_s1 presb1 pcount_inv

* D1 clocks, never gated: D1 runs through the hold, so the release and cntclk use them
* two flip-flops and a delay chain each, 9 fF
xbd1a vdd vss d1 cka_n pcount_inv wn=0.84 wp=0.84
xbd1 vdd vss cka_n cka pcount_inv wn=1.26 wp=2.52
cw_cka cka vss 3f
xbd1ba vdd vss d1b ckb_n pcount_inv wn=0.84 wp=0.84
xbd1b vdd vss ckb_n ckb pcount_inv wn=1.26 wp=2.52
cw_ckb ckb vss 3f

* release
* The dividers behind D1 are held while rst is high. Once rst is low, the first D1 edge of either
* parity that finds ref high is the catch: a samples on the d1 edges, b on the d1b edges. a is
* resampled on the next d1 edge, which frees the mux, the phase converters and the counter, and
* the d1b edge after that frees D2, which starts on the D1 edge after it, four VCO cycles after a
* d1 catch. When b caught ref a cycle before a did, the mux starts on ph0, else on ph1, so the
* first counted edge comes five VCO cycles after the catch either way. These flip-flops run on D1,
* so the catch and the retimed fb carry the same D1 and converter delays, and the restart does
* not move with them.
* ref through two inverters, to one gate each in a and b
xiref vdd vss ref refb pcount_inv
xiref2 vdd vss refb refd pcount_inv
* a and b see ref through equal gates
xgoa vdd vss refd rela relan pcount_nor2
xda vdd vss rst relan rela_d pcount_nor2
xgob vdd vss refd vss relbn pcount_nor2
xdb vdd vss rst relbn relb_d pcount_nor2
* a and b sample on clocks delayed by the four stages below, which stand in for the retiming flip-flop
* and gates that fb passes: as those slow down at a corner, so does the sampling, and the first fb
* edge keeps its place against the reference edge. Without them the restart error's mean moved from
* 79 ps at fast to 302 ps at slow; the delay also centres it at tt (benches/relock/restart.py).
xsa1 vdd vss cka dla1 pcount_inv_slow
xsa2 vdd vss dla1 dla2 pcount_inv
xsa3 vdd vss dla2 dla3 pcount_inv
xsa4 vdd vss dla3 cka_s pcount_inv wn=0.84 wp=1.68
cw_cka_s cka_s vss 2f
xsb1 vdd vss ckb dlb1 pcount_inv_slow
xsb2 vdd vss dlb1 dlb2 pcount_inv
xsb3 vdd vss dlb2 dlb3 pcount_inv
xsb4 vdd vss dlb3 ckb_s pcount_inv wn=0.84 wp=1.68
cw_ckb_s ckb_s vss 2f
* a holds once it has caught, until rst
xrela vdd vss cka_s rela_d rela relab vss vdd pcount_flop
xrelb vdd vss ckb_s relb_d relb relbb vss vdd pcount_flop
xrel2 vdd vss cka rela rel2 rel2b vss vdd pcount_flop
* first follows b until a catches, then holds
xdfirst vdd vss rela firstb relab relbb first_d pcount_aoi22
xfirst vdd vss cka_s first_d first firstb vss vdd pcount_flop
* one flip-flop's clock gates on ckb_s, for first's on cka_s
xckbn vss ckb_s vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=0.15 ad=0.429 as=0.429 pd=3.54 ps=3.54
xckbp vdd ckb_s vdd vdd sky130_fd_pr__pfet_01v8 w=1.92 l=0.15 ad=0.557 as=0.557 pd=4.42 ps=4.42
* the mux starts on ph1 unless b caught first
xodd vdd vss first odd pcount_inv wn=0.64 wp=1.26
cw_odd odd vss 2f

* mux, phase converters and counter, held while rst is high or until a is resampled
xhold vdd vss rstb rel2 holdn pcount_nand2
xhbuf vdd vss holdn holdb pcount_inv wn=0.84 wp=1.68
* four converters and the mux, about 20 fF, besides the counter's own gates
xhout vdd vss holdb hold pcount_inv wn=1.26 wp=2.52
cw_hold hold vss 3f

* D2's reset, freed by the d1b edge itself
* D2 must leave reset while D1 I is low, so that it starts on the next D1 I rise. That rise comes a
* VCO cycle after the d1b edge less the converter's delay (150 to 400 ps over the corners), so hold2
* falls one stage after d1b, with no buffer or flip-flop between: 180 ps before that rise at fast
* and 90 ps after it at slow, where D2 still turns before D1 I falls (divider-release-window.md).
xgo2 vdd vss rst rel2b go2 pcount_nor2
xh2p hold2 go2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xh2n1 hold2 d1b h2s vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xh2n2 h2s go2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* keeper for the released state, while d1b is low
xh2k vdd vss hold2 hold2b pcount_inv
xh2kn hold2 hold2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
cw_hold2 hold2 vss 3f
* d1 carries the same gate as d1b, so the two retimed paths stay equal
xd1dum vss d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* cntclk = d1 / 4 = f_vco / 8, running whenever D1 runs
* on ckb, so each D1 clock carries two flip-flops and a delay chain and the two retimed paths stay equal
xcnt1 vdd vss ckb cnt1b cnt1 cnt1b vss vdd pcount_flop
xcnt2 vdd vss cnt1 cntb cntclk cntb vss vdd pcount_flop wq=0.84
cw_cntclk cntclk vss 2f

* counter clock, held low while held
* ten flip-flops, about 55 fF: 3/6 um, fan-out of about 4 from the 1.5 um gate
xgclk vdd vss clk holdb ckn pcount_nand2 wn=1.5 wp=1.5
xbclk vdd vss ckn ck pcount_inv wn=3 wp=6
cw_ck ck vss 6f

* first count after release, 4(pre_p + 1) - pre_s VCO cycles, set as a load would leave it
xset0 vdd vss holdb preb0 set0 pcount_nor2
xset1 vdd vss holdb preb1 set1 pcount_nor2
xset2 vdd vss holdb preb2 set2 pcount_nor2
xclr0 vdd vss hold preb0 clrb0 pcount_nand2
xclr1 vdd vss hold preb1 clrb1 pcount_nand2
xclr2 vdd vss hold preb2 clrb2 pcount_nand2
xsets0 vdd vss holdb presb0 sets0 pcount_nor2
xsets1 vdd vss holdb presb1 sets1 pcount_nor2
xclrs0 vdd vss hold presb0 clrbs0 pcount_nand2
xclrs1 vdd vss hold presb1 clrbs1 pcount_nand2
* the parity tracker starts on the mux's first phase
xioddb vdd vss odd oddb pcount_inv
xsetpt vdd vss holdb oddb setpt pcount_nor2
xclrpt vdd vss hold oddb clrbpt pcount_nand2

* count: c <- p at c = 0, else c - 1
xc0 vdd vss ck nc0 c0 cb0 set0 clrb0 pcount_flop
xc1 vdd vss ck nc1 c1 cb1 set1 clrb1 pcount_flop
xc2 vdd vss ck nc2 c2 cb2 set2 clrb2 pcount_flop
xload vdd vss cb0 cb1 cb2 loadb pcount_nand3
* load fans out to nine gates
xloadi vdd vss loadb load pcount_inv wn=0.84 wp=1.68
cw_load load vss 2f
xnc0 vdd vss pb0 load c0 nc0 pcount_aoi21
xx1 vdd vss c1 c0 cb1 cb0 x1 pcount_aoi22
xnc1 vdd vss pb1 load x1 nc1 pcount_aoi21
xor10 vdd vss cb1 cb0 or10 pcount_nand2
xor10b vdd vss or10 nor10 pcount_inv
xx2 vdd vss c2 or10 cb2 nor10 x2 pcount_aoi22
xnc2 vdd vss pb2 load x2 nc2 pcount_aoi21

* S latched at load
xsq0 vdd vss ck nsq0 sq0 sqb0 sets0 clrbs0 pcount_flop
xsq1 vdd vss ck nsq1 sq1 sqb1 sets1 clrbs1 pcount_flop
xnsq0 vdd vss load sb0 loadb sqb0 nsq0 pcount_aoi22
xnsq1 vdd vss load sb1 loadb sqb1 nsq1 pcount_aoi22

* mc = c < S, two cycles ahead
* The mux samples mc at the fall of the selected phase, about 2 T after the rising edge; mc from
* the rising edge arrived there too late at slow. So mc of the cycle after next is decoded from the
* count and S: c - 2 < S with c >= 2, so c = 2 for S >= 1, c = 3 for S >= 2, c = 4 for S = 3; no
* load lies between, as c >= 2. For the same reason the first count needs P of at least 6.
xmu vdd vss cb0 sq0 sq1 mu pcount_aoi21
xmua vdd vss mu mua pcount_inv
xmt1 vdd vss cb2 c1 mua mt1b pcount_nand3
xmt2 vdd vss c2 cb1 cb0 mt2b pcount_nand3
xmsq vdd vss sq0 sq1 msqb pcount_nand2
xmt2n vdd vss mt2b msqb mt2 pcount_nor2
xmt2i vdd vss mt2 mt2bb pcount_inv
xm2 vdd vss mt1b mt2bb mc2 pcount_nand2
* one cycle ahead, then the running cycle's mc for the parity below
xmcn vdd vss ck mc2 mcn mcnb vss holdb pcount_flop
xmcr vdd vss ck mcn mcr mcrb vss holdb pcount_flop
* the mux's mc changes at the fall of clk, half a cycle before the mux samples it
* falling-edge clock, held low while held; 3.4 um series pMOS into one flip-flop, 6 fF
xgclkf vdd vss clk hold ckf pcount_nor2 wn=0.84 wp=3.4
cw_ckf ckf vss 1f
* 1.26 um output inverter: four mux gates and the wire between the blocks
xmc vdd vss ckf mcn mc mcb vss holdb pcount_flop wl=0.84 wo=1.26 wq=1.26
cw_mc mc vss 3f

* phase parity of each edge
* Tracked here: every cycle with mc high steps the mux to a phase of the other parity. A par
* output of the mux settled too late for a load edge 3T after a switch at slow.
xpt vdd vss ck npt pt ptb setpt clrbpt pcount_flop
xnpt vdd vss pt mcr ptb mcrb npt pcount_aoi22
xnptb vdd vss npt nptb pcount_inv

* parity of the load edge, held for the count
xpq vdd vss ck dpq pq pqb vss holdb pcount_flop
xdpq vdd vss load nptb loadb pqb dpq pcount_aoi22

* fb_raw, high for the first (4T) cycle of each count
* larger flip-flop: its clock-to-Q comes out of the retiming setup margin
xfb vdd vss ck load fbr fbrb vss holdb pcount_flop wl=0.84 wo=1.26
cw_fbr fbr vss 2f

* retiming on D1
* Each flip-flop samples fb_raw on its own D1 edge; the one of the load edge's parity is
* used, and the other, which may sample fb_raw as it moves, is ignored.
xra vdd vss cka fbr ra rab vss vdd pcount_flop wl=0.84 wo=1.26
xrb vdd vss ckb fbr rb rbb vss vdd pcount_flop wl=0.84 wo=1.26
xselb vdd vss rb pq outbb pcount_nand2 wn=0.84 wp=0.84
xsela vdd vss ra pqb outa pcount_nand2 wn=0.84 wp=0.84
* symmetric gate: both retimed paths within 1 ps; 1.68/2.52 um for dfrtp_1 CLK, 10 fF and wire
xout vdd vss outa outbb out pcount_nand2s wn=1.68 wp=2.52
cw_out out vss 3f

.ends pcount
