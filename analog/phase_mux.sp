* Phase mux: 4:1 of the D2 phases, one-hot TSPC select stepping to the leading phase

* Every device has L = 0.15 um: a new select must reach the mux within the both-low window of a
* 3T cycle, about T (380 ps) with the phases high 2 T.
* gmid_tt at L 0.15: nfet_01v8 106 uA/um, fT 71 GHz at VGS 1.1 V; pfet_01v8 43 uA/um at 1.2 V,
* hence pMOS about twice the nMOS width where an edge is timed.
* Junctions: ad = as = 0.29 w, pd = ps = 2 w + 0.58.

* minimum inverter for static inputs
.subckt phase_mux_inv vdd vss a y wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_mux_inv

* one phase gate of the mux
.subckt phase_mux_nand2 vdd vss a b y wn=1.68 wp=1.26
xna y a i vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb i b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_mux_nand2

* output gate: a is next to y
.subckt phase_mux_nand4 vdd vss a b c d y wn=4 wp=3.5
xna y a i vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb i b j vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc j c k vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnd k d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpd y d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_mux_nand4

* a is the late input, on the device next to y
.subckt phase_mux_nor2 vdd vss a b y wn=0.42 wp=1.68
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a i vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb i b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_mux_nor2

* TSPC select flip-flop, rising edge, d = a1 a2 + b1 b2, with static set and clear for a stopped clock
* The select logic is the input stage itself, so the clear of the old select (b1 falling) reaches x
* in one stage; b1 is the late input and sits next to x in both networks.
* A new selection (d = 1) needs one stage after the edge: the output stack discharges qb
* through xb, ck and the precharged y. xb sits next to qb so that qb never dips when d is
* low; such a dip would open an unselected phase that is high.
.subckt phase_mux_flop vdd vss ck a1 a2 b1 b2 q qb set clrb wi=0.84 wu=2.5 wl=0.84 wo=1.5 wq=0.84
* input stage, x = not d while ck is low
* 2.5 um three-high pMOS on the clear path (a2, b1, ck) into xb and xn4, about 6 fF: x rises 136 ps
* after b1 falls at slow, in the chain 135 ps before the clear's clock edge
* 0.84 um for a1 (mc) and b2 (the flop's own q), settled long before, and for the nMOS: x falls
* for a new selection, whose inputs are settled half a cycle ahead
xpa1 j a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wi} l=0.15 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xpa2 j a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wu} l=0.15 ad={0.29*wu} as={0.29*wu} pd={2*wu+0.58} ps={2*wu+0.58}
xpb1 h b1 j vdd sky130_fd_pr__pfet_01v8 w={wu} l=0.15 ad={0.29*wu} as={0.29*wu} pd={2*wu+0.58} ps={2*wu+0.58}
xpb2 h b2 j vdd sky130_fd_pr__pfet_01v8 w={wi} l=0.15 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
* ck next to x: while ck is high no inner node of the stack shares charge with a low x
xpck x ck h vdd sky130_fd_pr__pfet_01v8 w={wu} l=0.15 ad={0.29*wu} as={0.29*wu} pd={2*wu+0.58} ps={2*wu+0.58}
xna1 x a1 i vss sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xna2 i a2 vss vss sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xnb1 x b1 k vss sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xnb2 k b2 vss vss sky130_fd_pr__nfet_01v8 w={wi} l=0.15 ad={0.29*wi} as={0.29*wi} pd={2*wi+0.58} ps={2*wi+0.58}
xp3 xb x vdd vdd sky130_fd_pr__pfet_01v8 w={2*wl} l=0.15 ad={0.58*wl} as={0.58*wl} pd={4*wl+0.58} ps={4*wl+0.58}
xn3 xb x vss vss sky130_fd_pr__nfet_01v8 w={wl} l=0.15 ad={0.29*wl} as={0.29*wl} pd={2*wl+0.58} ps={2*wl+0.58}
* precharged stage, y = d after the edge
xp4 y ck vdd vdd sky130_fd_pr__pfet_01v8 w={wl} l=0.15 ad={0.29*wl} as={0.29*wl} pd={2*wl+0.58} ps={2*wl+0.58}
xn4 y x b vss sky130_fd_pr__nfet_01v8 w={wl} l=0.15 ad={0.29*wl} as={0.29*wl} pd={2*wl+0.58} ps={2*wl+0.58}
xn5 b ck vss vss sky130_fd_pr__nfet_01v8 w={wl} l=0.15 ad={0.29*wl} as={0.29*wl} pd={2*wl+0.58} ps={2*wl+0.58}
* output stage
* 1.5 um three-high stack: qb falls one stage after the edge into about 8 fF
xp6 qb y vdd vdd sky130_fd_pr__pfet_01v8 w={wo} l=0.15 ad={0.29*wo} as={0.29*wo} pd={2*wo+0.58} ps={2*wo+0.58}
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
* wiring inside a 4 by 8 um cell
cw_x x vss 0.4f
cw_xb xb vss 0.3f
cw_y y vss 0.3f
cw_qb qb vss 0.3f
.ends phase_mux_flop

