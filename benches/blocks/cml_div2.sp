cml_div2 block bench: D1 from a VCO-like sine, D2 from D1, and the seven converters that load them in the loop

* clock: tank-like sine, 0.9 V common mode, through 100 Ohm each side
.param fin=2.6e9 amp=0.55 trel=8.183e-9
vsp sp 0 sin(0.9 {amp} {fin} 0 0 0)
vsn sn 0 sin(0.9 {amp} {fin} 0 0 180)
rsp sp ckp 100
rsn sn ckn 100

* supplies, one per group so each current is read alone
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vddc vddc 0 {vdd}
vddl vddl 0 {vdd}

* bias: 20 uA into each ib, as from the bias block
ib1 vddl ib1 20u
ib2 vddl ib2 20u
ibc0 vddl ibc0 20u
ibc1 vddl ibc1 20u
ibc2 vddl ibc2 20u
ibc3 vddl ibc3 20u
ibc4 vddl ibc4 20u
ibc5 vddl ibc5 20u
ibc6 vddl ibc6 20u

* enables and reset from kit cells; rst falls at trel, in a low half of the clock
xtie 0 0 vddl vddl en tielo sky130_fd_sc_hd__conb_1
vrs rsin 0 pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
xr1 rsin 0 0 vddl vddl rsb sky130_fd_sc_hd__inv_1
xr2 rsb 0 0 vddl vddl rst sky130_fd_sc_hd__inv_4
cw_rst rst 0 10f

* D1 and D2: D1 runs from the start, as in the prescaler, and D2 is held until trel
* D2 at 0.52 mA a latch into 0.96 kOhm; its clock divider (0.64 of D1's levels plus 0.36 of a 0.57 V
* vb) puts the gates near 1.0 V, and 53 fF couples the edges.
xd1 vdd1 0 ckp ckn ip in qp qn tielo en ib1 cml_div2
xd2 vdd2 0 ip in i2p i2n q2p q2n rst en ib2 cml_div2
+ tail_fingers=26 load_length=4.7 clock_finger=3.5 sense_finger=2.5 hold_finger=3.5 reset_finger=3.5
+ coupling_side=5 series_length=2.4 bias_length=4.3 upper_length=27 lower_length=1.7
cw_ip ip 0 10f
cw_in in 0 10f
cw_qp qp 0 15f
cw_qn qn 0 15f
cw_i2p i2p 0 5f
cw_i2n i2n 0 5f
cw_q2p q2p 0 5f
cw_q2n q2n 0 5f

* converters: d1, d1b from D1 I; output buffer stand-in on D1 Q; the four phases from D2, held low
* with D2
xcd1 vddc 0 ip in d1 tielo en ibc0 cml2cmos
xcd1b vddc 0 in ip d1b tielo en ibc1 cml2cmos
xcob vddc 0 qp qn ob tielo en ibc2 cml2cmos
xcp0 vddc 0 i2p i2n ph0 rst en ibc3 cml2cmos
xcp1 vddc 0 q2p q2n ph1 rst en ibc4 cml2cmos
xcp2 vddc 0 i2n i2p ph2 rst en ibc5 cml2cmos
xcp3 vddc 0 q2n q2p ph3 rst en ibc6 cml2cmos

* a D1 with en low, for the current it leaves
rsp0 sp ckp0 100
rsn0 sn ckn0 100
xd0 vdd0 0 ckp0 ckn0 ip0 in0 qp0 qn0 rst tielo ib0 cml_div2
vdd0 vdd0 0 {vdd}
ib0 vddl ib0 20u

* clock gates and wiring after each converter
cld1 d1 0 15f
cld1b d1b 0 15f
clob ob 0 15f
clp0 ph0 0 15f
clp1 ph1 0 15f
clp2 ph2 0 15f
clp3 ph3 0 15f

.option method=trap
.control
let tin = 1/2.6e9
tran 1p 30n 0 4p

let dck = v(ckp) - v(ckn)
let di = v(ip) - v(in)
let dq = v(qp) - v(qn)
let di2 = v(i2p) - v(i2n)
let dq2 = v(q2p) - v(q2n)

* reset held: from 2 ns to the release, with the clock running
let hold_end = 8n
meas tran rst_i2_max max di2 from=2n to=$&hold_end
meas tran rst_q2_max max dq2 from=2n to=$&hold_end
meas tran rst_ph0_max max v(ph0) from=2n to=$&hold_end
meas tran rst_ph1_max max v(ph1) from=2n to=$&hold_end
meas tran rst_ph2_max max v(ph2) from=2n to=$&hold_end
meas tran rst_ph3_max max v(ph3) from=2n to=$&hold_end
let rst_i2_max_v = rst_i2_max
let rst_q2_max_v = rst_q2_max
let low01 = (rst_ph0_max + rst_ph1_max + abs(rst_ph0_max - rst_ph1_max))/2
let low23 = (rst_ph2_max + rst_ph3_max + abs(rst_ph2_max - rst_ph3_max))/2
let rst_phases_max_v = (low01 + low23 + abs(low01 - low23))/2

