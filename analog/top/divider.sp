* feedback divider: prescaler and program counter, N = 4P - S
.subckt divider vdd vss inp inn d1qp d1qn ph0 fb lorclk p0 p1 p2 s0 s1 pre0 pre1 pre2 rst en
+ ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5

xpre vdd vss inp inn d1qp d1qn d1 d1b ph0 clk par mc rst en
+ ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 prescaler
cw_clk clk vss 10f
cw_d1 d1 vss 10f
cw_d1b d1b vss 10f

xcount vdd vss clk p0 p1 p2 s0 s1 pre0 pre1 pre2 rst d1 d1b par ph0 mc fb lorclk pcount
cw_fb fb vss 10f
.ends divider
