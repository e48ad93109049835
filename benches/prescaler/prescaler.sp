Echlo prescaler bench: D1, D2, the converters and the phase mux from a CML stage, loaded by the program counter
.include $ROOT/benches/div/driver.sp
.include $ROOT/analog/bias.sp
.include $ROOT/analog/top/prescaler.sp
.include $ROOT/analog/pcount.sp

vdd vdd 0 {vdd}

* static controls
vlow low 0 0
vhigh high 0 {vdd}

* references from the bias block, its unused outputs sunk to ground
xbias vdd 0 low ib_vco ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_cp ib_ob ib_lor tref bias
vsink_vco ib_vco 0 0
vsink_cp ib_cp 0 0
vsink_ob ib_ob 0 0
vsink_lor ib_lor 0 0
vsink_tref tref 0 0
xen low 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* clock through the CML stage, 2.70 GHz for the first run
vsp sps 0 sin(1.2 0.4 2.7e9 0 0 0)
vsn sns 0 sin(1.2 0.4 2.7e9 0 0 180)
rsp sps sp 50
rsn sns sn 50
xdrive vdd 0 sp sn p n div_driver

* prescaler under test
xpre vdd 0 p n d1qp d1qn d1 d1b ph0 out mc hold hold2 odd en
+ ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 prescaler

* mc low through the release, then held high to step the mux every period
* The mux's select clocks rise as hold falls, so an mc already high would set a second select. The counter
* clears its own mc while hold is high.
vmc mc_source 0 pwl(0 {vdd} 6n {vdd} 6.04n 0)
xmc mc_source 0 0 vdd vdd mc sky130_fd_sc_hd__inv_2

* wiring between the blocks, and the output buffer's input on D1 Q and ph0
cw_out out 0 10f
cw_d1 d1 0 10f
cw_d1b d1b 0 10f
cw_hold hold 0 10f
cw_hold2 hold2 0 10f
cw_odd odd 0 5f
cw_d1qp d1qp 0 7f
cw_d1qn d1qn 0 7f
cw_ph0 ph0 0 5f

* program counter on out, d1 and d1b; it releases the prescaler
* Its own mc goes to a wire alone, since the bench holds the mux's.
xcount vdd 0 out p0 p1 p2 s0 s1 pre_p0 pre_p1 pre_p2 pre_s0 pre_s1 ref rst d1 d1b mc_count fb cntclk
+ hold hold2 odd pcount
cw_mc_count mc_count 0 5f
xpfd fb high high 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
cw_fb fb 0 10f
xcnt cntclk 0 0 vdd vdd cntclk_bar sky130_fd_sc_hd__inv_1

* P = 6 and S = 0, and the same first count
xp0 low 0 0 vdd vdd p0 sky130_fd_sc_hd__inv_1
xp1 high 0 0 vdd vdd p1 sky130_fd_sc_hd__inv_1
xp2 low 0 0 vdd vdd p2 sky130_fd_sc_hd__inv_1
xs0 high 0 0 vdd vdd s0 sky130_fd_sc_hd__inv_1
xs1 high 0 0 vdd vdd s1 sky130_fd_sc_hd__inv_1
xpre_p0 low 0 0 vdd vdd pre_p0 sky130_fd_sc_hd__inv_1
xpre_p1 high 0 0 vdd vdd pre_p1 sky130_fd_sc_hd__inv_1
xpre_p2 low 0 0 vdd vdd pre_p2 sky130_fd_sc_hd__inv_1
xpre_s0 high 0 0 vdd vdd pre_s0 sky130_fd_sc_hd__inv_1
xpre_s1 high 0 0 vdd vdd pre_s1 sky130_fd_sc_hd__inv_1

* held until 3 ns, then released at the reference edge at 3.5 ns
* The counter's release flip-flops have no static clear and leave the operating point released, so rst
* stays high for a few D1 cycles after d1 starts (0.7 ns at 2.20 GHz). Released at 1.5 ns, rel2 was
* still high at 2.20 GHz and hold fell twice.
vrst rst_source 0 pwl(0 0 2.95n 0 3n {vdd})
xrst rst_source 0 0 vdd vdd rst sky130_fd_sc_hd__inv_4
vref ref_source 0 pwl(0 {vdd} 3.45n {vdd} 3.5n 0)
xref ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4
cw_ref ref 0 20f

.option method=trap klu rshunt=1e10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* the mux stepping every period at 2.70 GHz
tran 2p 31.5n 0 18p
let tank = v(p) - v(n)
wrdata prescaler_step.txt tank out hold mc ph0 d1 d1b

* The other runs alter the sources in place: a reset would expand the kit's subcircuits again, about
* 30 s of CPU each at tt.
* the divide-by-4 alone at 2.20 GHz, mc held low
let supply = v(vdd)[0]
alter @vmc[pwl] = [ 0 $&supply 6n $&supply 6.04n $&supply ]
alter @vsp[sin] = [ 1.2 0.4 2.2e9 0 0 0 ]
alter @vsn[sin] = [ 1.2 0.4 2.2e9 0 0 180 ]
tran 2p 46.5n 0 20p
let tank = v(p) - v(n)
wrdata prescaler_low.txt tank out hold mc ph0 d1 d1b

* and at 3.05 GHz
alter @vsp[sin] = [ 1.2 0.4 3.05e9 0 0 0 ]
alter @vsn[sin] = [ 1.2 0.4 3.05e9 0 0 180 ]
tran 2p 34.5n 0 16p
let tank = v(p) - v(n)
wrdata prescaler_high.txt tank out hold mc ph0 d1 d1b
.endc
.end
