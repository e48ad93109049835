Echlo div bench: prescaler and program counter from a CML stage at the oscillator's frequency, a new divide ratio every feedback period
.include $ROOT/benches/div/driver.sp
.include $ROOT/analog/top/prescaler.sp
.include $ROOT/analog/top/divider.sp

vdd vdd 0 {vdd}

* static controls: a low source sets a bit through its kit inverter
vlow low 0 0
vhigh high 0 {vdd}

* references from the bias block, its unused outputs sunk to ground
* The block's current follows the poly resistors as the CML loads do. Fixed 20 uA sources left D2 with 0.28 V
* of swing at ff and 125 C (doc/failures/div-restart-fixed-references.md). The operating point finds the block
* running, so the release needs no start-up time.
xbias vdd 0 low ib_vco ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_cp ib_ob ib_lor tref bias
vsink_vco ib_vco 0 0
vsink_cp ib_cp 0 0
vsink_ob ib_ob 0 0
vsink_lor ib_lor 0 0
vsink_tref tref 0 0
xen low 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

* clock: 2.665 GHz, the top of the oscillator's range, through the CML stage
* The oscillator has its own bench; here the count is judged at the shortest VCO period.
.param fvco = 2.665e9
vsp sps 0 sin(1.2 0.4 {fvco} 0 0 0)
vsn sns 0 sin(1.2 0.4 {fvco} 0 0 180)
rsp sps sp 50
rsn sns sn 50
xdrive vdd 0 sp sn p n div_driver

* divider under test
xdiv vdd 0 p n d1qp d1qn ph0 fb cntclk p0 p1 p2 s0 s1 pre_p0 pre_p1 pre_p2 pre_s0 pre_s1 ref rst en
+ ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 divider

* its loads: the output buffer's input on D1 Q and ph0, the PFD's flip-flop and the wire to
* the modulator on fb, the band search's first flip-flop on cntclk
cw_d1qp d1qp 0 7f
cw_d1qn d1qn 0 7f
cw_ph0 ph0 0 5f
xpfd fb high high 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
cw_fb fb 0 10f
xcnt cntclk 0 0 vdd vdd cntclk_bar sky130_fd_sc_hd__inv_1

* first count after release: 21, P = 6 and S = 3 (P - 1 = 5)
xpre_p0 low 0 0 vdd vdd pre_p0 sky130_fd_sc_hd__inv_1
xpre_p1 high 0 0 vdd vdd pre_p1 sky130_fd_sc_hd__inv_1
xpre_p2 low 0 0 vdd vdd pre_p2 sky130_fd_sc_hd__inv_1
xpre_s0 low 0 0 vdd vdd pre_s0 sky130_fd_sc_hd__inv_1
xpre_s1 low 0 0 vdd vdd pre_s1 sky130_fd_sc_hd__inv_1

* held until 1.5 ns, then released at the reference edge at 2 ns
vrst rst_source 0 pwl(0 0 1.45n 0 1.5n {vdd})
xrst rst_source 0 0 vdd vdd rst sky130_fd_sc_hd__inv_4
vref ref_source 0 pwl(0 {vdd} 1.95n {vdd} 2n 0)
xref ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__inv_4
cw_ref ref 0 20f
* the pattern generator's reset pulses low first, so its state is set before release
vrst_n rst_n_source 0 pwl(0 0 0.2n 0 0.25n {vdd} 1.45n {vdd} 1.5n 0)
xrst_n rst_n_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1

* divide-ratio pattern, clocked by fb (benches/div/div_pattern.sv, compiled below)
* Its output delay is the modulator's kit dfrtp_1 clock to Q at this corner's supply.
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
apattern_in [fb rst_n] [fb_digital rst_digital] threshold
.model pattern_model d_cosim simulation="ivlng" sim_args=["div_pattern.vvp"]
+ delay={vdd < 1.75 ? 0.69e-9 : (vdd > 1.85 ? 0.21e-9 : 0.33e-9)}
apattern [fb_digital rst_digital] [p2_digital p1_digital p0_digital s1_digital s0_digital] pattern_model
.model driver dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
adriver [p2_digital p1_digital p0_digital s1_digital s0_digital] [p2_drive p1_drive p0_drive s1_drive s0_drive]
+ driver

* codes to the counter through a kit inverter each, with the route
xp2 p2_drive 0 0 vdd vdd p2 sky130_fd_sc_hd__inv_2
xp1 p1_drive 0 0 vdd vdd p1 sky130_fd_sc_hd__inv_2
xp0 p0_drive 0 0 vdd vdd p0 sky130_fd_sc_hd__inv_2
xs1 s1_drive 0 0 vdd vdd s1 sky130_fd_sc_hd__inv_2
xs0 s0_drive 0 0 vdd vdd s0 sky130_fd_sc_hd__inv_2
cw_p2 p2 0 10f
cw_p1 p1 0 10f
cw_p0 p0 0 10f
cw_s1 s1 0 10f
cw_s0 s0 0 10f

* KLU, and rshunt for the operating point, which at fast failed gmin and source stepping without it. A 20 ps
* step limit took half the iterations of 7 ps; every edge moved by under 10 ps, the same for all
* (doc/failures/div-bench-cpu.md).
.option method=trap klu rshunt=1e10

.control
set num_threads=1
shell iverilog -g2012 -o div_pattern.vvp -s div_pattern $ROOT/benches/div/div_pattern.sv > compile.log

* the first count and eleven judged periods, 306 VCO cycles after release
tran 2p 121n 0 20p

* one table for the measurement
let supply = v(vdd)[0]
let tank = v(p) - v(n)
let sel0 = v(xdiv.xpre.xmux.sel0)
let sel1 = v(xdiv.xpre.xmux.sel1)
let sel2 = v(xdiv.xpre.xmux.sel2)
let sel3 = v(xdiv.xpre.xmux.sel3)
let ph1 = v(xdiv.xpre.ph1)
let ph2 = v(xdiv.xpre.ph2)
let ph3 = v(xdiv.xpre.ph3)
let d1 = v(xdiv.d1)
let d1b = v(xdiv.d1b)
set wr_singlescale
set wr_vecnames
wrdata div_wave.txt tank fb p0 p1 p2 s0 s1 sel0 sel1 sel2 sel3 ph0 ph1 ph2 ph3 d1 d1b

* every fb period after release against 4P - S of the codes latched for it
shell python3 $ROOT/benches/div/measure.py div_wave.txt --vdd $&supply --release 2e-9 --table div_periods.txt
.endc
.end
