Echlo charge pump: UP, DN and bleed currents over the control range and code; ripple at lock

vdd vdd 0 {vdd}

* pump output held through a real source
vhold hold 0 dc 0.85
rhold hold out 100

* amplifier bias as the bias block gives it
iib vdd ib dc 20u

* static controls through kit inverters
vupsrc upsrc 0 dc 0
xui1 upsrc 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xui2 upb 0 0 vdd vdd up sky130_fd_sc_hd__inv_2
vdnsrc dnsrc 0 dc 0
xdi1 dnsrc 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2
xdi2 dnb 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2
ven ensrc 0 dc 0
xei ensrc 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
vforce forcesrc 0 dc {vdd}
xfi forcesrc 0 0 vdd vdd force sky130_fd_sc_hd__inv_1
vforcelow forcelowsrc 0 dc {vdd}
xfli forcelowsrc 0 0 vdd vdd force_low sky130_fd_sc_hd__inv_1
vforcehigh forcehighsrc 0 dc {vdd}
xfhi forcehighsrc 0 0 vdd vdd force_high sky130_fd_sc_hd__inv_1
vb0 b0src 0 dc {vdd}
vb1 b1src 0 dc {vdd}
vb2 b2src 0 dc {vdd}
vb3 b3src 0 dc {vdd}
vb4 b4src 0 dc {vdd}
xbi0 b0src 0 0 vdd vdd i0 sky130_fd_sc_hd__inv_1
xbi1 b1src 0 0 vdd vdd i1 sky130_fd_sc_hd__inv_1
xbi2 b2src 0 0 vdd vdd i2 sky130_fd_sc_hd__inv_1
xbi3 b3src 0 0 vdd vdd i3 sky130_fd_sc_hd__inv_1
xbi4 b4src 0 0 vdd vdd i4 sky130_fd_sc_hd__inv_1

xcp vdd 0 up dn upb dnb out en i0 i1 i2 i3 i4 force vmid ib force_low force_high cp

* at lock, code 13: PFD, pump and filter, fb 1.2 ns behind ref so the up pulse covers the bleed
vddl vddl 0 {vdd}
iibl vddl ibl dc 20u
vrefsrc refsrc 0 pulse(0 {vdd} 5n 60p 60p 4.94n 10n)
xri1 refsrc 0 0 vdd vdd refb sky130_fd_sc_hd__inv_1
xri2 refb 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
vfbsrc fbsrc 0 pulse(0 {vdd} 6.2n 60p 60p 1.14n 10n)
xfi1 fbsrc 0 0 vdd vdd fbb sky130_fd_sc_hd__inv_1
xfi2 fbb 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2
xpfd vdd 0 ref fb upl dnl upbl dnbl updn vdd pfd
xlock updn 0 0 vdd vdd updnb sky130_fd_sc_hd__inv_1
xcpl vddl 0 upl dnl upbl dnbl vcp vdd vdd 0 vdd vdd 0 0 vmidl ibl 0 0 cp
xlpf 0 vcp vctrl lpf
* varactor load of the oscillator
xcvar vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
.ic v(vcp)=0.85 v(xlpf.zero)=0.85 v(vctrl)=0.85
* The filter has no DC path, so the DC analyses hold vcp and vctrl here; the transient opens both to 1 TOhm.
* Holding vcp alone let a gmin-stepping iterate put a huge voltage across R3 at the slow corner.
vlockhold lockhold 0 dc 0.85
rlockhold lockhold vcp 1k
rctrlhold lockhold vctrl 1k

.control
set num_threads=1

* supply value for the control sources
op
let vsupply = v(vdd)
set vhi = "$&vsupply"

* code 0, 13, 31 (sources drive inverters, so a bit is set by a low source)
foreach code 0 13 31
  if $code = 0
    alter vb0 dc=$vhi
    alter vb1 dc=$vhi
    alter vb2 dc=$vhi
    alter vb3 dc=$vhi
    alter vb4 dc=$vhi
  end
  if $code = 13
    alter vb0 dc=0
    alter vb1 dc=$vhi
    alter vb2 dc=0
    alter vb3 dc=0
    alter vb4 dc=$vhi
  end
  if $code = 31
    alter vb0 dc=0
    alter vb1 dc=0
    alter vb2 dc=0
    alter vb3 dc=0
    alter vb4 dc=0
  end

