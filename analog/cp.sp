* Echlo charge pump: steered UP and DN sources, regulated UP cascode, replica amplifier, tracking bleed
.subckt cp vdd vss up dn upb dnb out en i0 i1 i2 i3 i4 force vmid ib force_low force_high

* amplifier bias: 20 uA from the bias block
xmib ib ib vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=1 ad=1.57 as=1.57 pd=11.4 ps=11.4  ; gm/ID 12, ib near 0.75 V
xmbp bpa ib vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=1 ad=1.57 as=1.57 pd=11.4 ps=11.4  ; 20 uA into the PMOS tail diode
xmbpd bpa bpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  ; vsg near 0.75 V

* reference: I = (4/9) vdd / 44.7 kOhm = 17.9 uA at 1.8 V, same poly as the filter's R1
* Five 3.55 uA units would be 17.75 uA. The mirrors deliver 1% under their ratio, so R_ref is 1% short of
* 45 kOhm to put the unit on 3.55 uA.
xrt0 vdd dt1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.68
xrt1 dt1 dt2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.68
xrt2 dt2 dt3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.68
xrt3 dt3 dt4 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.68
xrt4 dt4 vref vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.68
xrb0 vref db1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.68
xrb1 db1 db2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.68
xrb2 db2 db3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.68
xrb3 db3 vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=12.68
xrref vr vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=14.16  ; R_ref 44.7 kOhm, a divider segment's width

* V/R amplifier: NMOS pair at vref near 0.8 V, output on the follower gate
xmat ta ib vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=1 ad=0.783 as=0.783 pd=5.98 ps=5.98  ; 10 uA tail
xma1 aa vref ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; gm/ID 18, lvt for tail headroom
xma2 ga vr ta vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmal1 aa aa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; mirror load
xmal2 ga aa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcga ga vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7  ; 0.5 pF dominant pole
xmr vbp ga vr vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6  ; follower, gate near 1.48 V

* UP reference diode: low-voltage cascode, five units
xmpr npr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=2 nf=10 ad=34.8 as=41.76 pd=242.9 ps=291.5  ; 3.55 uA a 48 um unit, gm/ID 14
xmpcr vbp vbcp npr vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=5 ad=17.4 as=17.4 pd=122 ps=122  ; main near 0.16 V
xcvbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; 1 pF against code switching

* DN reference: four times the UP reference into a cascoded NMOS diode
* Threshold mismatch between the copy and the UP mains, lvt at 10.9 mV um, set most of the up/down mismatch, so
* every mirror device on vbp and vbn is 2 um long at the W/L it had at 1 um: four times the area for the same
* current. The copy and its diode carry four times the reference. The copy's cascode is regulated like the UP
* cascode: on vbcp its drain sat 8 mV under npr, 1% more current, because the two cascodes' drains are 0.7 V
* apart.
xmpn npn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=960 l=2 nf=40 ad=139.2 as=146.2 pd=971.6 ps=1020  ; 71 uA
xmpcn vbn vgn npn vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=1 nf=20 ad=58 as=63.8 pd=405.8 ps=446.38
xmncr vbn vbcn nnr vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38  ; 0.5 uA/um
xmnr nnr vbn vss vss sky130_fd_pr__nfet_01v8 w=320 l=2 nf=40 ad=46.4 as=48.72 pd=331.6 ps=348.2  ; gm/ID 19, vdsat near 0.1 V
xcvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* cascode gate biases: 5 uA across 36 kOhm sets each main 0.16 to 0.22 V from its rail
xmxs1 vbcp ib vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=1 ad=0.392 as=0.392 pd=3.28 ps=3.28
xrcp vdd nxp vss sky130_fd_pr__res_xhigh_po w=0.69 l=11.4
xmxp vbcp vbcp nxp vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 ad=7.25 as=7.25 pd=50.6 ps=50.6  ; UP cascode density
xmxs2 vbcn bpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxn vbcn vbcn nxn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6  ; DN cascode density
xrcn nxn vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=11.4

