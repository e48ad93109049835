* LC oscillator: complementary cross-coupled pair under a PMOS tail, varactor fine tuning, 5-bit MIM band bank
.subckt vco vdd vss p n vctrl b0 b1 b2 b3 b4 en ib tref

* tail bias, 20 uA in
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xmirror pg ib vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.3 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xpdiode pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; 2 uA/um, the tail's density
* gate filter, pole near 15 kHz: the bias mirror's noise at 1 MHz is cut 35 dB. The capacitor goes to vdd
* so the gate follows the supply.
xfilter pg tg vss sky130_fd_pr__res_xhigh_po w=0.35 l=60  ; 440 kOhm at tt
xdecap tg vdd sky130_fd_pr__cap_mim_m3_1 w=100 l=100  ; 20 pF
* filter bypass, on while parked and for about a microsecond after en rises. The tail's channel charge
* moves the gate 15 mV at wake, which the filter alone would hold for 10 us; through the bypass it
* settles in about 0.2 us. It also charges the gate at power-up, before the first en.
xbypass pg hold tg vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold hold en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdr hold vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=270  ; 2 MOhm and 4 pF, 8 us
xholdc hold vss sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
cw_hold hold vss 5f

* PMOS tail, 3.6 mA at tt
* The tail sits on top, so the tank's common mode is the NMOS pair's gate voltage and does not follow vdd.
* With the tail under the pair the tank rode 1:1 on vdd and pushed -51 MHz/V with the references held.
* L = 0.5 for output resistance: at L = 0.3 the fast corner's current moved 10% over 1.71 to 1.89 V.
xtaila td tg vdd vdd sky130_fd_pr__pfet_01v8 w=960 l=0.5 nf=96 ad=139.2 as=140.6 pd=978 ps=990
xtailb td tg vdd vdd sky130_fd_pr__pfet_01v8 w=960 l=0.5 nf=96 ad=139.2 as=140.6 pd=978 ps=990
* The park switch sits at the tail's drain, so the tail gate stays biased and the tail restarts within a
* nanosecond of en. 400 um: 3 Ohm, 11 mV at 3.6 mA
xenb en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
xpark t enb td vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=58 as=60 pd=423 ps=444

* cross-coupled pairs
* lvt at 16 uA/um holds the tank near 0.53 V; D1 takes the tank through coupling capacitors
xn1 p n vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
xn2 n p vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
* 10 uA/um; the wells sit on the pair's own source, so their junctions see no supply
xp1 p n t t sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
xp2 n p t t sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* varactor taps
* The bias block's tref current runs down a poly ladder to vss, so the taps follow neither vdd nor,
* beyond the reference's own coefficient, temperature (xhigh_po is flat over temperature on this kit).
* The top tap stays near 1.40 V at 20 uA, so the reference's mirror keeps 0.2 V at 1.71 V and -40 C.
* Each tap has 10 pF: the varactor gates' charge moves the taps when the oscillator starts or vctrl
* steps, and 1 pF let the top tap sag 0.1 V for hundreds of ns.
xrl5 tref t4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=2.617  ; 19.1 kOhm
xrl4 t4 t3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.87  ; 6.2 kOhm
xrl3 t3 t2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=3.93  ; 28.7 kOhm
xrl2 t2 t1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.72  ; 12.4 kOhm
xrl1 t1 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.50  ; 3.1 kOhm
xct1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xct2 t2 vss sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xct3 t3 vss sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xct4 t4 vss sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
xct5 tref vss sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5

* varactor segments
* Wells on vctrl and gates on the taps, so capacitance falls as vctrl rises; the offsets spread the steep
* accumulation edge over the control range. Coupling MIM 3x the segment's largest capacitance; gate bias
* resistors set for about 8 ns with it.
* segment 1: tap 0.061 V at 20 uA, 116 units
xcc1p p g1p sky130_fd_pr__cap_mim_m3_1 w=26.30 l=26.30
xcc1n n g1n sky130_fd_pr__cap_mim_m3_1 w=26.30 l=26.30
xrb1p g1p t1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.92
xrb1n g1n t1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.92
xvar1p g1p vctrl vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 vm=116
xvar1n g1n vctrl vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 vm=116
* segment 2: tap 0.308 V at 20 uA, 86 units
xcc2p p g2p sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65
xcc2n n g2n sky130_fd_pr__cap_mim_m3_1 w=22.65 l=22.65
xrb2p g2p t2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.25
xrb2n g2n t2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.25
xvar2p g2p vctrl vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 vm=86
xvar2n g2n vctrl vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 vm=86
* segment 3: tap 0.880 V at 20 uA, 79 units
xcc3p p g3p sky130_fd_pr__cap_mim_m3_1 w=21.71 l=21.71
xcc3n n g3n sky130_fd_pr__cap_mim_m3_1 w=21.71 l=21.71
xrb3p g3p t3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.36
xrb3n g3n t3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.36
xvar3p g3p vctrl vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 vm=79
xvar3n g3n vctrl vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 vm=79
* segment 4: tap 1.003 V at 20 uA, 71 units
xcc4p p g4p sky130_fd_pr__cap_mim_m3_1 w=20.58 l=20.58
xcc4n n g4n sky130_fd_pr__cap_mim_m3_1 w=20.58 l=20.58
xrb4p g4p t4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.51
xrb4n g4n t4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=1.51
xvar4p g4p vctrl vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 vm=71
xvar4n g4n vctrl vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 vm=71
* segment 5: tap 1.40 V at 20 uA, 230 units
xcc5p p g5p sky130_fd_pr__cap_mim_m3_1 w=37.0 l=37.0
xcc5n n g5n sky130_fd_pr__cap_mim_m3_1 w=37.0 l=37.0
xrb5p g5p tref vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.388
xrb5n g5n tref vss sky130_fd_pr__res_xhigh_po w=0.35 l=0.388
xvar5p g5p vctrl vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 vm=230
xvar5n g5n vctrl vss sky130_fd_pr__cap_var_lvt w=1 l=0.35 vm=230

