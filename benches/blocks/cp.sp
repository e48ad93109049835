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

* at lock, code 16: PFD, pump and filter, fb 1.2 ns behind ref so the up pulse covers the bleed
vddl vddl 0 {vdd}
vddp vddp 0 {vdd}
iibl vddl ibl dc 20u
vrefsrc refsrc 0 pulse(0 {vdd} 5n 60p 60p 4.94n 10n)
xri1 refsrc 0 0 vddp vddp refb sky130_fd_sc_hd__inv_1
xri2 refb 0 0 vddp vddp ref sky130_fd_sc_hd__inv_2
vfbsrc fbsrc 0 pulse(0 {vdd} 6.2n 60p 60p 1.14n 10n)
xfi1 fbsrc 0 0 vddp vddp fbb sky130_fd_sc_hd__inv_1
xfi2 fbb 0 0 vddp vddp fb sky130_fd_sc_hd__inv_2
xpfd vddp 0 ref fb upl dnl upbl dnbl updn vddp pfd
xlock updn 0 0 vddp vddp updnb sky130_fd_sc_hd__inv_1
xcpl vddl 0 upl dnl upbl dnbl vcp vddl 0 0 0 0 vddl 0 vmidl ibl 0 0 cp
xlpf 0 vcp vctrl lpf
* varactor load of the oscillator
xcvar vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
.ic v(vcp)=0.85 v(xlpf.zero)=0.85 v(vctrl)=0.85
* The filter has no DC path, so the DC analyses hold vcp and vctrl here; the transient opens both to 1 TOhm.
* Holding vcp alone let a gmin-stepping iterate put a huge voltage across R3 at the slow corner.
vlockhold lockhold 0 dc 0.85
rlockhold lockhold vcp 1k
rctrlhold lockhold vctrl 1k

* 10 GOhm from each node of the idle force ladder to ground, reached by its flattened name. Without them the
* UP point at 0.85 V, code 27, fast settled with those nodes at -7 to 9 V and 6.8 mA into out
* (pump-dc-ladder-solution.md). Shunts on every node (rshunt) did the same but added a nanoampere to the
* leakage figures.
rshunt_vmid vmid 0 10g
rshunt_vlow xcp.vlow 0 10g
rshunt_vhigh xcp.vhigh 0 10g
rshunt_ltop xcp.ltop 0 10g
rshunt_lbot xcp.lbot 0 10g

.control
set num_threads=1

* The lock circuit is unpowered through the DC analyses. Every DC point of this deck needs gmin stepping
* (pump-block-deck-dc-time.md), and with the detector's latches and the second pump live a point took
* 3.4 s of CPU against 1.4 s.
alter vddl dc=0
alter vddp dc=0
alter iibl dc=0
alter vlockhold dc=0

* supply value for the control sources
op
let vsupply = v(vdd)
set vhi = "$&vsupply"

* every code at 0.3, 0.575, 0.85, 1.125 and 1.4 V; vmid = 0.472 vdd is read between its two neighbours
* Sources drive inverters, so a bit is set by a low source. Each sweep opens a plot of its own, so what one
* code leaves for the next is carried in variables.
let vmv = 0.472*vsupply
let place = (vmv - 0.3)/0.275
let kmid = floor(place)
let wmid = place - kmid
set kmid = "$&kmid"
set wmid = "$&wmid"
set step_max = 0
set step_min = 100
set mis_worst = 0
set ratio_max = 0
set ratio_min = 1
set vmid_nominal = "$&vmv"
set ladder_error = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c = $code
  foreach bit 0 1 2 3 4
    let b = floor(c/2^$bit) - 2*floor(c/2^($bit + 1))
    if b = 1
      alter vb{$bit} dc=0
    else
      alter vb{$bit} dc=$vhi
    end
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
  let ladder = vecmax(abs(v(vmid) - $vmid_nominal))
  let ladder = max(ladder, vecmax(abs({$pidle}.vmid - $vmid_nominal)))
  let ladder = max(ladder, vecmax(abs({$pup}.vmid - $vmid_nominal)))
  if ladder > $ladder_error
    set ladder_error = "$&ladder"
  end
  let k = $kmid
  let k1 = k + 1
  let upmid = iup[k] + $wmid*(iup[k1] - iup[k])
  let dnmid = idn[k] + $wmid*(idn[k1] - idn[k])
  let bleedmid = ibleed[k] + $wmid*(ibleed[k1] - ibleed[k])
  let up030 = iup[0]
  let dn030 = idn[0]
  let up140 = iup[4]
  let dn140 = idn[4]
  let ratiomid = bleedmid/dnmid
  echo "i_up_ua_c{$code}_v030 = $&up030"
  echo "i_dn_ua_c{$code}_v030 = $&dn030"
  echo "i_up_ua_c{$code}_vmid = $&upmid"
  echo "i_dn_ua_c{$code}_vmid = $&dnmid"
  echo "i_up_ua_c{$code}_v140 = $&up140"
  echo "i_dn_ua_c{$code}_v140 = $&dn140"
  echo "bleed_ratio_c{$code}_vmid = $&ratiomid"