* code and enable logic
* The sources run whatever en is, so a segment follows its bit alone and en acts on the steering.
xenb en vss vss vdd vdd onb_base sky130_fd_sc_hd__inv_1
xen onb_base vss vss vdd vdd on_base sky130_fd_sc_hd__inv_2
xib0 i0 vss vss vdd vdd onb_0 sky130_fd_sc_hd__inv_1
xon0 onb_0 vss vss vdd vdd on_0 sky130_fd_sc_hd__inv_1
xib1 i1 vss vss vdd vdd onb_1 sky130_fd_sc_hd__inv_1
xon1 onb_1 vss vss vdd vdd on_1 sky130_fd_sc_hd__inv_1
xib2 i2 vss vss vdd vdd onb_2 sky130_fd_sc_hd__inv_1
xon2 onb_2 vss vss vdd vdd on_2 sky130_fd_sc_hd__inv_1
xib3 i3 vss vss vdd vdd onb_3 sky130_fd_sc_hd__inv_1
xon3 onb_3 vss vss vdd vdd on_3 sky130_fd_sc_hd__inv_1
xib4 i4 vss vss vdd vdd onb_4 sky130_fd_sc_hd__inv_1
xon4 onb_4 vss vss vdd vdd on_4 sky130_fd_sc_hd__inv_1

* UP segments: mains on switched gates into npu, one regulated cascode to pu; bleed replica into rep
* At lock UP runs 0.12 T longer than DN, so rep loses 0.12 I_cp on average. A source of the bleed's size
* into rep returns that charge and leaves the amplifier only the mismatch to carry.
* The gate is passed by a PMOS because vbp sits near 1.3 V, where an NMOS pass would be off.
xmpu_base npu vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=816 l=2 nf=34 ad=118.3 as=125.3 pd=825.9 ps=874.4  ; 17 units of 3.55 uA
xmbr_base nbr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=97.92 l=2 nf=8 ad=14.2 as=17.75 pd=100.2 ps=125.3  ; 0.12 of the base
xmpu_0 npu gp_0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16  ; one unit
xmgp_0 gp_0 onb_0 vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgpo_0 gp_0 on_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbr_0 nbr gp_0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.76 l=2 ad=1.67 as=1.67 pd=12.1 ps=12.1
xmpu_1 npu gp_1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=4 ad=13.92 as=20.88 pd=97.16 ps=145.7
xmgp_1 gp_1 onb_1 vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgpo_1 gp_1 on_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbr_1 nbr gp_1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.52 l=2 ad=3.341 as=3.341 pd=23.62 ps=23.62
xmpu_2 npu gp_2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=192 l=2 nf=8 ad=27.84 as=34.8 pd=194.3 ps=242.9
xmgp_2 gp_2 onb_2 vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgpo_2 gp_2 on_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbr_2 nbr gp_2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=23 l=2 ad=6.67 as=6.67 pd=46.58 ps=46.58
xmpu_3 npu gp_3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=384 l=2 nf=16 ad=55.68 as=62.64 pd=388.6 ps=437.2
xmgp_3 gp_3 onb_3 vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgpo_3 gp_3 on_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbr_3 nbr gp_3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=46 l=2 nf=4 ad=6.67 as=10 pd=47.16 ps=70.74
xmpu_4 npu gp_4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=768 l=2 nf=32 ad=111.4 as=118.3 pd=777.3 ps=825.9
xmgp_4 gp_4 onb_4 vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgpo_4 gp_4 on_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbr_4 nbr gp_4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=92.2 l=2 nf=8 ad=13.37 as=16.71 pd=94.52 ps=118.1

* The cascode's gate is driven so that npu sits at npr, the reference main's drain, so every main keeps the
* reference's drain voltage even where out near 1.4 V at 1.71 V pushes the cascode into triode.
xmpc pu vgc npu vdd sky130_fd_pr__pfet_01v8_lvt w=1020 l=1 nf=51 ad=150.8 as=150.8 pd=1055 ps=1055  ; 0.17 uA/um at the top code
xcvgc vgc vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; 1 pF, dominant pole of the regulation loop
* The mains run through standby, so vgc stays at its working value and a wake needs only the steering.

xmbrc rep vbcp nbr vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=6 ad=17.4 as=23.2 pd=122 ps=162  ; bleed replica cascode

