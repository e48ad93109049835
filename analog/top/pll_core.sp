* Echlo analog core: bias, oscillator, divider, PFD, pump, filter, output buffer and the loss-of-reference clock
.subckt pll_core vdd vss ref fb fabric_clk vctrl vcp vmid updn cntclk
+ p0 p1 p2 s0 s1 pre_p0 pre_p1 pre_p2 pre_s0 pre_s1 b0 b1 b2 b3 b4 i0 i1 i2 i3 i4
+ pd en pump_en rst force gate_en force_low force_high wdclk

xbias vdd vss pd ib_vco ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_cp ib_ob ib_lor tref bias

* oscillator
xcoil vss p n coil
xvco vdd vss p n vctrl b0 b1 b2 b3 b4 en ib_vco tref vco
cw_p p vss 10f
cw_n n vss 10f

* feedback divider
xdiv vdd vss p n d1qp d1qn ph0 fb cntclk p0 p1 p2 s0 s1 pre_p0 pre_p1 pre_p2 pre_s0 pre_s1 ref rst en
+ ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 divider

* phase detector, pump and filter
xpfd vdd vss ref fb up dn upb dnb updn pump_en pfd
cw_up up vss 5f
cw_dn dn vss 5f
cw_upb upb vss 5f
cw_dnb dnb vss 5f
xcp vdd vss up dn upb dnb vcp pump_en i0 i1 i2 i3 i4 force vmid ib_cp force_low force_high cp
xlpf vss vcp vctrl lpf
cw_vctrl vctrl vss 20f

* fabric clock
xout vdd vss d1qp d1qn ph0 gate_en fabric_clk ib_ob outbuf

* lor_detect's clock, running whenever the IP is powered
xlor vdd vss pd ib_lor wdclk lor_osc
cw_wdclk wdclk vss 5f
.ends pll_core
