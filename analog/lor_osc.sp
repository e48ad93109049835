* Echlo loss-of-reference clock: five-stage current-starved ring on the bias
.subckt lor_osc vdd vss pd ib out

* power-down: the bias block stops ib; the PMOS gates go to vdd and out is held low
xpdb pd vss vss vdd vdd pdb sky130_fd_sc_hd__inv_1
xmpdp bp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bias: 20 uA in, 10 uA into the PMOS diode
xmd ib ib vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=1 ad=1.566 as=1.566 pd=11.38 ps=11.38  ; gm/ID 11, ib near 0.75 V
xmb bp ib vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xmbp bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; 2 uA/um, gm/ID 8

* ring stages: 40 uA starving sources in series with inverters of 44 uA (PMOS) and 100 uA (NMOS)
* The starve is light on purpose. The bias current rises 1.5 times from -40 to 125 C while the inverters
* slow down, so the two nearly cancel. With a deep starve the ring followed the bias and spread 2.4 times.
xps1 sp1 bp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  ; four times the diode
xpi1 n1 n5 sp1 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.6 ad=0.348 as=0.348 pd=2.98 ps=2.98  ; 4 Lmin: flicker, and the speed
xni1 n1 n5 sn1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78
xns1 sn1 ib vss vss sky130_fd_pr__nfet_01v8 w=10.8 l=1 nf=2 ad=1.566 as=3.132 pd=11.38 ps=22.76  ; twice the diode
xps2 sp2 bp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xpi2 n2 n1 sp2 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.6 ad=0.348 as=0.348 pd=2.98 ps=2.98
xni2 n2 n1 sn2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78
xns2 sn2 ib vss vss sky130_fd_pr__nfet_01v8 w=10.8 l=1 nf=2 ad=1.566 as=3.132 pd=11.38 ps=22.76
xps3 sp3 bp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xpi3 n3 n2 sp3 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.6 ad=0.348 as=0.348 pd=2.98 ps=2.98
xni3 n3 n2 sn3 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78
xns3 sn3 ib vss vss sky130_fd_pr__nfet_01v8 w=10.8 l=1 nf=2 ad=1.566 as=3.132 pd=11.38 ps=22.76
xps4 sp4 bp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xpi4 n4 n3 sp4 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.6 ad=0.348 as=0.348 pd=2.98 ps=2.98
xni4 n4 n3 sn4 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78
xns4 sn4 ib vss vss sky130_fd_pr__nfet_01v8 w=10.8 l=1 nf=2 ad=1.566 as=3.132 pd=11.38 ps=22.76
xps5 sp5 bp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xpi5 n5 n4 sp5 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.6 ad=0.348 as=0.348 pd=2.98 ps=2.98
xni5 n5 n4 sn5 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.6 ad=0.174 as=0.174 pd=1.78 ps=1.78
xns5 sn5 ib vss vss sky130_fd_pr__nfet_01v8 w=10.8 l=1 nf=2 ad=1.566 as=3.132 pd=11.38 ps=22.76

* output: NAND with pdb squares the ring's edges and holds out low in power-down
* n5 is held low in power-down as well, so out stays low after the release until the bias has woken and the
* ring runs; a floating n5 gave one early edge.
xmpd5 n5 pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsq n5 pdb vss vss vdd vdd outb sky130_fd_sc_hd__nand2_1
xdrv outb vss vss vdd vdd out sky130_fd_sc_hd__inv_2

* wiring
cw_n1 n1 vss 1f
cw_n2 n2 vss 1f
cw_n3 n3 vss 1f
cw_n4 n4 vss 1f
cw_n5 n5 vss 2f
cw_ib ib vss 5f
cw_bp bp vss 5f
cw_outb outb vss 1f
cw_out out vss 10f
.ends lor_osc
