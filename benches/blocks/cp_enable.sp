Echlo charge pump: current after en rises, leakage with en low, force levels and their settling on the filter

vdd vdd 0 {vdd}

* output held through a real source and a kit transmission gate, opened for the settling run
* The hold is stiff (about 40 Ohm at slow), so out moves only millivolts when a source switches to it.
vhold hold 0 dc 0.85
rhold hold held 10
vgrip gripdc 0 dc 0
vgript gripsrc gripdc dc 0 pwl(0 0 40n 0 40.1n {vdd})
xgi gripsrc 0 0 vdd vdd grip sky130_fd_sc_hd__inv_2
xgib grip 0 0 vdd vdd gripb sky130_fd_sc_hd__inv_2
xgn held grip out 0 sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=10 ad=29 as=34.8 pd=206 ps=247
xgp held gripb out vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=20 ad=58 as=63.8 pd=406 ps=447

* amplifier bias as the bias block gives it
iib vdd ib dc 20u

* controls through kit inverters (a low source asserts)
* A source in series with each force and with the hold's gate moves only in the settling run, after 12 ns.
vupsrc upsrc 0 dc 0
xui1 upsrc 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xui2 upb 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
vdnsrc dnsrc 0 dc 0
xdi1 dnsrc 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
xdi2 dnb 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
ven ensrc 0 dc 0
xei ensrc 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
vforce forcedc 0 dc {vdd}
vforcet forcesrc forcedc dc 0 pwl(0 0 100n 0 100.1n {vdd})
xfi forcesrc 0 0 vdd vdd force sky130_fd_sc_hd__inv_1
vforcelow forcelowdc 0 dc {vdd}
vforcelowt forcelowsrc forcelowdc dc 0 pwl(0 0 100n 0 100.1n {-vdd} 10.34u {-vdd} 10.3401u 0)
xfli forcelowsrc 0 0 vdd vdd force_low sky130_fd_sc_hd__inv_1
vforcehigh forcehighdc 0 dc {vdd}
vforcehight forcehighsrc forcehighdc dc 0 pwl(0 0 10.34u 0 10.3401u {-vdd})
xfhi forcehighsrc 0 0 vdd vdd force_high sky130_fd_sc_hd__inv_1
vb0 b0src 0 dc 0
vb1 b1src 0 dc 0
vb2 b2src 0 dc 0
vb3 b3src 0 dc 0
vb4 b4src 0 dc 0
xbi0 b0src 0 0 vdd vdd i0 sky130_fd_sc_hd__inv_1
xbi1 b1src 0 0 vdd vdd i1 sky130_fd_sc_hd__inv_1
xbi2 b2src 0 0 vdd vdd i2 sky130_fd_sc_hd__inv_1
xbi3 b3src 0 0 vdd vdd i3 sky130_fd_sc_hd__inv_1
xbi4 b4src 0 0 vdd vdd i4 sky130_fd_sc_hd__inv_1

xcp vdd 0 up dn upb dnb pout en i0 i1 i2 i3 i4 force vmid ib force_low force_high cp
vsense out pout dc 0
xlpf 0 out vctrl lpf

.control
set num_threads=1

* supply value for the control sources
op
let vsupply = v(vdd)
set vhi = "$&vsupply"
let half = vsupply/2
set vhalf = "$&half"

* supply at code 13, idle, with en high and low, and while forcing
alter vb1 dc=$vhi
alter vb4 dc=$vhi
op
let supply = -i(vdd)*1e6
echo "supply_en_high_ua = $&supply"
alter ven dc=$vhi
op
let supply = -i(vdd)*1e6
echo "supply_en_low_ua = $&supply"
alter vforcelow dc=0
op
let supply = -i(vdd)*1e6
echo "supply_forcing_ua = $&supply"
alter vforcelow dc=$vhi
alter vb1 dc=0
alter vb4 dc=0

* leakage into out with en low at code 31, idle and with up and dn both held high
dc vhold 0.3 1.4 0.55
let leak = i(vsense)*1e9
let l030 = leak[0]
let l085 = leak[1]
let l140 = leak[2]
echo "leak_na_v030 = $&l030"
echo "leak_na_v085 = $&l085"
echo "leak_na_v140 = $&l140"
alter vupsrc dc=$vhi
alter vdnsrc dc=$vhi
dc vhold 0.3 1.4 0.55
let leak = i(vsense)*1e9
let l030 = leak[0]
let l085 = leak[1]
let l140 = leak[2]
echo "leak_held_na_v030 = $&l030"
echo "leak_held_na_v085 = $&l085"
echo "leak_held_na_v140 = $&l140"
alter vupsrc dc=0
alter vdnsrc dc=0

