* CML divide-by-two: I latch transparent on clock high, Q latch on clock low
.subckt cml_div2 vdd vss inp inn ip in qp qn rst en ib
+ tail_fingers=45 load_length=2.2 clock_finger=6 sense_finger=4 hold_finger=6 reset_finger=6
+ coupling_side=10 series_length=21 bias_length=2.7 upper_length=4.0 lower_length=8.2

* clock level shift
* The clock pair needs its gates near 1.1 V, below the tank's 0.9 V plus a threshold of tail headroom
* and well below D1's 1.55 V outputs. Each gate takes the clock through a MIM capacitor in parallel
* with a poly divider to vb, so a clock held static (D1 in rst) still reads as low at D2.
xcp inp gp sky130_fd_pr__cap_mim_m3_1 w={coupling_side} l={coupling_side}
xcn inn gn sky130_fd_pr__cap_mim_m3_1 w={coupling_side} l={coupling_side}
xrsp inp gp vss sky130_fd_pr__res_xhigh_po w=0.35 l={series_length}
xrsn inn gn vss sky130_fd_pr__res_xhigh_po w=0.35 l={series_length}
xrbp gp vb vss sky130_fd_pr__res_xhigh_po w=0.35 l={bias_length}
xrbn gn vb vss sky130_fd_pr__res_xhigh_po w=0.35 l={bias_length}
xrup vdd vb vss sky130_fd_pr__res_xhigh_po w=0.35 l={upper_length}
xrdn vb vbf vss sky130_fd_pr__res_xhigh_po w=0.35 l={lower_length}
xmsw vbf en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 0.2 kOhm under tens of kOhm

* enable
xmenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmoff ib enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks the reference while off

* tail mirror
xmdio ib ib vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 13 uA/um, gm/ID 9.5: saturated above 0.21 V
xmta ta ib vss vss sky130_fd_pr__nfet_01v8 w={1.5*tail_fingers} l=0.5 nf={tail_fingers}
+ ad={0.435*floor((tail_fingers+1)/2)} as={0.435*floor((tail_fingers+2)/2)}
+ pd={3.58*floor((tail_fingers+1)/2)} ps={3.58*floor((tail_fingers+2)/2)}
xmtb tb ib vss vss sky130_fd_pr__nfet_01v8 w={1.5*tail_fingers} l=0.5 nf={tail_fingers}
+ ad={0.435*floor((tail_fingers+1)/2)} as={0.435*floor((tail_fingers+2)/2)}
+ pd={3.58*floor((tail_fingers+1)/2)} ps={3.58*floor((tail_fingers+2)/2)}

* I latch clock pair and reset
* 37 uA/um at the crossing: Vgs 0.87 V leaves the tail 0.25 V from a 1.12 V gate bias
xmca sa gp ta vss sky130_fd_pr__nfet_01v8 w={2*clock_finger} l=0.15 nf=2
+ ad={0.29*clock_finger} as={0.58*clock_finger} pd={2*clock_finger+0.58} ps={4*clock_finger+1.16}
xmcb ha gn ta vss sky130_fd_pr__nfet_01v8 w={2*clock_finger} l=0.15 nf=2
+ ad={0.29*clock_finger} as={0.58*clock_finger} pd={2*clock_finger+0.58} ps={4*clock_finger+1.16}
* The reset device matches the clock device: at vdd it keeps most of the tail even at a clock crest,
* where the sense side would otherwise pull I toward high.
xmra ip rst ta vss sky130_fd_pr__nfet_01v8 w={2*reset_finger} l=0.15 nf=2
+ ad={0.29*reset_finger} as={0.58*reset_finger} pd={2*reset_finger+0.58} ps={4*reset_finger+1.16}