* release: rst crossing, the next rising edge of D1 I, the first rise of D2 I
meas tran t_release when v(rst)=0.9 fall=1
meas tran t_clock_after when di=0 rise=1 td=$&t_release
meas tran t_i_first when di2=0 rise=1 td=$&t_release
let release_to_clock_ps = (t_clock_after - t_release)*1e12
let first_i_after_clock_ps = (t_i_first - t_clock_after)*1e12

* frequencies over 16 input periods after 20 ns
meas tran tc_a when dck=0 rise=1 td=20n
meas tran tc_b when dck=0 rise=17 td=20n
meas tran ti_a when di=0 rise=1 td=20n
meas tran ti_b when di=0 rise=9 td=20n
meas tran tp_a when v(ph0)=0.9 rise=1 td=20n
meas tran tp_b when v(ph0)=0.9 rise=3 td=20n
let f_in_ghz = 16/(tc_b - tc_a)*1e-9
let f_d1_ghz = 8/(ti_b - ti_a)*1e-9
let f_ph_ghz = 2/(tp_b - tp_a)*1e-9
let t_in_ps = (tc_b - tc_a)/16*1e12

* phase spacing on rising edges, mean of two cycles
* Each window opens half an input period before the edge it looks for, since an edge right at
* td is counted unreliably.
meas tran p0a when v(ph0)=0.9 rise=1 td=20n
let tw = p0a - tin/2
meas tran p1a when v(ph1)=0.9 rise=1 td=$&tw
meas tran p2a when v(ph2)=0.9 rise=1 td=$&tw
meas tran p3a when v(ph3)=0.9 rise=1 td=$&tw
let tw = p0a + 3.5*tin
meas tran p0b when v(ph0)=0.9 rise=1 td=$&tw
meas tran p1b when v(ph1)=0.9 rise=1 td=$&tw
meas tran p2b when v(ph2)=0.9 rise=1 td=$&tw
meas tran p3b when v(ph3)=0.9 rise=1 td=$&tw
let tw = p0a + 7.5*tin
meas tran p0c when v(ph0)=0.9 rise=1 td=$&tw
let spacing_01_ps = ((p1a - p0a) + (p1b - p0b))/2*1e12
let spacing_12_ps = ((p2a - p1a) + (p2b - p1b))/2*1e12
let spacing_23_ps = ((p3a - p2a) + (p3b - p2b))/2*1e12
let spacing_30_ps = ((p0b - p3a) + (p0c - p3b))/2*1e12

* duty cycles of ph0 and d1
meas tran p0f when v(ph0)=0.9 fall=1 td=$&p0a
let ph0_duty_pct = (p0f - p0a)/(p0b - p0a)*100
meas tran d1r when v(d1)=0.9 rise=1 td=20n
meas tran d1f when v(d1)=0.9 fall=1 td=$&d1r
let tw = d1r + tin
meas tran d1r2 when v(d1)=0.9 rise=1 td=$&tw
let d1_duty_pct = (d1f - d1r)/(d1r2 - d1r)*100

* delay from the launching clock edge: each stage's launch lies within one of its clock periods
let tw = p0a - 4*tin
meas tran l2 when di2=0 rise=1 td=$&tw
let tw = l2 - 2*tin
meas tran l1 when di=0 rise=1 td=$&tw
let tw = l1 - tin
meas tran l0 when dck=0 rise=1 td=$&tw
let delay_clock_to_ph0_ps = (p0a - l0)*1e12
let tw = d1r - 2*tin
meas tran m1 when di=0 rise=1 td=$&tw
let tw = m1 - tin
meas tran m0 when dck=0 rise=1 td=$&tw
let delay_clock_to_d1_ps = (d1r - m0)*1e12

* supply currents over eight D2 periods
let ta = tc_a
let tb = tc_a + 32*tin
meas tran i_d1 avg i(vdd1) from=$&ta to=$&tb
meas tran i_d2 avg i(vdd2) from=$&ta to=$&tb
meas tran i_conv avg i(vddc) from=$&ta to=$&tb
let idd_d1_ma = -i_d1*1e3
let idd_d2_ma = -i_d2*1e3
let idd_converters_ma = -i_conv*1e3
meas tran i_off avg i(vdd0) from=$&ta to=$&tb
let idd_off_ua = -i_off*1e6

