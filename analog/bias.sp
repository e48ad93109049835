* Echlo bias: beta multiplier with start-up and power-down, eleven 20 uA outputs
.subckt bias vdd vss pd ib_vco ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_cp ib_ob ib_lor tref

* core: 10 uA a branch, I = dVgs / Rs with M2 four times M1
xm1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6  ; 1 uA/um, vgs 0.67 V
xm2 vp vn ns vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7  ; 0.25 uA/um, 68 mV below m1
xrs ns vss vss sky130_fd_pr__res_high_po w=0.69 l=13.5  ; Rs 6.8 kOhm; high_po rises with temperature, as dVgs does
xm3 vp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2  ; vsg 0.66 V, 2 um long for output resistance
xm4 vn vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xcvp vp vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; 1 pF holds the mirror gates

* second core for the oscillator: I = Vgs(mq1) / Rq, 10 uA at 27 C, falling with temperature
* xhigh_po is flat over temperature on this kit, so the current takes the falling Vgs alone
xmq1 qa qr vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  ; 0.25 uA/um, weak inversion for a steep vgs
xmq2 qg qa qr vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; holds qr at vgs of mq1
xrq qr vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=6.4  ; Rq 47 kOhm
xmq3 qa qg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xmq4 qg qg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2
xcqg qg vdd sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2  ; 1 pF holds the mirror gates
xcqa qa vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  ; 0.2 pF, the loop's dominant pole

* start-up: st stays high while vn is low and pulls the mirror gates down
xms1 st pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; weak pull-up, under 1 uA
xms2 st vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; overpowers ms1 once the core runs
xms3 vp st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xms4 st pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  ; holds st low in power-down
xqs1 qst pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqs2 qst qr vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; lvt, so the 0.5 V of a hot qr still overpowers qs1
xqs3 qg qst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xqs4 qst pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-down: mirror gates to vdd, core gate to vss
xpdb pd vss vss vdd vdd pdb sky130_fd_sc_hd__inv_1
xmpd1 vp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd2 vn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd3 qg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd4 qa pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* outputs: 20 uA each, twice the core branch
* ib_vco at L = 8 as well, mixed flat (20.0 to 20.2 uA over -40 to 125 C at tt): at L = 2 its rise with
* the supply pushed the oscillator 5 MHz/V at fast
xmo_vco ib_vco vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=88 l=8 nf=8 ad=12.76 as=15.31 pd=91.2 ps=109.5
xmq_vco ib_vco qg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=94 l=8 nf=8 ad=13.63 as=16.36 pd=97.4 ps=116.9
xmo_d1 ib_d1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
xmo_d2 ib_d2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
xmo_c0 ib_c0 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
xmo_c1 ib_c1 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
xmo_c2 ib_c2 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
xmo_c3 ib_c3 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
xmo_c4 ib_c4 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
xmo_c5 ib_c5 vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
xmo_cp ib_cp vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
xmo_ob ib_ob vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
xmo_lor ib_lor vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
* tref at L = 8, mixed to rise about 1000 ppm/K into the oscillator's ladder, whose foot falls 1.6 mV/K;
* it keeps the top tap at 1.42 V, 0.17 V under 1.71 V at ss and -40 C. The rising core alone (2000 ppm/K)
* held the upper taps flat and left the oscillator 11 MHz low at 125 C.
xmo_tref tref vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=157.7 l=8 nf=8 ad=22.87 as=28.58 pd=160 ps=200
xmq_tref tref qg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=62.9 l=8 nf=4 ad=9.12 as=13.68 pd=64.06 ps=96.09
* supply sink on tref
* The beta multiplier's current rises 3% from 1.71 to 1.89 V (its L = 2 mirror), and the tref copies
* add 0.5%, which moved every tap and pushed the oscillator -28 MHz/V at fast. This sink takes
* (vdd - vgs) / 1.5 MOhm times four from tref, about 4 uA rising 3 uA/V, so tref is flat with the supply.
xsupsw supa pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; off in power-down
xrsup supa sg vss sky130_fd_pr__res_xhigh_po w=0.35 l=202  ; 1.47 MOhm at tt
xsupd sg sg vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsupm tref sg vss vss sky130_fd_pr__nfet_01v8 w=8.25 l=4 ad=2.39 as=2.39 pd=17.08 ps=17.08

* wiring
cw_vp vp vss 30f
cw_vn vn vss 5f
cw_qg qg vss 10f
cw_qa qa vss 5f
cw_ib_vco ib_vco vss 20f
cw_ib_d1 ib_d1 vss 20f
cw_ib_d2 ib_d2 vss 20f
cw_ib_c0 ib_c0 vss 20f
cw_ib_c1 ib_c1 vss 20f
cw_ib_c2 ib_c2 vss 20f
cw_ib_c3 ib_c3 vss 20f
cw_ib_c4 ib_c4 vss 20f
cw_ib_c5 ib_c5 vss 20f
cw_ib_cp ib_cp vss 20f
cw_ib_ob ib_ob vss 20f
cw_ib_lor ib_lor vss 20f
cw_tref tref vss 20f
cw_sg sg vss 5f
.ends bias
