* CML to CMOS converter: source followers into cross-coupled inverters
.subckt cml2cmos vdd vss inp inn out en ib

* enable
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff ib enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Off, sp is pulled low and sn high, so the latch below rests with out low; each follower has its
* own header so no path runs from the pull-up through both followers to the pull-down.
xmhp vfp enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmhn vfn enb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmpkp sp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpkn sn en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* level shift
* Low-Vt followers at 3 uA/um sit close to one threshold below the CML levels, so sp and sn swing
* 0.6 to 1.15 V at tt, across the input inverters' threshold.
xmdio ib ib vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmfp vfp inp sp vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xmfn vfn inn sn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* one diode unit each, 20 uA at rest
xmsp sp gsp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xmsn sn gsn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
* Each sink's gate is kicked by the opposite input through 20 fF, so a follower's falling edge is
* pulled down hard instead of slewing on 20 uA; 50 kOhm to the mirror keeps the rest current.
xcsp inn gsp sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcsn inp gsn sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xrsp ib gsp vss sky130_fd_pr__res_xhigh_po w=0.35 l=6.8
xrsn ib gsn vss sky130_fd_pr__res_xhigh_po w=0.35 l=6.8

* input inverters
* low-Vt NMOS tracks the followers; P/N of 4 brings rise and fall delays within 10 ps at tt
xna xa sp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xpa xa sp vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=2 ad=0.46 as=0.93 pd=4.36 ps=8.72
xnb xb sn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
xpb xb sn vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 nf=2 ad=0.46 as=0.93 pd=4.36 ps=8.72

* cross-coupled pair
* ties xa and xb together so each edge follows the crossing of sp and sn; L 0.3 keeps it from holding
xnc1 xa xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc1 xa xb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnc2 xb xa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpc2 xb xa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output
* fan-out of about 4 into 15 fF
xno out xa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpo out xa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* dummy matches the load on xb
xnd outd xb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd outd xb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* wiring
cw_sp sp vss 1f
cw_sn sn vss 1f
cw_gsp gsp vss 1f
cw_gsn gsn vss 1f
cw_xa xa vss 1f
cw_xb xb vss 1f
cw_out out vss 2f
.ends cml2cmos
