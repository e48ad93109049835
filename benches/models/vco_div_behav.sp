* Oscillator and feedback divider in one phase model, with no waveform at the VCO rate
* f(vctrl) = f0 + kvco*(vctrl - vmid) + kcurv*(vctrl - vmid)^2
.subckt vco_div_behav vdd vss vctrl p0 p1 p2 s0 s1 fb
+ f0=2.635e9 kvco=75e6 kcurv=0 vmid=0.85 fnom=2.635e9 tlat=0.6n tbuf=80p tfirst=10n
+ tramp=300p tpulse=1.2n

* excess phase, one volt a cycle
* Only f - fnom is integrated, so the node stays at a few volts where reltol cannot blur it.
* The source is held at zero in the operating point, where the shunt would give a huge value.
bexcess vss excess i = 1n*(f0 + kvco*(v(vctrl,vss)-vmid) + kcurv*(v(vctrl,vss)-vmid)**2 - fnom)*(time > 0)
cexcess excess vss 1n
* 1000 s time constant: under 1 fs of leak over 10 us
rexcess excess vss 1e12

* phase past the next target, cycles
* VCO phase fnom*(t - tfirst + tlat) + excess, seen tlat - tbuf later at the ramp.
bahead ahead vss v = fnom*(time - tfirst + tbuf) + v(excess,vss) - v(target,vss)
+ - (f0 + kvco*(v(vctrl,vss)-vmid) + kcurv*(v(vctrl,vss)-vmid)**2 - fnom)*(tlat - tbuf)

* edge ramp, midpoint at the crossing
* The ramp spans several time steps, so the buffer sees its timing without a breakpoint.
braw raw vss v = v(vdd,vss)*min(max(0.5 + v(ahead,vss)/(fnom*tramp), 0), 1)

* fb output, real edges
xbuffer raw vss vss vdd vdd fbb sky130_fd_sc_hd__inv_2
xdriver fbb vss vss vdd vdd fb sky130_fd_sc_hd__inv_4

* edge and codes into logic
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
ainputs [raw p0 p1 p2 s0 s1] [edge dp0 dp1 dp2 ds0 ds1] logic_in

* latched ratio, N_inst = 4P - S = 4(p + 1) - s
.model logic_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
.model logic_xor d_xor(rise_delay=1p fall_delay=1p)
.model logic_and d_and(rise_delay=1p fall_delay=1p)
.model logic_nor d_nor(rise_delay=1p fall_delay=1p)
aratio0 ds0 edge null null n0 null logic_ff
axors [ds1 ds0] n1d logic_xor
aratio1 n1d edge null null n1 null logic_ff
anors [ds0 ds1] szero logic_nor
ap0 [dp0 szero] n2d logic_xor
acarry0 [dp0 szero] carry0 logic_and
ap1 [dp1 carry0] n3d logic_xor
acarry1 [dp1 carry0] carry1 logic_and
ap2 [dp2 carry1] n4d logic_xor
aratio2 n2d edge null null n2 null logic_ff
aratio3 n3d edge null null n3 null logic_ff
aratio4 n4d edge null null n4 null logic_ff

* target += ratio, the pulse width after the edge
* The count is never reset, so the fraction of a cycle left at an edge carries on.
.model pulse_width d_buffer(rise_delay={tpulse} fall_delay=1p)
aupdate edge update pulse_width
xadd0 q0 n0 zero sum0 c0 vco_div_full_add
xadd1 q1 n1 c0 sum1 c1 vco_div_full_add
xadd2 q2 n2 c1 sum2 c2 vco_div_full_add
xadd3 q3 n3 c2 sum3 c3 vco_div_full_add
xadd4 q4 n4 c3 sum4 c4 vco_div_full_add
xadd5 q5 c4 sum5 c5 vco_div_half_add
xadd6 q6 c5 sum6 c6 vco_div_half_add
xadd7 q7 c6 sum7 c7 vco_div_half_add
xadd8 q8 c7 sum8 c8 vco_div_half_add
xadd9 q9 c8 sum9 c9 vco_div_half_add
xadd10 q10 c9 sum10 c10 vco_div_half_add
xadd11 q11 c10 sum11 c11 vco_div_half_add
xadd12 q12 c11 sum12 c12 vco_div_half_add
xadd13 q13 c12 sum13 c13 vco_div_half_add
xadd14 q14 c13 sum14 c14 vco_div_half_add
xadd15 q15 c14 sum15 c15 vco_div_half_add
xadd16 q16 c15 sum16 c16 vco_div_half_add
xadd17 q17 c16 sum17 c17 vco_div_half_add
xadd18 q18 c17 sum18 c18 vco_div_half_add
xadd19 q19 c18 sum19 c19 vco_div_half_add
.model logic_low d_pulldown(load=1f)
azero zero logic_low
atarget0 sum0 update null null q0 null logic_ff
atarget1 sum1 update null null q1 null logic_ff
atarget2 sum2 update null null q2 null logic_ff
atarget3 sum3 update null null q3 null logic_ff
atarget4 sum4 update null null q4 null logic_ff
atarget5 sum5 update null null q5 null logic_ff
atarget6 sum6 update null null q6 null logic_ff
atarget7 sum7 update null null q7 null logic_ff
atarget8 sum8 update null null q8 null logic_ff
atarget9 sum9 update null null q9 null logic_ff
atarget10 sum10 update null null q10 null logic_ff
atarget11 sum11 update null null q11 null logic_ff
atarget12 sum12 update null null q12 null logic_ff
atarget13 sum13 update null null q13 null logic_ff
atarget14 sum14 update null null q14 null logic_ff
atarget15 sum15 update null null q15 null logic_ff
atarget16 sum16 update null null q16 null logic_ff
atarget17 sum17 update null null q17 null logic_ff
atarget18 sum18 update null null q18 null logic_ff
atarget19 sum19 update null null q19 null logic_ff

* target count back to the analog side
* Every bit ramps over the same 10 ps, so the sum moves monotonically to the new count.
.model count_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=10p t_fall=10p)
acount [q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19]
+ [t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19] count_out
btarget target vss v = v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4) + 32*v(t5) + 64*v(t6)
+ + 128*v(t7) + 256*v(t8) + 512*v(t9) + 1024*v(t10) + 2048*v(t11) + 4096*v(t12)
+ + 8192*v(t13) + 16384*v(t14) + 32768*v(t15) + 65536*v(t16) + 131072*v(t17)
+ + 262144*v(t18) + 524288*v(t19)
.ends vco_div_behav

.subckt vco_div_full_add a b carry_in sum carry_out
.model logic_xor d_xor(rise_delay=1p fall_delay=1p)
.model logic_and d_and(rise_delay=1p fall_delay=1p)
.model logic_or d_or(rise_delay=1p fall_delay=1p)
ahalf [a b] half logic_xor
asum [half carry_in] sum logic_xor
aboth [a b] both logic_and
apass [half carry_in] pass logic_and
acarry [both pass] carry_out logic_or
.ends vco_div_full_add

.subckt vco_div_half_add a carry_in sum carry_out
.model logic_xor d_xor(rise_delay=1p fall_delay=1p)
.model logic_and d_and(rise_delay=1p fall_delay=1p)
asum [a carry_in] sum logic_xor
acarry [a carry_in] carry_out logic_and
.ends vco_div_half_add
