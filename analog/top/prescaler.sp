* prescaler: D1, D2, six CML-to-CMOS converters and the phase mux
.subckt prescaler vdd vss inp inn d1qp d1qn d1 d1b ph0 out mc hold hold2 odd en
+ ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5

* D1 from the tank: I clocks D2 and the retiming converters, Q feeds the output buffer
* D1 is never reset: it runs through the wake hold, so the release can be timed on its edges.
xd1 vdd vss inp inn d1ip d1in d1qp d1qn vss en ib_d1 cml_div2
cw_d1ip d1ip vss 10f
cw_d1in d1in vss 10f
cw_d1qp d1qp vss 15f
cw_d1qn d1qn vss 15f

* D2: four phases one VCO period apart, held until the release
xd2 vdd vss d1ip d1in d2ip d2in d2qp d2qn hold2 en ib_d2 cml_div2
+ tail_fingers=26 load_length=4.7 clock_finger=3.5 sense_finger=2.5 hold_finger=3.5 reset_finger=3.5
+ coupling_side=5 series_length=2.4 bias_length=4.3 upper_length=27 lower_length=1.7
cw_d2ip d2ip vss 5f
cw_d2in d2in vss 5f
cw_d2qp d2qp vss 5f
cw_d2qn d2qn vss 5f

* retiming clocks, true and complement of D1 I
xc4 vdd vss d1ip d1in d1 vss en ib_c4 cml2cmos_ac
xc5 vdd vss d1in d1ip d1b vss en ib_c5 cml2cmos_ac

* four phases, low while held
xc0 vdd vss d2ip d2in ph0 hold en ib_c0 cml2cmos
xc1 vdd vss d2qp d2qn ph1 hold en ib_c1 cml2cmos
xc2 vdd vss d2in d2ip ph2 hold en ib_c2 cml2cmos
xc3 vdd vss d2qn d2qp ph3 hold en ib_c3 cml2cmos
cw_ph0 ph0 vss 5f
cw_ph1 ph1 vss 5f
cw_ph2 ph2 vss 5f
cw_ph3 ph3 vss 5f

xmux vdd vss ph0 ph1 ph2 ph3 mc hold odd out phase_mux
.ends prescaler
