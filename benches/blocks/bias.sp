Echlo bias: output currents over supply, total current, start-up from a ramp, power-down

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vpdsrc pdsrc 0 dc {vdd} pwl(0 {vdd} 30u {vdd} 30.1u 0 40u 0 40.1u {vdd})
xpdi pdsrc 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

xbias vdd 0 pd o_vco o_d1 o_d2 o_c0 o_c1 o_c2 o_c3 o_c4 o_c5 o_cp o_ob o_lor o_tref bias

* each output into a consumer's diode-connected NMOS, current read by a zero source
.subckt load in vss
vm in d dc 0
xd d d vss vss sky130_fd_pr__nfet_01v8 w=5.4 l=1 ad=1.57 as=1.57 pd=11.4 ps=11.4
.ends load
xl_vco o_vco 0 load
xl_d1 o_d1 0 load
xl_d2 o_d2 0 load
xl_c0 o_c0 0 load
xl_c1 o_c1 0 load
xl_c2 o_c2 0 load
xl_c3 o_c3 0 load
xl_c4 o_c4 0 load
xl_c5 o_c5 0 load
xl_cp o_cp 0 load
xl_ob o_ob 0 load
xl_lor o_lor 0 load
* tap reference into a copy of the oscillator's ladder: 42.0 kOhm on a pfet_01v8_lvt diode
vm_tref o_tref tl dc 0
xl_tref tl tf 0 sky130_fd_pr__res_xhigh_po w=0.35 l=5.73
xl_foot 0 0 tf tf sky130_fd_pr__pfet_01v8_lvt w=100 l=2 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

.control
set num_threads=1

* supply value for the control sources
op
let vsupply = v(vdd)
set vhi = "$&vsupply"

* outputs at 1.71, 1.8 and 1.89 V
dc vsup 1.71 1.89 0.09
let k = 0
foreach s 171 180 189
  let imin = 1
  let imax = 0
  foreach o vco d1 d2 c0 c1 c2 c3 c4 c5 cp ob lor
    let i = i(v.xl_{$o}.vm)[k]
    if i < imin
      let imin = i
    end
    if i > imax
      let imax = i
    end
  end
  let lo = imin*1e6
  let hi = imax*1e6
  let cp = i(v.xl_cp.vm)[k]*1e6
  let vcp = v(o_cp)[k]
  let total = -i(vsup)[k]*1e6
  echo "ib_min_ua_v$s = $&lo"
  echo "ib_max_ua_v$s = $&hi"
  echo "ib_cp_ua_v$s = $&cp"
  echo "ib_cp_node_v_v$s = $&vcp"
  let tref = i(vm_tref)[k]*1e6
  let vtref = v(o_tref)[k]
  echo "supply_ua_v$s = $&total"
  echo "tref_ua_v$s = $&tref"
  echo "tref_node_v_v$s = $&vtref"
  let k = k + 1
end

* power-down
alter vpdsrc dc=0
op
let ipd = -i(vsup)*1e9
let opd = i(v.xl_cp.vm)*1e9
echo "pd_supply_na = $&ipd"
echo "pd_ib_cp_na = $&opd"
alter vpdsrc dc=$vhi

* start-up from a 10 us supply ramp, then power-down from 30 to 40 us (the sources' pwl)
option method=trap
tran 10n 60u 0 20n
meas tran ib_cp_ramp_ua find i(v.xl_cp.vm) at=25u
meas tran ib_cp_pd_ua find i(v.xl_cp.vm) at=39u
meas tran ib_cp_wake_ua find i(v.xl_cp.vm) at=59u
meas tran t_start when i(v.xl_cp.vm)=18u rise=1
meas tran t_wake when i(v.xl_cp.vm)=18u rise=1 td=40u
let wake_us = (t_wake - 40.05u)*1e6
echo "wake_us = $&wake_us"
* tap reference and oscillator bias at -40 and 125 C, last because the sweep leaves the temperature moved
dc temp -40 125 165
let tref_m40 = i(vm_tref)[0]*1e6
let tref_125 = i(vm_tref)[1]*1e6
let vco_m40 = i(v.xl_vco.vm)[0]*1e6
let vco_125 = i(v.xl_vco.vm)[1]*1e6
let cp_m40 = i(v.xl_cp.vm)[0]*1e6
let cp_125 = i(v.xl_cp.vm)[1]*1e6
echo "tref_ua_m40c = $&tref_m40"
echo "tref_ua_125c = $&tref_125"
echo "ib_vco_ua_m40c = $&vco_m40"
echo "ib_vco_ua_125c = $&vco_125"
echo "ib_cp_ua_m40c = $&cp_m40"
echo "ib_cp_ua_125c = $&cp_125"
.endc
.end