* DN segments and the bleed, 0.12 of each DN segment on the same gate
* At 2 um the narrow bleed devices carry less than their width says: 0.133 of a segment's width gives 0.12.
* The base's bleed, cut to nine 4.1 um fingers for 17 units, needs 0.135.
xmnd_base nnd_base vbn vss vss sky130_fd_pr__nfet_01v8 w=272 l=2 nf=34 ad=39.44 as=41.76 pd=281.9 ps=298.4  ; 17 units
xmnc_base nd vbcn nnd_base vss sky130_fd_pr__nfet_01v8 w=136 l=0.5 nf=17 ad=20.88 as=20.88 pd=149.2 ps=149.2  ; 8 um a unit
xmbl_base nbl vbn vss vss sky130_fd_pr__nfet_01v8 w=36.66 l=2 nf=9 ad=5.906 as=5.906 pd=43.63 ps=43.63  ; 0.135 of the base, 4.1 um fingers
xmnd_0 nnd_0 gn_0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  ; one unit
xmnc_0 nd vbcn nnd_0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmbl_0 nbl gn_0 vss vss sky130_fd_pr__nfet_01v8 w=2.13 l=2 ad=0.6177 as=0.6177 pd=4.84 ps=4.84
xmgn_0 gn_0 on_0 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgno_0 gn_0 onb_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnd_1 nnd_1 gn_1 vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xmnc_1 nd vbcn nnd_1 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
xmbl_1 nbl gn_1 vss vss sky130_fd_pr__nfet_01v8 w=4.25 l=2 ad=1.232 as=1.232 pd=9.08 ps=9.08
xmgn_1 gn_1 on_1 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgno_1 gn_1 onb_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnd_2 nnd_2 gn_2 vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xmnc_2 nd vbcn nnd_2 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.2 ps=49.7
xmbl_2 nbl gn_2 vss vss sky130_fd_pr__nfet_01v8 w=8.52 l=2 ad=2.471 as=2.471 pd=17.62 ps=17.62
xmgn_2 gn_2 on_2 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgno_2 gn_2 onb_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnd_3 nnd_3 gn_3 vss vss sky130_fd_pr__nfet_01v8 w=128 l=2 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2
xmnc_3 nd vbcn nnd_3 vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=8 ad=9.28 as=11.6 pd=66.3 ps=82.9
xmbl_3 nbl gn_3 vss vss sky130_fd_pr__nfet_01v8 w=17.03 l=2 nf=4 ad=2.469 as=3.704 pd=18.19 ps=27.29
xmgn_3 gn_3 on_3 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgno_3 gn_3 onb_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnd_4 nnd_4 gn_4 vss vss sky130_fd_pr__nfet_01v8 w=256 l=2 nf=32 ad=37.12 as=39.44 pd=265.3 ps=281.9
xmnc_4 nd vbcn nnd_4 vss sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=16 ad=18.6 as=20.9 pd=133 ps=149
xmbl_4 nbl gn_4 vss vss sky130_fd_pr__nfet_01v8 w=34.14 l=2 nf=8 ad=4.95 as=6.188 pd=36.46 ps=45.58
xmgn_4 gn_4 on_4 vbn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgno_4 gn_4 onb_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmblc nbc vbcn nbl vss sky130_fd_pr__nfet_01v8 w=46 l=0.5 nf=4 ad=6.67 as=10.01 pd=47.16 ps=70.74  ; bleed cascode, 0.12 of the DN density at full code
* With en low the bleed goes to rep with the other sources, where the bleed replica returns it.
xmbso out on_base nbc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 3.5 mV at 20 uA and out 0.3 V
xmbsr rep onb_base nbc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* steering switches: each source runs all the time, to out or to rep
xmsuo out gou pu vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6  ; 21 mV at 170 uA and out 1.4 V
xmsur rep gru pu vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmsdo out god nd vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmsdr rep grd nd vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6

* switch drive: en low holds every source on rep, whatever up and dn are
* The detector's own enable may stay high while the pump is held, so up and dn are gated here. Each drive
* passes a transmission gate, so up and upb, dn and dnb keep the crossings the detector gives them.
xmgun1 upb on_base gou vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgup1 upb onb_base gou vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgoff1 gou on_base vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgun2 up on_base gru vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgup2 up onb_base gru vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgon2 gru onb_base vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgdn1 dn on_base god vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgdp1 dn onb_base god vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgoff3 god onb_base vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmgdn2 dnb on_base grd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgdp2 dnb onb_base grd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgon4 grd on_base vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* UP cascode regulator: followers shift npu and npr down 0.8 V, NMOS pair, mirrors to a wide-swing output
* Its offset moves the mains' drain off the reference's, where 1 mV is 0.13% of current, so every device is
* 16 um2 or more and the PMOS are standard Vt, whose threshold matches twice as well as lvt.
xmfs1 vdd npu sf1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfs2 vdd npr sf2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb1 sf1 ib vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=2 ad=0.783 as=0.783 pd=5.98 ps=5.98  ; 5 uA
xmfb2 sf2 ib vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=2 ad=0.783 as=0.783 pd=5.98 ps=5.98
xmrt rt ib vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=1 ad=0.783 as=0.783 pd=5.98 ps=5.98  ; 10 uA tail
xmr1 ra1 sf1 rt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr2 ra2 sf2 rt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrl1 ra1 ra1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; ra near vdd - 0.85 V
xmrl2 ra2 ra2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmro1 rc1 ra1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmrn1 rc1 rc1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrn2 vgc rc1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; npu up pulls vgc down
xmro2 vgc ra2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* DN copy cascode regulator: the same amplifier on npn, with npr's follower shared
xmfs3 vdd npn sf3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfb3 sf3 ib vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=2 ad=0.783 as=0.783 pd=5.98 ps=5.98
xmqt qt ib vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
xmq1 qa1 sf3 qt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmq2 qa2 sf2 qt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmql1 qa1 qa1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmql2 qa2 qa2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmqo1 qc1 qa1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmqn1 qc1 qc1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqn2 vgn qc1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqo2 vgn qa2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcvgn vgn vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; 1 pF

