* CML to CMOS converter for D1's running clock, AC-coupled: the rising edge of each half sets or resets the output
.subckt cml2cmos_ac vdd vss inp inn out rst en ib

* enable
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias input
* The stages below bias themselves; ib only gives the bias block's output a diode to run into.
xmdio ib ib vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmoff ib enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* AC-coupled gain stages
* Each input is coupled through 50 fF into an inverter held at its own threshold by a gated feedback pair,
* so the CML swing is centred on the switching point at every corner. The coupling needs a running input:
* D1 never stops while en is high, but D2 is held until the release, so the phases use cml2cmos.
* top plate (first terminal) on the coupled node, so the bottom plate's wire sits on the driven input
xccp gp inp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccn gn inn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* low-Vt nMOS: at 1.71 V and -40 C regular devices meet near their thresholds
xg1np yp gp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xg1pp yp gp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xg1nn yn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xg1pn yn gn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* L 2: longer pairs let the bias wander off the threshold at ss and -40 C
xrfnp yp en gp vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrfpp yp enb gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrfnn yn en gn vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrfpn yn enb gn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* off: gp low and gn high, so xa and xb rest apart and no stage or the cross-coupled pair draws current
xgoffp gp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgoffn gn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* second stage, fan-out about 3 into the input inverter and its wire
xg2np sp yp vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xg2pp sp yp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xg2nn sn yn vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xg2pn sn yn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* input inverters and their cross-coupled pair
xna xa sp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 nf=2 ad=0.23 as=0.46 pd=2.18 ps=4.36
xpa xa sp vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
xnb xb sn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.15 nf=2 ad=0.23 as=0.46 pd=2.18 ps=4.36
xpb xb sn vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
* sharpens xa and xb where sp and sn cross; L 0.3 keeps it from holding
xnc1 xa xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc1 xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnc2 xb xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc2 xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* set and reset
* Only the falling edges of xa and xb act, and the two sides are alike, so the output's high time is half
* the input period whatever the inverters' threshold.
* Each edge opens a stack on z for three stages, so z never sees a level of xa or xb.
* set: xa falls as sp rises, a1 rises, and the nMOS stack pulls z low until a4 falls
* a1 is a NOR with rst, so a running input can't set z against the reset pull-up; its series pMOS
* are twice an inverter's, to rise as fast
xa1n a1 xa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa1r a1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa1p a1s xa vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xa1q a1 rst a1s vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3
xa2n a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa2p a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa3n a3 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa3p a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xa4n a4 a3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xa4p a4 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xns1 z a1 hs vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xns2 hs a4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
* reset: xb falls as sn rises, and the pMOS stack pulls z high until b3 rises
* The pMOS stack needs no inverter in front of it. 4 um against the set stack's 3 um keeps d1 high 47 to 51%
* of its period at tt, slow, fast and at ss, 1.71 V and -40 C, with 5 fF on each inner node.
xb1n b1 xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb1p b1 xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb2n b2 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb2p b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xb3n b3 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xb3p b3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpr1 z xb hr vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xpr2 hr b3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* each input inverter carries the other half's gates too, as plain gate loads
xda vdd xa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdan vss xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdap vdd xa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdbn vss xb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xdbp vdd xb vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.3 ps=7.3

* keeper
* L 0.6 feedback: the stacks overpower it within a few ps
xkn zk z vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xkp zk z vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xfn z zk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42
xfp z zk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* held low in reset or off
* The output then waits for the first set edge, whatever level the inputs rest at.
xrbn rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrbp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrp z rstb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xep z en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* output
* fan-out of about 3 into 15 fF of clock gates and wire
xon out z vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xop out z vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* wiring
cw_gp gp vss 3f
cw_gn gn vss 3f
cw_yp yp vss 3f
cw_yn yn vss 3f
cw_sp sp vss 5f
cw_sn sn vss 5f
cw_xa xa vss 5f
cw_xb xb vss 5f
cw_z z vss 5f
cw_out out vss 2f
.ends cml2cmos_ac
