Echlo MASH 1-1-1 in d_cosim: 100 MHz fb from kit inverters, codes out through kit inverters

vdd vdd 0 {vdd}

* fb clock: 100 MHz pulse through two kit inverters
vfbsource fb_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
xfb1 fb_source 0 0 vdd vdd fb_bar sky130_fd_sc_hd__inv_2
xfb2 fb_bar 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
cw_fb fb 0 10f

* reset released at 22 ns, between edges
vrstsource rst_source 0 pwl(0 {vdd} 22n {vdd} 22.1n 0)
xrst rst_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_2
cw_rst_n rst_n 0 5f

* threshold bridges at vdd/2
abridge [fb rst_n] [fb_digital rst_digital] threshold
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12

* modulator, compiled by the control block below (frac 367002 = 0.35, n_int 0, no dither)
* The output delay is the kit dfrtp_1 clock-to-Q at this corner's supply (see cosim.py).
.model mash_model d_cosim simulation="ivlng" sim_args=["mash_cosim.vvp"]
+ delay={vdd < 1.75 ? 0.69e-9 : (vdd > 1.85 ? 0.21e-9 : 0.33e-9)}
amash [fb_digital rst_digital] [p2_digital p1_digital p0_digital s1_digital s0_digital] mash_model

* code drivers: 100 ps edges into two kit inverters a bit
adriver [p2_digital p1_digital p0_digital s1_digital s0_digital] [p2_drive p1_drive p0_drive s1_drive s0_drive]
+ driver
.model driver dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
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

* counter inputs: route to the counter and its load latches (two TSPC gates, about 4 fF)
cw_p2 p2 0 10f
cw_p1 p1 0 10f
cw_p0 p0 0 10f
cw_s1 s1 0 10f
cw_s0 s0 0 10f
cin_p2 p2 0 4f
cin_p1 p1 0 4f
cin_p0 p0 0 4f
cin_s1 s1 0 4f
cin_s0 s0 0 4f

.control
set num_threads=1
option method=trap

* compile in the run folder ($ROOT is the project's root under signoff)
shell python3 $ROOT/benches/loop/cosim.py compile . --frac 367002 > compile.log

* 40 fb cycles, 10 ps steps so the fb bridge places an edge within 10 ps
tran 10p 405n 0 10p

let supply = v(vdd)[0]
let half = supply/2
let low = supply*0.2
let high = supply*0.8
meas tran fb_first when v(fb)=$&half rise=1
meas tran s0_rise when v(s0)=$&half rise=1
meas tran s0_fall when v(s0)=$&half fall=1
meas tran s0_drive_rise when v(s0_drive)=$&half rise=1
meas tran s0_rise_start when v(s0)=$&low rise=1
meas tran s0_rise_end when v(s0)=$&high rise=1

* delay from the fb edge before each crossing
let rise_delay = s0_rise - fb_first - 10n*floor((s0_rise - fb_first)/10n)
let fall_delay = s0_fall - fb_first - 10n*floor((s0_fall - fb_first)/10n)
let inverter_delay = s0_rise - s0_drive_rise
let rise_time = s0_rise_end - s0_rise_start
let rise_delay_ns = rise_delay*1e9
let fall_delay_ns = fall_delay*1e9
let inverter_delay_ps = inverter_delay*1e12
let rise_time_ps = rise_time*1e12
echo "code_rise_delay_ns = $&rise_delay_ns"
echo "code_fall_delay_ns = $&fall_delay_ns"
echo "inverter_pair_delay_ps = $&inverter_delay_ps"
echo "code_rise_time_ps = $&rise_time_ps"

* code bits at the counter input: p2 stays high (P - 1 is 5 to 7), the others toggle
meas tran level_p2 avg v(p2) from=22n to=405n
meas tran swing_p1 pp v(p1) from=22n to=405n
meas tran swing_p0 pp v(p0) from=22n to=405n
meas tran swing_s1 pp v(s1) from=22n to=405n
meas tran swing_s0 pp v(s0) from=22n to=405n

* the modulator's own log
shell python3 $ROOT/benches/loop/cosim.py summary mash_cosim.log
.endc
.end