* step from the code below, in % of its current
  if c > 0
    let step = 100*(up030/$last_up030 - 1)
    echo "step_pct_c{$code}_up030 = $&step"
    if step > $step_max
      set step_max = "$&step"
    end
    if step < $step_min
      set step_min = "$&step"
    end
    let step = 100*(dn030/$last_dn030 - 1)
    echo "step_pct_c{$code}_dn030 = $&step"
    if step > $step_max
      set step_max = "$&step"
    end
    if step < $step_min
      set step_min = "$&step"
    end
    let step = 100*(upmid/$last_upmid - 1)
    echo "step_pct_c{$code}_upmid = $&step"
    if step > $step_max
      set step_max = "$&step"
    end
    if step < $step_min
      set step_min = "$&step"
    end
    let step = 100*(dnmid/$last_dnmid - 1)
    echo "step_pct_c{$code}_dnmid = $&step"
    if step > $step_max
      set step_max = "$&step"
    end
    if step < $step_min
      set step_min = "$&step"
    end
    let step = 100*(up140/$last_up140 - 1)
    echo "step_pct_c{$code}_up140 = $&step"
    if step > $step_max
      set step_max = "$&step"
    end
    if step < $step_min
      set step_min = "$&step"
    end
    let step = 100*(dn140/$last_dn140 - 1)
    echo "step_pct_c{$code}_dn140 = $&step"
    if step > $step_max
      set step_max = "$&step"
    end
    if step < $step_min
      set step_min = "$&step"
    end
  end
  set last_up030 = "$&up030"
  set last_dn030 = "$&dn030"
  set last_upmid = "$&upmid"
  set last_dnmid = "$&dnmid"
  set last_up140 = "$&up140"
  set last_dn140 = "$&dn140"

* extremes of the mismatch and the bleed's ratio over the five points
  let hi = vecmax(mis)
  let lo = vecmin(mis)
  echo "mismatch_max_pct_c$code = $&hi"
  echo "mismatch_min_pct_c$code = $&lo"
  if abs(hi) > abs($mis_worst)
    set mis_worst = "$&hi"
  end
  if abs(lo) > abs($mis_worst)
    set mis_worst = "$&lo"
  end
  let rhi = vecmax(ratio)
  let rlo = vecmin(ratio)
  if rhi > $ratio_max
    set ratio_max = "$&rhi"
  end
  if rlo < $ratio_min
    set ratio_min = "$&rlo"
  end
end
echo "step_max_pct = $step_max"
echo "step_min_pct = $step_min"
echo "mismatch_worst_pct = $mis_worst"
echo "bleed_ratio_min = $ratio_min"
echo "bleed_ratio_max = $ratio_max"
* the idle ladder's output at every DC point against 0.472 vdd: a spurious operating point shows here
echo "ladder_error_max_v = $ladder_error"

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

* lock transient, code 16, the lock circuit powered again
alter vddl dc=$vhi
alter vddp dc=$vhi
alter iibl dc=20u
alter vlockhold dc=0.85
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