echo "rst_i2_max_v = $&rst_i2_max_v"
echo "rst_q2_max_v = $&rst_q2_max_v"
echo "rst_phases_max_v = $&rst_phases_max_v"
echo "release_to_clock_ps = $&release_to_clock_ps"
echo "first_i_after_clock_ps = $&first_i_after_clock_ps"
echo "f_in_ghz = $&f_in_ghz"
echo "f_d1_ghz = $&f_d1_ghz"
echo "f_ph_ghz = $&f_ph_ghz"
echo "t_in_ps = $&t_in_ps"
echo "spacing_01_ps = $&spacing_01_ps"
echo "spacing_12_ps = $&spacing_12_ps"
echo "spacing_23_ps = $&spacing_23_ps"
echo "spacing_30_ps = $&spacing_30_ps"
echo "ph0_duty_pct = $&ph0_duty_pct"
echo "d1_duty_pct = $&d1_duty_pct"
echo "delay_clock_to_ph0_ps = $&delay_clock_to_ph0_ps"
echo "delay_clock_to_d1_ps = $&delay_clock_to_d1_ps"
echo "idd_d1_ma = $&idd_d1_ma"
echo "idd_d2_ma = $&idd_d2_ma"
echo "idd_converters_ma = $&idd_converters_ma"
echo "idd_off_ua = $&idd_off_ua"

* division range: D1 alone counted, at the smallest tank amplitude, rst low
* Rising zero crossings of I over 32 input periods after 6 must number 16 (one either way for the
* window's edges), with at least 0.2 V each side. A fail figure of 0 means every grid point divided.
alter @vrs[pwl] = [ 0 0 1n 0 ]
set fmax = 2.6e9
set fmax_fail = 0
foreach f 2.9e9 6e9 9e9 10e9 11e9
  alter @vsp[sin] = [ 0.9 0.35 $f 0 0 0 ]
  alter @vsn[sin] = [ 0.9 0.35 $f 0 0 180 ]
  let tmax = 1/$f/40
  let tstop = 38/$f
  tran $&tmax $&tstop 0 $&tmax
  let di = v(ip) - v(in)
  let n = length(di)
  let nm2 = n - 2
  let nm1 = n - 1
  let above = di gt 0
  let before = above[0,$&nm2]
  let after = above[1,$&nm1]
  let late = time[1,$&nm1] ge 6/$f
  let edges = (after - before) gt 0.5
  let rises = mean(edges*late)*(n - 1)
  let swing_hi = vecmax(di*(time ge 6/$f))
  let swing_lo = vecmin(di*(time ge 6/$f))
  let ok = (abs(rises - 16) le 1.5) * (swing_hi gt 0.2) * (swing_lo lt -0.2)
  if ok
    set fmax = $f
  else
    set fmax_fail = $f
    break
  end
end
set fmin = 2.6e9
set fmin_fail = 0
foreach f 2.3e9 1e9 0.5e9 0.4e9 0.3e9
  alter @vsp[sin] = [ 0.9 0.35 $f 0 0 0 ]
  alter @vsn[sin] = [ 0.9 0.35 $f 0 0 180 ]
  let tmax = 1/$f/40
  let tstop = 38/$f
  tran $&tmax $&tstop 0 $&tmax
  let di = v(ip) - v(in)
  let n = length(di)
  let nm2 = n - 2
  let nm1 = n - 1
  let above = di gt 0
  let before = above[0,$&nm2]
  let after = above[1,$&nm1]
  let late = time[1,$&nm1] ge 6/$f
  let edges = (after - before) gt 0.5
  let rises = mean(edges*late)*(n - 1)
  let swing_hi = vecmax(di*(time ge 6/$f))
  let swing_lo = vecmin(di*(time ge 6/$f))
  let ok = (abs(rises - 16) le 1.5) * (swing_hi gt 0.2) * (swing_lo lt -0.2)
  if ok
    set fmin = $f
  else
    set fmin_fail = $f
    break
  end
end

let d1_fmax_ghz = $fmax/1e9
let d1_fmax_fail_ghz = $fmax_fail/1e9
let d1_fmin_ghz = $fmin/1e9
let d1_fmin_fail_ghz = $fmin_fail/1e9
echo "d1_fmax_ghz = $&d1_fmax_ghz"
echo "d1_fmax_fail_ghz = $&d1_fmax_fail_ghz"
echo "d1_fmin_ghz = $&d1_fmin_ghz"
echo "d1_fmin_fail_ghz = $&d1_fmin_fail_ghz"
.endc
.end