* band bank
* Each bit is buffered here, an inv_1 for the logic's cell to drive and a driver sized to its switch
* (inv_8 on bit 4's 0.9 pF), so the switches turn within 0.2 ns whatever drives the pins.
* Each bit: a MIM on each side and an NMOS switch between them. The switch nodes are biased through
* 50 kOhm from the bit's complement, so an off switch sits at VGS = -vdd with reverse-biased junctions.
* 77 fF unit, squares sized for exact binary ratios with the edge term
* 36 um of switch per unit, about 17 Ohm: bit Q near 70 at 2.6 GHz. Narrower switches cost 15% of the
* swing at the slow corner.
xbb0 b0 vss vss vdd vdd bb0 sky130_fd_sc_hd__inv_1
xdrv0 bb0 vss vss vdd vdd on0 sky130_fd_sc_hd__inv_1
xcb0p p s0p sky130_fd_pr__cap_mim_m3_1 w=6.03 l=6.03
xcb0n n s0n sky130_fd_pr__cap_mim_m3_1 w=6.03 l=6.03
xsw0 s0p on0 s0n vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
xgnd0p s0p on0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgnd0n s0n on0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs0p s0p bb0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.4
xrs0n s0n bb0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.4
xbb1 b1 vss vss vdd vdd bb1 sky130_fd_sc_hd__inv_1
xdrv1 bb1 vss vss vdd vdd on1 sky130_fd_sc_hd__inv_1
xcb1p p s1p sky130_fd_pr__cap_mim_m3_1 w=8.60 l=8.60
xcb1n n s1n sky130_fd_pr__cap_mim_m3_1 w=8.60 l=8.60
xsw1 s1p on1 s1n vss sky130_fd_pr__nfet_01v8 w=72 l=0.15 nf=18 ad=10.44 as=11.6 pd=77.22 ps=85.8
xgnd1p s1p on1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgnd1n s1n on1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrs1p s1p bb1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.4
xrs1n s1n bb1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.4
xbb2 b2 vss vss vdd vdd bb2 sky130_fd_sc_hd__inv_1
xdrv2 bb2 vss vss vdd vdd on2 sky130_fd_sc_hd__inv_2
xcb2p p s2p sky130_fd_pr__cap_mim_m3_1 w=12.24 l=12.24
xcb2n n s2n sky130_fd_pr__cap_mim_m3_1 w=12.24 l=12.24
xsw2 s2p on2 s2n vss sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=36 ad=20.88 as=22.04 pd=154.4 ps=163
xgnd2p s2p on2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xgnd2n s2n on2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrs2p s2p bb2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.4
xrs2n s2n bb2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.4
xbb3 b3 vss vss vdd vdd bb3 sky130_fd_sc_hd__inv_1
xdrv3 bb3 vss vss vdd vdd on3 sky130_fd_sc_hd__inv_4
xcb3p p s3p sky130_fd_pr__cap_mim_m3_1 w=17.37 l=17.37
xcb3n n s3n sky130_fd_pr__cap_mim_m3_1 w=17.37 l=17.37
xsw3 s3p on3 s3n vss sky130_fd_pr__nfet_01v8 w=288 l=0.15 nf=72 ad=41.76 as=42.92 pd=308.9 ps=317.5
xgnd3p s3p on3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xgnd3n s3n on3 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
xrs3p s3p bb3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.4
xrs3n s3n bb3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.4
xbb4 b4 vss vss vdd vdd bb4 sky130_fd_sc_hd__inv_1
xdrv4 bb4 vss vss vdd vdd on4 sky130_fd_sc_hd__inv_8
xcb4p p s4p sky130_fd_pr__cap_mim_m3_1 w=24.64 l=24.64
xcb4n n s4n sky130_fd_pr__cap_mim_m3_1 w=24.64 l=24.64
xsw4 s4p on4 s4n vss sky130_fd_pr__nfet_01v8 w=576 l=0.15 nf=144 ad=83.52 as=84.68 pd=617.8 ps=626.3
xgnd4p s4p on4 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xgnd4n s4n on4 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xrs4p s4p bb4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.4
xrs4n s4n bb4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7.4

* fixed tank capacitance
* Sets code 0 near 2.87 GHz at tt. Two MIMs in opposite orientation keep the bottom plates symmetric.
xcfp p n sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85
xcfn n p sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85

* wiring
cw_p p vss 30f
cw_n n vss 30f
cw_t t vss 20f
cw_ib ib vss 10f
cw_pg pg vss 10f
cw_tg tg vss 20f
cw_td td vss 10f
cw_on0 on0 vss 5f
cw_on1 on1 vss 5f
cw_on2 on2 vss 10f
cw_on3 on3 vss 20f
cw_on4 on4 vss 40f
.ends vco
