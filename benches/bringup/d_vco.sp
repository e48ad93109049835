Echlo loop bring-up d: transistor oscillator, PFD, pump and filter, behavioural divider
.include $ROOT/benches/models/div_behav.sp

vdd vdd 0 {vdd}

* bias, powered up from the start; ib_vco feeds the oscillator, the dividers' outputs are sunk to vss
vpd_source pd_source 0 {vdd}
xpd pd_source 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
xbias vdd 0 pd ib_vco ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_cp ib_ob ib_lor tref bias
vib_d1 ib_d1 0 0
vib_d2 ib_d2 0 0
vib_c0 ib_c0 0 0
vib_c1 ib_c1 0 0
vib_c2 ib_c2 0 0
vib_c3 ib_c3 0 0
vib_c4 ib_c4 0 0
vib_c5 ib_c5 0 0
vib_ob ib_ob 0 0

* reference, 100 MHz through kit inverters
* The first edge comes at 21.98 ns, 0.38 ns ahead of the first fb edge at 22.36 ns. Locked, fb lags
* the reference by about 1.38 ns, so fb starts 1 ns ahead of its locked place.
vref_source ref_source 0 pulse(0 {vdd} 21.88n 100p 100p 4.9n 10n)
xref1 ref_source 0 0 vdd vdd ref_bar sky130_fd_sc_hd__inv_2
xref2 ref_bar 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2

* detector and oscillator enabled from the start; updn loaded as by the lock detector's flip-flop
ven_source en_source 0 0
xen en_source 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
xpfd vdd 0 ref fb up dn upb dnb updn en pfd
cupdn updn 0 2f

* pump at code 11 (3.55 uA x 28 = 99.4 uA); the code was chosen for the 80 MHz/V that the first oscillator gave
* Each control comes from a source through a kit inverter, so a bit is set by a low source.
vi0_source i0_source 0 0
vi1_source i1_source 0 0
vi2_source i2_source 0 {vdd}
vi3_source i3_source 0 0
vi4_source i4_source 0 {vdd}
vforce_source force_source 0 {vdd}
xi0 i0_source 0 0 vdd vdd i0 sky130_fd_sc_hd__inv_1
xi1 i1_source 0 0 vdd vdd i1 sky130_fd_sc_hd__inv_1
xi2 i2_source 0 0 vdd vdd i2 sky130_fd_sc_hd__inv_1
xi3 i3_source 0 0 vdd vdd i3 sky130_fd_sc_hd__inv_1
xi4 i4_source 0 0 vdd vdd i4 sky130_fd_sc_hd__inv_1
xforce force_source 0 0 vdd vdd force sky130_fd_sc_hd__inv_1
xcp vdd 0 up dn upb dnb vcp en i0 i1 i2 i3 i4 force vmid ib_cp 0 0 cp

* filter; the oscillator's varactors load vctrl themselves
xlpf 0 vcp vctrl lpf

* oscillator at band 12 (b2 and b3 set)
vb0_source b0_source 0 {vdd}
vb1_source b1_source 0 {vdd}
vb2_source b2_source 0 0
vb3_source b3_source 0 0
vb4_source b4_source 0 {vdd}
xb0 b0_source 0 0 vdd vdd b0 sky130_fd_sc_hd__inv_1
xb1 b1_source 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_1
xb2 b2_source 0 0 vdd vdd b2 sky130_fd_sc_hd__inv_1
xb3 b3_source 0 0 vdd vdd b3 sky130_fd_sc_hd__inv_1
xb4 b4_source 0 0 vdd vdd b4 sky130_fd_sc_hd__inv_1
xcoil 0 p n coil
xvco vdd 0 p n vctrl b0 b1 b2 b3 b4 en ib_vco tref vco
cw_p p 0 10f
cw_n n 0 10f

* start: a differential kick around the running common mode, vctrl 30 mV above its locked 0.98 V
.ic v(p)=0.585 v(n)=0.485
.ic v(vcp)=1.010 v(xlpf.zero)=1.010 v(vctrl)=1.010

* feedback divider, behavioural, counting the tank's cycles from its release at 12 ns
vdiv_rst_source div_rst_source 0 pwl(0 0 11.9n 0 12n {vdd})
xdiv_rst div_rst_source 0 0 vdd vdd div_rst sky130_fd_sc_hd__inv_1
xdiv vdd 0 p n p0 p1 p2 s0 s1 div_rst fb div_behav first=26 tlat=0.6n tbuf=97p

* modulator, N = 26.35 (n_int 1, frac 367002), released before the first fb edge
vrst_source rst_source 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
xrst rst_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__inv_1
.model threshold adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
amash_in [fb rst_n] [fb_digital rst_digital] threshold
* output delay: kit dfrtp_1 clock to Q at the corner's supply
.model mash_model d_cosim simulation="ivlng" sim_args=["mash_cosim.vvp"]
+ delay={vdd < 1.75 ? 0.69e-9 : (vdd > 1.85 ? 0.21e-9 : 0.33e-9)}
amash [fb_digital rst_digital] [p2_digital p1_digital p0_digital s1_digital s0_digital] mash_model
.model code_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
acodes [p2_digital p1_digital p0_digital s1_digital s0_digital] [p2 p1 p0 s1 s0] code_out

.option method=trap chgtol=1e-15
.save v(ref) v(fb) v(vctrl) i(vdd) v(vdd) v(p) v(n)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell python3 $ROOT/benches/loop/cosim.py compile . --frac 367002 --n-int 1 > compile.log

* about 50 steps a tank cycle
tran 1p 3u 0 7p

wrdata wave.txt v(ref) v(fb) v(vctrl) i(vdd)
let supply = v(vdd)[0]
shell python3 $ROOT/benches/loop/measure.py --wave wave.txt --mash mash_cosim.log --nint 26 --frac 0.35 --fref 100e6 --vdd $&supply --plot lock.png
meas tran vctrl_final_v avg v(vctrl) from=2.9u to=3u

* tank over the last 100 ns: 2.635 GHz in lock
let tank = v(p) - v(n)
meas tran tank_start when tank=0 rise=1 td=2.9u
meas tran tank_end when tank=0 rise=201 td=2.9u
let tank_ghz = 200/(tank_end - tank_start)/1e9
echo "tank_ghz = $&tank_ghz"
meas tran tank_peak_v max tank from=2.9u to=3u
.endc
.end