* replica amplifier: rail-to-rail pairs summed in mirrors, rep follows out
* Source into rep is I1n + I2p and sink is I2n + I1p, so each pair works alone near its rail.
xmtn tn ib vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=1 ad=1.57 as=1.57 pd=11.4 ps=11.4  ; 20 uA
xmn1 a1 out tn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmn2 a2 rep tn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
xmtp tp bpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  ; 20 uA
xmp1 b1 out tp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmp2 b2 rep tp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6
xmpa1 a1 a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmpa2 a2 a2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmnb1 b1 b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb2 b2 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnx a1 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; I2p into the a1 diode
xmpx b1 a2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6  ; I2n into the b1 diode
xmpo rep a1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2  ; output, mirrors times two
xmno rep b1 vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
xcrep rep vss sky130_fd_pr__cap_mim_m3_1 w=63.1 l=63.1  ; 8 pF: dominant pole, 20 mV dip over a 1.2 ns UP pulse

* force levels: vmid and vmid -+ vdd/9 from one ladder, switched on only while a force is asserted
* The 12 kOhm ladder (15:4:4:13) and its switch drive C1 through R1 and 2.3 to 4.1 kOhm, a time constant near
* 1.8 us, where the light one alone took 3.4 us. The light ladder keeps vmid defined with every force low, and its ratio
* matches the strong one's. The header and footer drops are counted into the end segments.
xrmt vdd vmid vss sky130_fd_pr__res_xhigh_po w=1.41 l=48.28  ; vmid = 0.472 vdd, 14 uA
xrmb vmid vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=43.2
xfidle force force_low force_high vss vss vdd vdd fidle sky130_fd_sc_hd__nor3_1
xfon fidle vss vss vdd vdd fon sky130_fd_sc_hd__inv_1
xmlh ltop fidle vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.7 ps=82.3  ; header
xrl0 ltop vhigh vss sky130_fd_pr__res_xhigh_po w=2.85 l=6.8
xrl1 vhigh vmid vss sky130_fd_pr__res_xhigh_po w=2.85 l=1.79
xrl2 vmid vlow vss sky130_fd_pr__res_xhigh_po w=2.85 l=1.79
xrl3 vlow lbot vss sky130_fd_pr__res_xhigh_po w=2.85 l=5.9
xmlf lbot fon vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2  ; footer

* force switches: transmission gates from out to each level
xfb force vss vss vdd vdd forceb sky130_fd_sc_hd__inv_1
xmfn out force vmid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6  ; about 1 kOhm with the PMOS at 1.05 V
xmfp out forceb vmid vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xflb force_low vss vss vdd vdd force_lowb sky130_fd_sc_hd__inv_1
xmfln out force_low vlow vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmflp out force_lowb vlow vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xfhb force_high vss vss vdd vdd force_highb sky130_fd_sc_hd__inv_1
xmfhn out force_high vhigh vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmfhp out force_highb vhigh vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6

* wiring
cw_out out vss 20f
cw_rep rep vss 20f
cw_pu pu vss 10f
cw_npu npu vss 10f
cw_vgc vgc vss 5f
cw_rt rt vss 2f
cw_vgn vgn vss 5f
cw_nd nd vss 10f
cw_vbp vbp vss 15f
cw_vbn vbn vss 15f
cw_vbcp vbcp vss 10f
cw_vbcn vbcn vss 10f
cw_nbl nbl vss 5f
cw_nbr nbr vss 5f
cw_vmid vmid vss 10f
cw_vlow vlow vss 10f
cw_vhigh vhigh vss 10f
cw_gou gou vss 3f
cw_gru gru vss 3f
cw_god god vss 3f
cw_grd grd vss 3f
cw_on on_base vss 5f
.ends cp
