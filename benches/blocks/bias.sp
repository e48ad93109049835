Echlo bias: output currents over supply, total current, start-up from a ramp, power-down

vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vpdsrc pdsrc 0 dc {vdd} pwl(0 {vdd} 30u {vdd} 30.1u 0 40u 0 40.1u {vdd})
xpdi pdsrc 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

xbias vdd 0 pd o_vco o_d1 o_d2 o_c0 o_c1 o_c2 o_c3 o_c4 o_c5 o_cp o_ob bias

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
  foreach o vco d1 d2 c0 c1 c2 c3 c4 c5 cp ob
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
  echo "supply_ua_v$s = $&total"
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
.endc
.end