* UP, then DN, held on while en rises at 2 ns: error of the pump's own current against en held high
alter vhold dc=0.85
alter vupsrc dc=$vhi
alter ven dc=0
op
let steady = i(vsense)
set steadyv = "$&steady"
alter ven dc=$vhi
alter @ven[pulse] = [ $vhi 0 2n 60p 60p 1 2 ]
tran 10p 12n 0 10p
meas tran en_rise when v(en)=$vhalf rise=1
let t1 = en_rise + 1n
let t2 = en_rise + 2n
let t5 = en_rise + 5n
meas tran i1 find i(vsense) at=t1
meas tran i2 find i(vsense) at=t2
meas tran i5 find i(vsense) at=t5
let error = 100*(i1 - ($steadyv))/($steadyv)
echo "i_up_error_pct_1ns = $&error"
let error = 100*(i2 - ($steadyv))/($steadyv)
echo "i_up_error_pct_2ns = $&error"
let error = 100*(i5 - ($steadyv))/($steadyv)
echo "i_up_error_pct_5ns = $&error"
let steady = abs($steadyv)*1e6
echo "i_up_set_ua = $&steady"
alter vupsrc dc=0
destroy all

alter vdnsrc dc=$vhi
alter ven dc=0
op
let steady = i(vsense)
set steadyv = "$&steady"
alter ven dc=$vhi
alter @ven[pulse] = [ $vhi 0 2n 60p 60p 1 2 ]
tran 10p 12n 0 10p
meas tran en_rise when v(en)=$vhalf rise=1
let t1 = en_rise + 1n
let t2 = en_rise + 2n
let t5 = en_rise + 5n
meas tran i1 find i(vsense) at=t1
meas tran i2 find i(vsense) at=t2
meas tran i5 find i(vsense) at=t5
let error = 100*(i1 - ($steadyv))/($steadyv)
echo "i_dn_error_pct_1ns = $&error"
let error = 100*(i2 - ($steadyv))/($steadyv)
echo "i_dn_error_pct_2ns = $&error"
let error = 100*(i5 - ($steadyv))/($steadyv)
echo "i_dn_error_pct_5ns = $&error"
let steady = abs($steadyv)*1e6
echo "i_dn_set_ua = $&steady"
alter vdnsrc dc=0
destroy all

* force levels with en low: out held at two points 10 mV apart near each level, the level where no current
* flows and the force's resistance, switch and ladder
alter vforcelow dc=0
let guess = $vhi*13/36
set guessv = "$&guess"
alter vhold dc=$guessv
op
let current = i(vsense)
set currentv = "$&current"
let outside = v(out)
set outsidev = "$&outside"
let guess = $guessv + 0.01
set guessv2 = "$&guess"
alter vhold dc=$guessv2
op
let resistance = (v(out) - ($outsidev))/(i(vsense) - ($currentv))
let level = $outsidev - ($currentv)*resistance
let ratio = level/$vhi
let kohm = resistance/1k
echo "vlow_v = $&level"
echo "vlow_ratio = $&ratio"
echo "force_low_kohm = $&kohm"
set vlow = "$&level"
alter vforcelow dc=$vhi

alter vforce dc=0
let guess = $vhi*17/36
set guessv = "$&guess"
alter vhold dc=$guessv
op
let current = i(vsense)
set currentv = "$&current"
let outside = v(out)
set outsidev = "$&outside"
let guess = $guessv + 0.01
set guessv2 = "$&guess"
alter vhold dc=$guessv2
op
let resistance = (v(out) - ($outsidev))/(i(vsense) - ($currentv))
let level = $outsidev - ($currentv)*resistance
let ratio = level/$vhi
let kohm = resistance/1k
echo "vmid_v = $&level"
echo "vmid_ratio = $&ratio"
echo "force_mid_kohm = $&kohm"
set vmid = "$&level"
alter vforce dc=$vhi

alter vforcehigh dc=0
let guess = $vhi*21/36
set guessv = "$&guess"
alter vhold dc=$guessv
op
let current = i(vsense)
set currentv = "$&current"
let outside = v(out)
set outsidev = "$&outside"
let guess = $guessv + 0.01
set guessv2 = "$&guess"
alter vhold dc=$guessv2
op
let resistance = (v(out) - ($outsidev))/(i(vsense) - ($currentv))
let level = $outsidev - ($currentv)*resistance
let ratio = level/$vhi
let kohm = resistance/1k
echo "vhigh_v = $&level"
echo "vhigh_ratio = $&ratio"
echo "force_high_kohm = $&kohm"
set vhigh = "$&level"
alter vforcehigh dc=$vhi

let step = ($vmid - $vlow)*1000
echo "step_low_mv = $&step"
let step = ($vhigh - $vmid)*1000
echo "step_high_mv = $&step"

* settling on the whole filter from vmid: force_low for the logic's wait of 1024 reference periods from
* 100 ns, then force_high for as long; the gate that holds out opens at 40 ns
alter vhold dc=$vmid
alter vforce dc=0
alter @ven[pulse] = [ $vhi $vhi 0 1n 1n 1 2 ]
tran 10n 20.6u 0 20n
meas tran vc_low_half find v(vctrl) at=5.22u
meas tran vc_low find v(vctrl) at=10.34u
meas tran vc_high find v(vctrl) at=20.58u
meas tran c1_high find v(xlpf.zero) at=20.58u
let error = (vc_low_half - $vlow)*1000
echo "settle_low_half_mv = $&error"
let error = (vc_low - $vlow)*1000
echo "settle_low_mv = $&error"
let error = (vc_high - $vhigh)*1000
echo "settle_high_mv = $&error"
let error = (c1_high - $vhigh)*1000
echo "settle_high_c1_mv = $&error"
.endc
.end