.subckt phase_mux vdd vss ph0 ph1 ph2 ph3 mc rst odd out

* reset, and the phase the mux starts from
* odd high selects ph1 while held, low selects ph0
xirst vdd vss rst rstb phase_mux_inv
xirsti vdd vss rstb rsti phase_mux_inv
xiodd vdd vss odd oddb phase_mux_inv
xset0 vdd vss rstb odd set0 phase_mux_nor2 wn=0.42 wp=0.84
xclr0 vdd vss rst odd clrb0 phase_mux_nand2 wn=0.42 wp=0.42
xset1 vdd vss rstb oddb set1 phase_mux_nor2 wn=0.42 wp=0.84
xclr1 vdd vss rst oddb clrb1 phase_mux_nand2 wn=0.42 wp=0.42

* mux: out = ph0 sel0 + ph1 sel1 + ph2 sel2 + ph3 sel3
* A NAND2 a phase and a NAND4, so every phase has the same gates and no inner node of a shared
* gate is charged with the output. With an AOI22 pair the even phases' falling edge came 330 ps
* after the phase at tt (odd 215 ps) and the counter lost the short low time of a 3T cycle.
* 1.68 um nMOS: the falling gate output (rising out) drives the 7.5 um NAND4 input
xn0 vdd vss ph0 sel0 n0 phase_mux_nand2
xn1 vdd vss ph1 sel1 n1 phase_mux_nand2
xn2 vdd vss ph2 sel2 n2 phase_mux_nand2
xn3 vdd vss ph3 sel3 n3 phase_mux_nand2
cw_n0 n0 vss 1f
cw_n1 n1 vss 1f
cw_n2 n2 vss 1f
cw_n3 n3 vss 1f
* 4 um stack against 3.5 um pMOS: rise and fall within 20 ps into the counter's clock gate and 13 fF
xout vdd vss n0 n1 n2 n3 out phase_mux_nand4
cw_out out vss 3f

* select clocks, held low in reset
* sel(k-1) is clocked by the fall of ph(k); 2.5 um series pMOS into one flip-flop, 9 fF
xck0 vdd vss ph1 rsti ck0 phase_mux_nor2 wn=0.42 wp=2.5
xck1 vdd vss ph2 rsti ck1 phase_mux_nor2 wn=0.42 wp=2.5
xck2 vdd vss ph3 rsti ck2 phase_mux_nor2 wn=0.42 wp=2.5
xck3 vdd vss ph0 rsti ck3 phase_mux_nor2 wn=0.42 wp=2.5
cw_ck0 ck0 vss 1f
cw_ck1 ck1 vss 1f
cw_ck2 ck2 vss 1f
cw_ck3 ck3 vss 1f

* one-hot select
* sel(k-1) is set at the fall of ph(k) when ph(k) is selected and mc is high. sel(k) clears at
* the fall of ph(k+1), T later, once sel(k-1) is set. The clear does not look at mc, so mc need
* only hold around the selected phase's fall and the counter can change it half a cycle early.
* d(k) = mc sel(k+1) + sel(k) selb(k-1), in each flop's input stage. The clear path runs from
* the fall of ph(k) to the fall of ph(k+1), which the converters bring as close as 0.93 T.
xs0 vdd vss ck0 mc sel1 selb3 sel0 sel0 selb0 set0 clrb0 phase_mux_flop
xs1 vdd vss ck1 mc sel2 selb0 sel1 sel1 selb1 set1 clrb1 phase_mux_flop
xs2 vdd vss ck2 mc sel3 selb1 sel2 sel2 selb2 vss rstb phase_mux_flop
xs3 vdd vss ck3 mc sel0 selb2 sel3 sel3 selb3 vss rstb phase_mux_flop
* each select runs to its phase gate and two other flip-flops across the block
cw_sel0 sel0 vss 2f
cw_sel1 sel1 vss 2f
cw_sel2 sel2 vss 2f
cw_sel3 sel3 vss 2f
cw_selb0 selb0 vss 1.5f
cw_selb1 selb1 vss 1.5f
cw_selb2 selb2 vss 1.5f
cw_selb3 selb3 vss 1.5f

.ends phase_mux
