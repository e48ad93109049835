Echlo loop bring-up b: transistor pump and filter, ideal PFD, behavioural oscillator and dividers
.include $ROOT/benches/models/vco_div_behav.sp
.include $ROOT/benches/models/pfd_ideal.sp

vdd vdd 0 {vdd}

* bias, powered up from the start; the outputs other than the pump's are sunk to vss
vpd_source pd_source 0 {vdd}
xpd pd_source 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
xbias vdd 0 pd ib_vco ib_d1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_cp ib_ob ib_lor tref bias
vib_vco ib_vco 0 0
vib_d1 ib_d1 0 0
vib_d2 ib_d2 0 0
vib_c0 ib_c0 0 0
vib_c1 ib_c1 0 0
vib_c2 ib_c2 0 0
vib_c3 ib_c3 0 0
vib_c4 ib_c4 0 0
vib_c5 ib_c5 0 0
vib_ob ib_ob 0 0

* reference, 100 MHz through kit inverters, first edge near 10 ns
vref_source ref_source 0 pulse(0 {vdd} 9.9n 100p 100p 4.9n 10n)
xref1 ref_source 0 0 vdd vdd ref_bar sky130_fd_sc_hd__inv_2
xref2 ref_bar 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2

* detector, ideal, enabled from the start
ven_source en_source 0 0
xen en_source 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
xpfd vdd 0 ref fb up_ideal dn_ideal upb_ideal dnb_ideal updn en pfd_ideal

* pump switch drivers, kit inverter pairs
xup1 up_ideal 0 0 vdd vdd up_bar sky130_fd_sc_hd__inv_1
xup2 up_bar 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
xupb1 upb_ideal 0 0 vdd vdd upb_bar sky130_fd_sc_hd__inv_1
xupb2 upb_bar 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xdn1 dn_ideal 0 0 vdd vdd dn_bar sky130_fd_sc_hd__inv_1
xdn2 dn_bar 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
xdnb1 dnb_ideal 0 0 vdd vdd dnb_bar sky130_fd_sc_hd__inv_1
xdnb2 dnb_bar 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2

* pump at code 13 (3.55 uA x 30 = 106.5 uA), enabled, not forced
* Each control comes from a source through a kit inverter, so a bit is set by a low source.
vi0_source i0_source 0 0
vi1_source i1_source 0 {vdd}
vi2_source i2_source 0 0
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

* filter, with the varactors' 0.6 pF at vctrl
xlpf 0 vcp vctrl lpf
cvaractor vctrl 0 0.6p

* oscillator and dividers
* Locked, fb lags the reference by the bleed's 1.2 ns. The first fb edge comes at 10.2 ns,
* 1 ns ahead of that, while vctrl starts 30 mV above its locked 0.85 V.
xvco vdd 0 vctrl p0 p1 p2 s0 s1 fb vco_div_behav f0=2.635e9 kvco=75e6 fnom=2.635e9 tfirst=10.2n
.ic v(vcp)=0.88 v(xlpf.zero)=0.88 v(vctrl)=0.88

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
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell python3 $ROOT/benches/loop/cosim.py compile . --frac 367002 --n-int 1 > compile.log

* 50 steps a reference cycle
* chgtol is lowered so that the charge of a few fF on a switching node sets the step at each edge.
tran 10p 3u 0 200p

wrdata wave.txt v(ref) v(fb) v(vctrl) i(vdd)
let supply = v(vdd)[0]
shell python3 $ROOT/benches/loop/measure.py --wave wave.txt --mash mash_cosim.log --nint 26 --frac 0.35 --fref 100e6 --vdd $&supply --plot lock.png
meas tran vctrl_final_v avg v(vctrl) from=2.9u to=3u
.endc
.end