* idle, UP on, DN on
  alter vupsrc dc=0
  alter vdnsrc dc=0
  dc vhold 0.3 1.4 0.275
  set pidle = $curplot
  alter vupsrc dc=$vhi
  dc vhold 0.3 1.4 0.275
  set pup = $curplot
  alter vupsrc dc=0
  alter vdnsrc dc=$vhi
  dc vhold 0.3 1.4 0.275
  set pdn = $curplot
  alter vdnsrc dc=0

  let iup = ({$pup}.vhold#branch - {$pidle}.vhold#branch)*1e6
  let idn = ({$pidle}.vhold#branch - {$pdn}.vhold#branch)*1e6
  let ibleed = -{$pidle}.vhold#branch*1e6
  let mis = 200*(iup - idn)/(iup + idn)
  let ratio = ibleed/idn
  foreach vo 030 085 140
    if $vo = 030
      let k = 0
    end
    if $vo = 085
      let k = 2
    end
    if $vo = 140
      let k = 4
    end
    let a = iup[k]
    let b = idn[k]
    let c = mis[k]
    let d = ibleed[k]
    let e = ratio[k]
    echo "i_up_ua_c{$code}_v$vo = $&a"
    echo "i_dn_ua_c{$code}_v$vo = $&b"
    echo "mismatch_pct_c{$code}_v$vo = $&c"
    echo "bleed_ua_c{$code}_v$vo = $&d"
    echo "bleed_ratio_c{$code}_v$vo = $&e"
  end

* extremes of the mismatch over the whole range, 0.275 V steps
  let hi = vecmax(mis)
  let lo = vecmin(mis)
  echo "mismatch_max_pct_c$code = $&hi"
  echo "mismatch_min_pct_c$code = $&lo"
end

* leakage at out with en low, code 31, force low
alter ven dc=$vhi
dc vhold 0.3 1.4 0.55
let leak = -i(vhold)*1e9
let l030 = leak[0]
let l085 = leak[1]
let l140 = leak[2]
echo "leak_na_v030 = $&l030"
echo "leak_na_v085 = $&l085"
echo "leak_na_v140 = $&l140"

* force: vmid open, then out held at 0.3 V through the switch
op
let vm = v(vmid)
echo "vmid_v = $&vm"
set vmopen = "$&vm"
alter vforce dc=0
alter vhold dc=0.3
op
let rforce = ($vmopen - 0.3)/i(vhold)/1k
echo "force_kohm = $&rforce"
alter vforce dc=$vhi
alter vhold dc=0.85
alter ven dc=0

* lock transient, code 13
alter rlockhold = 1e12
alter rctrlhold = 1e12
option method=trap
tran 20p 250n 0 20p
let t1 = 234n
let t2 = 244n
meas tran up_width trig v(upl) val=0.9 td=$&t1 rise=1 targ v(upl) val=0.9 td=$&t1 fall=1
meas tran dn_width trig v(dnl) val=0.9 td=$&t1 rise=1 targ v(dnl) val=0.9 td=$&t1 fall=1
meas tran vc_start find v(vctrl) at=$&t1
meas tran vc_end find v(vctrl) at=$&t2
let slope = (vc_end - vc_start)/(t2 - t1)
let vdet = v(vctrl) - slope*time
meas tran vdet_max max vdet from=$&t1 to=$&t2
meas tran vdet_min min vdet from=$&t1 to=$&t2
let ripple = (vdet_max - vdet_min)*1e3
let drift = (vc_end - vc_start)*1e3
echo "vctrl_ripple_mv = $&ripple"
echo "vctrl_drift_mv_per_cycle = $&drift"
meas tran vcp_max max v(vcp) from=$&t1 to=$&t2
meas tran vcp_min min v(vcp) from=$&t1 to=$&t2
let vcpr = (vcp_max - vcp_min)*1e3
echo "vcp_ripple_mv = $&vcpr"
let track = abs(v(xcpl.rep) - v(vcp))
meas tran rep_error_max max track from=$&t1 to=$&t2
meas tran rep_error_avg avg track from=$&t1 to=$&t2
meas tran supply_avg avg i(vddl) from=$&t1 to=$&t2
let supply = -supply_avg*1e6
echo "cp_supply_ua = $&supply"
.endc
.end
