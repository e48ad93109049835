* Feedback divider that counts the tank's own cycles, with edges timed by the analog crossing
.subckt div_behav vdd vss p n p0 p1 p2 s0 s1 rst fb
+ first=26 tlat=0.6n tbuf=80p tramp=300p tpulse=1.45n cin=27f vedge=0.4

* load of D1's clock inputs on the tank
* The default is the frequency shift that D1 causes at band 12 and tt, as a capacitance on each side.
cinp p vss {cin}
cinn n vss {cin}

* tank crossings into logic
btank tank vss v = v(p,vss) - v(n,vss)
.model crossing adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
atick [tank] [tick] crossing
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
ainputs [p0 p1 p2 s0 s1 rst] [dp0 dp1 dp2 ds0 ds1 rst_d] logic_in

* preset count, bits of the parameter
vfirst0 first0 vss {first - 2*floor(first/2)}
vfirst1 first1 vss {floor(first/2) - 2*floor(first/4)}
vfirst2 first2 vss {floor(first/4) - 2*floor(first/8)}
vfirst3 first3 vss {floor(first/8) - 2*floor(first/16)}
vfirst4 first4 vss {floor(first/16) - 2*floor(first/32)}
.model bit_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
apreset [first0 first1 first2 first3 first4] [f0 f1 f2 f3 f4] bit_in

.model logic_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model logic_inv d_inverter(rise_delay=1p fall_delay=1p)
.model logic_and d_and(rise_delay=1p fall_delay=1p)
.model logic_or d_or(rise_delay=1p fall_delay=1p)
.model logic_nor d_nor(rise_delay=1p fall_delay=1p)
.model logic_xor d_xor(rise_delay=1p fall_delay=1p)
.model logic_xnor d_xnor(rise_delay=1p fall_delay=1p)
.model logic_buffer d_buffer(rise_delay=1p fall_delay=1p)
.model logic_high d_pullup(load=1f)
ahigh one logic_high

* ratio from the codes, N_inst = 4P - S = 4(p + 1) - s
anratio0 ds0 n0 logic_buffer
anratio1 [ds1 ds0] n1 logic_xor
aszero [ds0 ds1] szero logic_nor
anratio2 [dp0 szero] n2 logic_xor
acarry0 [dp0 szero] carry0 logic_and
anratio3 [dp1 carry0] n3 logic_xor
acarry1 [dp1 carry0] carry1 logic_and
anratio4 [dp2 carry1] n4 logic_xor

* cycles left to the counted edge, one down each rising crossing
* At one, the crossing is the counted edge: the ratio is loaded there, from the codes as they
* stand before the fb edge that follows it, and sets the period after that fb edge.
aone_high [c1 c2 c3 c4] upper_zero logic_nor
aone [c0 upper_zero] load logic_and
aload_bar load keep logic_inv
adown1 [c1 c0] down1 logic_xnor
aborrow2 [c0 c1] borrow2 logic_nor
adown2 [c2 borrow2] down2 logic_xor
aborrow3 [c0 c1 c2] borrow3 logic_nor
adown3 [c3 borrow3] down3 logic_xor
aborrow4 [c0 c1 c2 c3] borrow4 logic_nor
adown4 [c4 borrow4] down4 logic_xor
amux0a [load n0] m0a logic_and
amux0b [keep c0_bar] m0b logic_and
amux0 [m0a m0b] d0 logic_or
amux1a [load n1] m1a logic_and
amux1b [keep down1] m1b logic_and
amux1 [m1a m1b] d1 logic_or
amux2a [load n2] m2a logic_and
amux2b [keep down2] m2b logic_and
amux2 [m2a m2b] d2 logic_or
amux3a [load n3] m3a logic_and
amux3b [keep down3] m3b logic_and
amux3 [m3a m3b] d3 logic_or
amux4a [load n4] m4a logic_and
amux4b [keep down4] m4b logic_and
amux4 [m4a m4b] d4 logic_or

* held at the preset count in reset
aclear0 [rst_d f0] set0 logic_and
aclear1 [rst_d f1] set1 logic_and
aclear2 [rst_d f2] set2 logic_and
aclear3 [rst_d f3] set3 logic_and
aclear4 [rst_d f4] set4 logic_and
afirst0_bar f0 f0_bar logic_inv
afirst1_bar f1 f1_bar logic_inv
afirst2_bar f2 f2_bar logic_inv
afirst3_bar f3 f3_bar logic_inv
afirst4_bar f4 f4_bar logic_inv
azero0 [rst_d f0_bar] reset0 logic_and
azero1 [rst_d f1_bar] reset1 logic_and
azero2 [rst_d f2_bar] reset2 logic_and
azero3 [rst_d f3_bar] reset3 logic_and
azero4 [rst_d f4_bar] reset4 logic_and
acount0 d0 tick set0 reset0 c0 c0_bar logic_ff
acount1 d1 tick set1 reset1 c1 null logic_ff
acount2 d2 tick set2 reset2 c2 null logic_ff
acount3 d3 tick set3 reset3 c3 null logic_ff
acount4 d4 tick set4 reset4 c4 null logic_ff

* armed for the counted edge
* Set 60 ps after the falling crossing before it, with the tank well below the gate's ramp, and
* cleared at the falling crossing after it.
atick_bar tick tick_falling logic_inv
.model arm_ff d_dff(clk_delay=60p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
aarm load tick_falling null rst_d armed null arm_ff

* edge gate, timed by the tank's own crossing
* The ramp spans vedge of p - n about zero, several time steps, so its midpoint is the crossing
* wherever the steps fall. Once the gate is up, started holds the timer running.
.model state_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=20p t_fall=20p)
astate [armed started stop] [armed_level started_level stop_level] state_out
bgate gate vss v = v(armed_level)*min(max(0.5 + v(tank,vss)/vedge, 0), 1)
.model half_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
agate [gate] [gate_d] half_in
astarted one gate_d null stop started null logic_ff

* latency timer, one volt a nanosecond from the crossing
* Its charge is the integral of the gate, so the timer's slope meets zero at the gate's midpoint.
btimer vss timer i = 1m*max(v(gate,vss), v(started_level)) - 33m*v(stop_level)*v(timer,vss)
ctimer timer vss 1p
rtimer timer vss 1g

* fb ramp and output, real edges
* The ramp's midpoint comes tlat - tbuf after the crossing, the two inverters add tbuf.
braw raw vss v = v(vdd,vss)*min(max(0.5 + (v(timer,vss) - (tlat - tbuf)*1e9)/(tramp*1e9), 0), 1)
xbuffer raw vss vss vdd vdd fbb sky130_fd_sc_hd__inv_2
xdriver fbb vss vss vdd vdd fb sky130_fd_sc_hd__inv_4

* pulse end, and the timer's discharge
* The discharge is held 1 ns past the ramp's fall, so the timer starts from zero at the next edge.
ainputs_raw [raw] [raw_d] logic_in
.model pulse_width d_buffer(rise_delay={tpulse} fall_delay=1n)
apulse raw_d pulse_end pulse_width
astop [pulse_end rst_d] stop logic_or
.ends div_behav
