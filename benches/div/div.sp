Echlo div bench: LC oscillator, prescaler and program counter, a new divide ratio every feedback period
.include $ROOT/analog/top/prescaler.sp
.include $ROOT/analog/top/divider.sp

vdd vdd 0 {vdd}

* static controls: a low source sets a bit through its kit inverter
vlow low 0 0
vhigh high 0 {vdd}

* bias, powered up from the start; the pump's and the output buffer's references sunk
xpd high 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
xbias vdd 0 pd ib_vco ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_cp ib_ob bias
vib_cp ib_cp 0 0
vib_ob ib_ob 0 0

* oscillator at a held vctrl, in the band that puts it near 2.63 GHz at this corner
* (doc/tables/vco_tuning_tt.csv and the char_vco runs at slow and fast: bands 12, 7 and 18 at 0.95 V)
.param band = {vdd < 1.75 ? 7 : (vdd > 1.85 ? 18 : 12)}
vband0 band0 0 {vdd*(1 - (floor(band/1) - 2*floor(band/2)))}
vband1 band1 0 {vdd*(1 - (floor(band/2) - 2*floor(band/4)))}
vband2 band2 0 {vdd*(1 - (floor(band/4) - 2*floor(band/8)))}
vband3 band3 0 {vdd*(1 - (floor(band/8) - 2*floor(band/16)))}
vband4 band4 0 {vdd*(1 - (floor(band/16) - 2*floor(band/32)))}
xb0 band0 0 0 vdd vdd b0 sky130_fd_sc_hd__inv_1
xb1 band1 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_1
xb2 band2 0 0 vdd vdd b2 sky130_fd_sc_hd__inv_1
xb3 band3 0 0 vdd vdd b3 sky130_fd_sc_hd__inv_1
xb4 band4 0 0 vdd vdd b4 sky130_fd_sc_hd__inv_1
xen low 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
vctrl vctrl 0 0.95
xcoil 0 p n coil
xvco vdd 0 p n vctrl b0 b1 b2 b3 b4 en ib_vco vco
cw_p p 0 10f
cw_n n 0 10f
.ic v(p)=1.08 v(n)=0.98

* divider under test
xdiv vdd 0 p n d1qp d1qn ph0 fb lorclk p0 p1 p2 s0 s1 pre0 pre1 pre2 rst en
+ ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 divider

* its loads: the output buffer's input on D1 Q and ph0, the PFD's flip-flop and the wire to
* the modulator on fb, the loss-of-reference detector's gate on lorclk
cw_d1qp d1qp 0 7f
cw_d1qn d1qn 0 7f
cw_ph0 ph0 0 5f
xpfd fb high high 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
cw_fb fb 0 10f
xlor lorclk 0 0 vdd vdd lorclk_bar sky130_fd_sc_hd__inv_1

* first count after release: 6
xpre0 high 0 0 vdd vdd pre0 sky130_fd_sc_hd__inv_1
xpre1 low 0 0 vdd vdd pre1 sky130_fd_sc_hd__inv_1
xpre2 low 0 0 vdd vdd pre2 sky130_fd_sc_hd__inv_1

* reset: the dividers are released at 12 ns, once the oscillator has started
vrst rst_source 0 pwl(0 0 11.9n 0 12n {vdd})
xrst rst_source 0 0 vdd vdd rst sky130_fd_sc_hd__inv_4
* the pattern generator's reset pulses low first, so its state is set before release
vrst_n rst_n_source 0 pwl(0 0 1n 0 1.1n {vdd} 11.9n {vdd} 12n 0)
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

* codes to the counter through two kit inverters each, with the route
xp2a p2_drive 0 0 vdd vdd p2_bar sky130_fd_sc_hd__inv_2
xp2b p2_bar 0 0 vdd vdd p2 sky130_fd_sc_hd__inv_2
xp1a p1_drive 0 0 vdd vdd p1_bar sky130_fd_sc_hd__inv_2
xp1b p1_bar 0 0 vdd vdd p1 sky130_fd_sc_hd__inv_2
xp0a p0_drive 0 0 vdd vdd p0_bar sky130_fd_sc_hd__inv_2
xp0b p0_bar 0 0 vdd vdd p0 sky130_fd_sc_hd__inv_2
xs1a s1_drive 0 0 vdd vdd s1_bar sky130_fd_sc_hd__inv_2
xs1b s1_bar 0 0 vdd vdd s1 sky130_fd_sc_hd__inv_2
xs0a s0_drive 0 0 vdd vdd s0_bar sky130_fd_sc_hd__inv_2
xs0b s0_bar 0 0 vdd vdd s0 sky130_fd_sc_hd__inv_2
cw_p2 p2 0 10f
cw_p1 p1 0 10f
cw_p0 p0 0 10f
cw_s1 s1 0 10f
cw_s0 s0 0 10f

* Sparse, not KLU: under KLU the fast run diverged inside the kit varactors' charge model on a 25 fs
* step forced by a code edge (doc/failures/div-klu-varactor-step.md); Sparse takes the same step.
.option method=trap sparse

.control
shell iverilog -g2012 -o div_pattern.vvp -s div_pattern $ROOT/benches/div/div_pattern.sv > compile.log

* 14 fb edges after release; 7 ps steps, about 54 a VCO cycle
tran 2p 158n 0 7p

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
shell python3 $ROOT/benches/div/measure.py div_wave.txt --vdd $&supply --release 12e-9 --table div_periods.txt
.endc
.end
