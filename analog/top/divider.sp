* feedback divider: prescaler and program counter, N = 4P - S
.subckt divider vdd vss inp inn d1qp d1qn ph0 fb cntclk p0 p1 p2 s0 s1
+ pre_p0 pre_p1 pre_p2 pre_s0 pre_s1 ref rst en ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5

xpre vdd vss inp inn d1qp d1qn d1 d1b ph0 clk mc hold hold2 odd en
+ ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 prescaler
cw_clk clk vss 10f
cw_d1 d1 vss 10f
cw_d1b d1b vss 10f
cw_hold hold vss 10f
cw_hold2 hold2 vss 10f
cw_odd odd vss 5f

xcount vdd vss clk p0 p1 p2 s0 s1 pre_p0 pre_p1 pre_p2 pre_s0 pre_s1 ref rst d1 d1b mc fb cntclk
+ hold hold2 odd pcount
cw_fb fb vss 10f
.ends divider
