* Phase mux: 4:1 of the D2 phases, one-hot TSPC select stepping to the leading phase

* Every device has L = 0.15 um: a new select must reach the mux within 0.7 T (266 ps) of the
* current phase's fall at slow. gmid_tt at L 0.15: nfet_01v8 106 uA/um, fT 71 GHz at VGS 1.1 V;
* pfet_01v8 43 uA/um at 1.2 V, hence pMOS about twice the nMOS width where an edge is timed.
* Junctions: ad = as = 0.29 w, pd = ps = 2 w + 0.58.

* minimum inverter for static inputs
.subckt phase_mux_inv vdd vss a y wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_mux_inv

* NAND2 with both stack orders in parallel, so a and b see the same delay
.subckt phase_mux_nand2s vdd vss a b y wn=0.84 wp=0.84
xna y a i vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={0.145*wn} as={0.145*wn} pd={wn+0.58} ps={wn+0.58}
xnb i b vss vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={0.145*wn} as={0.145*wn} pd={wn+0.58} ps={wn+0.58}
xnc y b k vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={0.145*wn} as={0.145*wn} pd={wn+0.58} ps={wn+0.58}
xnd k a vss vss sky130_fd_pr__nfet_01v8 w={wn/2} l=0.15 ad={0.145*wn} as={0.145*wn} pd={wn+0.58} ps={wn+0.58}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_mux_nand2s

* a is the late input, on the device next to y
.subckt phase_mux_nor2 vdd vss a b y wn=0.42 wp=1.68
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a i vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb i b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_mux_nor2

* y = not (a1 a2 + b1 b2); a1 and b1 are the late inputs, next to y
.subckt phase_mux_aoi22 vdd vss a1 a2 b1 b2 y wn=0.42 wp=0.84
xna1 y a1 i vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xna2 i a2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb1 y b1 k vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb2 k b2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa1 j a1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpa2 j a2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb1 y b1 j vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb2 y b2 j vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phase_mux_aoi22

* TSPC select flip-flop, rising edge, with static set and clear for a stopped clock
* A new selection (d = 1) needs one stage after the edge: the output stack discharges qb
* through xb, ck and the precharged y. xb sits next to qb so that qb never dips when d is
* low; such a dip would open an unselected phase that is high.
.subckt phase_mux_flop vdd vss ck d q qb set clrb wl=0.84 wo=1.5 wq=0.84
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
.ends phase_mux_flop

.subckt phase_mux vdd vss ph0 ph1 ph2 ph3 mc rst out par

* reset and mode inputs
xirst vdd vss rst rstb phase_mux_inv
xirsti vdd vss rstb rsti phase_mux_inv
ximc vdd vss mc mcb phase_mux_inv

* mux: out = ph0 sel0 + ph1 sel1 + ph2 sel2 + ph3 sel3
* 1.26 um nMOS for the timed (rising) output edge; narrow pMOS keeps the inner node small,
* whose charge slows the even phases' edge
xa01 vdd vss ph0 sel0 ph1 sel1 a01 phase_mux_aoi22 wn=1.26 wp=0.84
xa23 vdd vss ph2 sel2 ph3 sel3 a23 phase_mux_aoi22 wn=1.26 wp=0.84
cw_a01 a01 vss 1f
cw_a23 a23 vss 1f
* symmetric gate: the same delay from either pair; 2.52 um pMOS into the counter's clock gate
xout vdd vss a01 a23 out phase_mux_nand2s wn=1.68 wp=2.52
cw_out out vss 3f

* select clocks, held low in reset
* sel(k-1) is clocked by the fall of ph(k); 2.5 um series pMOS into one flip-flop, 9 fF
xck0 vdd vss ph1 rsti ck0 phase_mux_nor2 wn=0.42 wp=2.5
xck1 vdd vss ph2 rsti ck1 phase_mux_nor2 wn=0.42 wp=2.5
xck2 vdd vss ph3 rsti ck2 phase_mux_nor2 wn=0.42 wp=2.5
xck3 vdd vss ph0 rsti ck3 phase_mux_nor2 wn=0.42 wp=2.5

* one-hot select
* With mc high at the fall of ph(k), sel(k-1) is set. sel(k) clears T later, at the fall of
* ph(k+1): mc still holds there because the counter's next edge is no earlier.
xd0 vdd vss mc selb1 mcb selb0 d0 phase_mux_aoi22
xd1 vdd vss mc selb2 mcb selb1 d1 phase_mux_aoi22
xd2 vdd vss mc selb3 mcb selb2 d2 phase_mux_aoi22
xd3 vdd vss mc selb0 mcb selb3 d3 phase_mux_aoi22
xs0 vdd vss ck0 d0 sel0 selb0 rsti vdd phase_mux_flop
xs1 vdd vss ck1 d1 sel1 selb1 vss rstb phase_mux_flop
xs2 vdd vss ck2 d2 sel2 selb2 vss rstb phase_mux_flop
xs3 vdd vss ck3 d3 sel3 selb3 vss rstb phase_mux_flop

* parity of the selected phase
* while two selects overlap, the leading one counts
xpo vdd vss sel1 selb0 sel3 selb2 parb phase_mux_aoi22
xpar vdd vss parb par phase_mux_inv wn=0.64 wp=1.26
cw_par par vss 2f

.ends phase_mux