* I latch sense pair, input Q inverted
* 110 uA/um fully steered: source at 0.75 V, above the clock pair's drain limit
xm1 in qn sa vss sky130_fd_pr__nfet_01v8 w={2*sense_finger} l=0.15 nf=2
+ ad={0.29*sense_finger} as={0.58*sense_finger} pd={2*sense_finger+0.58} ps={4*sense_finger+1.16}
xm2 ip qp sa vss sky130_fd_pr__nfet_01v8 w={2*sense_finger} l=0.15 nf=2
+ ad={0.29*sense_finger} as={0.58*sense_finger} pd={2*sense_finger+0.58} ps={4*sense_finger+1.16}

* I latch hold pair
* gm/ID 8.4 at balance (37 uA/um) gives gm R of 2.1
xm3 in ip ha vss sky130_fd_pr__nfet_01v8 w={2*hold_finger} l=0.15 nf=2
+ ad={0.29*hold_finger} as={0.58*hold_finger} pd={2*hold_finger+0.58} ps={4*hold_finger+1.16}
xm4 ip in ha vss sky130_fd_pr__nfet_01v8 w={2*hold_finger} l=0.15 nf=2
+ ad={0.29*hold_finger} as={0.58*hold_finger} pd={2*hold_finger+0.58} ps={4*hold_finger+1.16}

* Q latch clock pair and reset
xmcc sb gn tb vss sky130_fd_pr__nfet_01v8 w={2*clock_finger} l=0.15 nf=2
+ ad={0.29*clock_finger} as={0.58*clock_finger} pd={2*clock_finger+0.58} ps={4*clock_finger+1.16}
xmcd hb gp tb vss sky130_fd_pr__nfet_01v8 w={2*clock_finger} l=0.15 nf=2
+ ad={0.29*clock_finger} as={0.58*clock_finger} pd={2*clock_finger+0.58} ps={4*clock_finger+1.16}
xmrb qp rst tb vss sky130_fd_pr__nfet_01v8 w={2*reset_finger} l=0.15 nf=2
+ ad={0.29*reset_finger} as={0.58*reset_finger} pd={2*reset_finger+0.58} ps={4*reset_finger+1.16}

* Q latch sense pair, input I
xm5 qn ip sb vss sky130_fd_pr__nfet_01v8 w={2*sense_finger} l=0.15 nf=2
+ ad={0.29*sense_finger} as={0.58*sense_finger} pd={2*sense_finger+0.58} ps={4*sense_finger+1.16}
xm6 qp in sb vss sky130_fd_pr__nfet_01v8 w={2*sense_finger} l=0.15 nf=2
+ ad={0.29*sense_finger} as={0.58*sense_finger} pd={2*sense_finger+0.58} ps={4*sense_finger+1.16}

* Q latch hold pair
xm7 qn qp hb vss sky130_fd_pr__nfet_01v8 w={2*hold_finger} l=0.15 nf=2
+ ad={0.29*hold_finger} as={0.58*hold_finger} pd={2*hold_finger+0.58} ps={4*hold_finger+1.16}
xm8 qp qn hb vss sky130_fd_pr__nfet_01v8 w={2*hold_finger} l=0.15 nf=2
+ ad={0.29*hold_finger} as={0.58*hold_finger} pd={2*hold_finger+0.58} ps={4*hold_finger+1.16}

* loads, tail times R = 0.5 V
xrlip vdd ip vss sky130_fd_pr__res_high_po w=2 l={load_length}
xrlin vdd in vss sky130_fd_pr__res_high_po w=2 l={load_length}
xrlqp vdd qp vss sky130_fd_pr__res_high_po w=2 l={load_length}
xrlqn vdd qn vss sky130_fd_pr__res_high_po w=2 l={load_length}

* wiring
cw_gp gp vss 3f
cw_gn gn vss 3f
cw_ip ip vss 4f
cw_in in vss 4f
cw_qp qp vss 4f
cw_qn qn vss 4f
cw_ta ta vss 5f
cw_tb tb vss 5f
cw_ib ib vss 10f
.ends cml_div2
