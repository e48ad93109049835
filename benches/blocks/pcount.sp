pcount block deck
* written by benches/blocks/divider_decks.py; edit the script, not this file

.option method=trap
vdd vdd 0 {vdd}
* the blocks' own supply, for their current
vcore core 0 {vdd}

* prescaler timing of the corner, as in the chain; the sources lead for their inverters
.param phase_source_delay0 = {vdd < 1.75 ? 41p : (vdd > 1.85 ? 10p : 28p)}
.param phase_source_delay1 = {vdd < 1.75 ? 52p : (vdd > 1.85 ? 18p : 37p)}
.param phase_source_delay2 = {vdd < 1.75 ? 43p : (vdd > 1.85 ? 15p : 31p)}
.param phase_source_delay3 = {vdd < 1.75 ? 42p : (vdd > 1.85 ? 12p : 31p)}
.param d1b_early = {vdd < 1.75 ? 6p : (vdd > 1.85 ? 2p : 4p)}
.param phase_source_low0 = {vdd < 1.75 ? 744p : (vdd > 1.85 ? 776p : 767p)}
.param phase_source_low1 = {vdd < 1.75 ? 738p : (vdd > 1.85 ? 770p : 762p)}
.param phase_source_low2 = {vdd < 1.75 ? 746p : (vdd > 1.85 ? 773p : 767p)}
.param phase_source_low3 = {vdd < 1.75 ? 747p : (vdd > 1.85 ? 774p : 766p)}
.param d1_source_low = {vdd < 1.75 ? 375p : (vdd > 1.85 ? 396p : 388p)}
.param d1b_source_low = {vdd < 1.75 ? 384p : (vdd > 1.85 ? 401p : 395p)}

* D1 outputs through kit inverters, running from the start; D2's, low until D2 starts
.param d1b_source_high = {750.0p - d1b_source_low - 80p}
vd1 d1_s 0 pulse({vdd} 0 850.0p 40p 40p {d1_source_low} 750.0p)
vd1b d1b_s 0 pulse(0 {vdd} {1185.0p - d1b_early - d1b_source_high} 40p 40p {d1b_source_high} 750.0p)
.param phase_source_high0 = {1500.0p - phase_source_low0 - 80p}
.param phase_source_high1 = {1500.0p - phase_source_low1 - 80p}
.param phase_source_high2 = {1500.0p - phase_source_low2 - 80p}
.param phase_source_high3 = {1500.0p - phase_source_low3 - 80p}
vph0 ph0_s 0 pulse({vdd} 0 {6100.0p + phase_source_delay0} 40p 40p {phase_source_low0} 1500.0p)
vph1 ph1_s 0 pulse({vdd} 0 {6475.0p + phase_source_delay1 - d1b_early} 40p 40p {phase_source_low1} 1500.0p)
vph2 ph2_s 0 pulse({vdd} 0 {6850.0p + phase_source_delay2} 40p 40p {phase_source_low2} 1500.0p)
vph3 ph3_s 0 pulse({vdd} 0 {7225.0p + phase_source_delay3 - d1b_early} 40p 40p {phase_source_low3} 1500.0p)
xid1 d1_s 0 0 vdd vdd d1 sky130_fd_sc_hd__inv_1
xid1b d1b_s 0 0 vdd vdd d1b sky130_fd_sc_hd__inv_1
xiph0 ph0_s 0 0 vdd vdd ph0 sky130_fd_sc_hd__inv_1
xiph1 ph1_s 0 0 vdd vdd ph1 sky130_fd_sc_hd__inv_1
xiph2 ph2_s 0 0 vdd vdd ph2 sky130_fd_sc_hd__inv_1
xiph3 ph3_s 0 0 vdd vdd ph3 sky130_fd_sc_hd__inv_1
vrst rst_s 0 pwl(0 0 4.0000n 0 4.0400n {vdd})
xirst rst_s 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2
* codes from the modulator, changing 0.6 ns after each fb rising edge
vp0 p0_s 0 pwl(0 {vdd} 14.2000n {vdd} 14.2400n 0 101.9500n 0 101.9900n {vdd} 140.9500n {vdd} 140.9900n 0 150.7000n 0 150.7400n {vdd} 170.2000n {vdd} 170.2400n 0 179.5750n 0 179.6150n {vdd} 190.8250n {vdd} 190.8650n 0)
xip0 p0_s 0 0 vdd vdd p0 sky130_fd_sc_hd__inv_2
vp1 p1_s 0 pwl(0 0 14.2000n 0 14.2400n {vdd} 23.9500n {vdd} 23.9900n 0 32.2000n 0 32.2400n {vdd} 43.4500n {vdd} 43.4900n 0 51.7000n 0 51.7400n {vdd} 62.9500n {vdd} 62.9900n 0 71.5750n 0 71.6150n {vdd} 82.4500n {vdd} 82.4900n 0 91.0750n 0 91.1150n {vdd} 101.9500n {vdd} 101.9900n 0 140.9500n 0 140.9900n {vdd} 150.7000n {vdd} 150.7400n 0 190.8250n 0 190.8650n {vdd})
xip1 p1_s 0 0 vdd vdd p1 sky130_fd_sc_hd__inv_2
vp2 p2_s 0 pwl(0 0)
xip2 p2_s 0 0 vdd vdd p2 sky130_fd_sc_hd__inv_2
vs0 s0_s 0 pwl(0 {vdd} 51.7000n {vdd} 51.7400n 0 91.0750n 0 91.1150n {vdd} 101.9500n {vdd} 101.9900n 0 120.3250n 0 120.3650n {vdd} 159.7000n {vdd} 159.7400n 0 170.2000n 0 170.2400n {vdd} 179.5750n {vdd} 179.6150n 0 190.8250n 0 190.8650n {vdd})
xis0 s0_s 0 0 vdd vdd s0 sky130_fd_sc_hd__inv_2
vs1 s1_s 0 pwl(0 0 51.7000n 0 51.7400n {vdd} 62.9500n {vdd} 62.9900n 0 71.5750n 0 71.6150n {vdd} 82.4500n {vdd} 82.4900n 0 91.0750n 0 91.1150n {vdd} 101.9500n {vdd} 101.9900n 0 110.9500n 0 110.9900n {vdd} 130.4500n {vdd} 130.4900n 0 140.9500n 0 140.9900n {vdd} 159.7000n {vdd} 159.7400n 0 179.5750n 0 179.6150n {vdd} 190.8250n {vdd} 190.8650n 0)
xis1 s1_s 0 0 vdd vdd s1 sky130_fd_sc_hd__inv_2
* first count after release: P - 1 = 5, S = 3
vpre_p0 pre_p0_s 0 pwl(0 0)
xipre_p0 pre_p0_s 0 0 vdd vdd pre_p0 sky130_fd_sc_hd__inv_2
vpre_p1 pre_p1_s 0 pwl(0 {vdd})
xipre_p1 pre_p1_s 0 0 vdd vdd pre_p1 sky130_fd_sc_hd__inv_2
vpre_p2 pre_p2_s 0 pwl(0 0)
xipre_p2 pre_p2_s 0 0 vdd vdd pre_p2 sky130_fd_sc_hd__inv_2
vpre_s0 pre_s0_s 0 pwl(0 0)
xipre_s0 pre_s0_s 0 0 vdd vdd pre_s0 sky130_fd_sc_hd__inv_2
vpre_s1 pre_s1_s 0 pwl(0 0)
xipre_s1 pre_s1_s 0 0 vdd vdd pre_s1 sky130_fd_sc_hd__inv_2
* the reference edge, 100 ps before the catching d1 edge
vref ref_s 0 pwl(0 {vdd} 4.4600n {vdd} 4.5000n 0)
xiref ref_s 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2

* divider core
xmux core 0 ph0 ph1 ph2 ph3 mc hold odd clk phase_mux
xcnt core 0 clk p0 p1 p2 s0 s1 pre_p0 pre_p1 pre_p2 pre_s0 pre_s1 ref rst d1 d1b mc fb cntclk hold hold2 odd pcount
* PFD clock pin and wire on fb, the band search's flip-flop and wire on cntclk, D2's reset pair
* and wire on hold2, four converters' reset gates on hold
xpfd fb vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
cfb fb 0 10f
ccnt cntclk 0 10f
chold2 hold2 0 20f
chold hold 0 8f
* wiring of the prescaler and divider levels
cw_ph0 ph0 0 5f
cw_ph1 ph1 0 5f
cw_ph2 ph2 0 5f
cw_ph3 ph3 0 5f
cw_clk clk 0 10f
cw_d1 d1 0 10f
cw_d1b d1b 0 10f

.control
tran 1p 211.600n 0 5p
let vmid = v(vdd)[0]/2
let tvco = 3.7500e-10
compose ratios values 26 22 30 22 30 23 29 23 29 24 25 27 28 26 24 28 25 30 27 22
let above = v(fb) gt vmid
let npts = length(above)
let step = above[1,npts-1] - above[0,npts-2]
let rising = step gt 0
let fb_count = mean(rising)*(npts-1)
let fb_t = unitvec(25)
let n = 1
while n <= fb_count
  if n <= 25
    meas tran edge when v(fb)=$&vmid rise=$&n
    let fb_t[n-1] = edge
  end
  let n = n + 1
end
* every fb period in VCO periods, against 4P - S of the codes latched for it
let errors = abs(fb_count - 21)
let n = 1
while n < 21
  let length = (fb_t[n] - fb_t[n-1])/tvco
  let want = ratios[n-1]
  echo "fb_period_$&n = $&length"
  if abs(length - want) > 0.03
    let errors = errors + 1
  end
  let n = n + 1
end
echo "ratio_errors = $&errors"
* cntclk over ten periods, in VCO periods
meas tran cnt_first when v(cntclk)=$&vmid rise=2
meas tran cnt_last when v(cntclk)=$&vmid rise=12
let cntclk_period = (cnt_last - cnt_first)/10/tvco
echo "cntclk_period_t = $&cntclk_period"
meas tran core_current avg i(vcore) from=14n to=211.600n
let core_ma = -core_current*1e3
echo "core_ma = $&core_ma"
* first fb edge after the reference edge, in VCO periods
meas tran tref when v(ref)=$&vmid rise=1
let first = (fb_t[0] - tref)/tvco
echo "first_fb_t = $&first"
* window slack: new select at the mux to the rise of its phase; deselect slack: cleared
* select to the rise of its phase; clear setup: the clearing flip-flop's x to its clock
let slack = 10
let desel = 10
let clear = 1000
let n = 1
while n <= 9
  meas tran tsel when v(xmux.sel0)=$&vmid rise=$&n td=4n
  meas tran tph when v(ph0)=$&vmid rise=1 td=$&tsel
  let gap = (tph - tsel)/tvco
  if gap < slack
    let slack = gap
  end
  meas tran tdes when v(xmux.sel1)=$&vmid fall=$&n td=4n
  meas tran tph when v(ph1)=$&vmid rise=1 td=$&tdes
  let gap = (tph - tdes)/tvco
  if gap < desel
    let desel = gap
  end
  let back = tdes - 0.9*tvco
  meas tran tck when v(xmux.ck1)=$&vmid rise=1 td=$&back
  let back = tck - 1.5*tvco
  meas tran tx when v(xmux.xs1.x)=$&vmid rise=1 td=$&back
  let gap = (tck - tx)*1e12
  if gap < clear
    let clear = gap
  end
  let n = n + 1
end
let n = 1
while n <= 8
  meas tran tsel when v(xmux.sel1)=$&vmid rise=$&n td=4n
  meas tran tph when v(ph1)=$&vmid rise=1 td=$&tsel
  let gap = (tph - tsel)/tvco
  if gap < slack
    let slack = gap
  end
  meas tran tdes when v(xmux.sel2)=$&vmid fall=$&n td=4n
  meas tran tph when v(ph2)=$&vmid rise=1 td=$&tdes
  let gap = (tph - tdes)/tvco
  if gap < desel
    let desel = gap
  end
  let back = tdes - 0.9*tvco
  meas tran tck when v(xmux.ck2)=$&vmid rise=1 td=$&back
  let back = tck - 1.5*tvco
  meas tran tx when v(xmux.xs2.x)=$&vmid rise=1 td=$&back
  let gap = (tck - tx)*1e12
  if gap < clear
    let clear = gap
  end
  let n = n + 1
end
let n = 1
while n <= 9
  meas tran tsel when v(xmux.sel2)=$&vmid rise=$&n td=4n
  meas tran tph when v(ph2)=$&vmid rise=1 td=$&tsel
  let gap = (tph - tsel)/tvco
  if gap < slack
    let slack = gap
  end
  meas tran tdes when v(xmux.sel3)=$&vmid fall=$&n td=4n
  meas tran tph when v(ph3)=$&vmid rise=1 td=$&tdes
  let gap = (tph - tdes)/tvco
  if gap < desel
    let desel = gap
  end
  let back = tdes - 0.9*tvco
  meas tran tck when v(xmux.ck3)=$&vmid rise=1 td=$&back
  let back = tck - 1.5*tvco
  meas tran tx when v(xmux.xs3.x)=$&vmid rise=1 td=$&back
  let gap = (tck - tx)*1e12
  if gap < clear
    let clear = gap
  end
  let n = n + 1
end
let n = 1
while n <= 9
  meas tran tsel when v(xmux.sel3)=$&vmid rise=$&n td=4n
  meas tran tph when v(ph3)=$&vmid rise=1 td=$&tsel
  let gap = (tph - tsel)/tvco
  if gap < slack
    let slack = gap
  end
  meas tran tdes when v(xmux.sel0)=$&vmid fall=$&n td=4n
  meas tran tph when v(ph0)=$&vmid rise=1 td=$&tdes
  let gap = (tph - tdes)/tvco
  if gap < desel
    let desel = gap
  end
  let back = tdes - 0.9*tvco
  meas tran tck when v(xmux.ck0)=$&vmid rise=1 td=$&back
  let back = tck - 1.5*tvco
  meas tran tx when v(xmux.xs0.x)=$&vmid rise=1 td=$&back
  let gap = (tck - tx)*1e12
  if gap < clear
    let clear = gap
  end
  let n = n + 1
end
echo "window_slack_t = $&slack"
echo "deselect_slack_t = $&desel"
echo "clear_setup_ps = $&clear"
* stimulus check: each phase's rise after its D1 edge, its high time and its spacing from
* the phase before; the high time of d1 and d1b and the rise of d1b after d1
let settle = 9.100n
meas tran ph0_rise when v(ph0)=$&vmid rise=1 td=$&settle
meas tran ph0_fall when v(ph0)=$&vmid fall=1 td=$&ph0_rise
let back = ph0_rise - 3.7500e-10
meas tran ph0_clock when v(d1)=$&vmid rise=1 td=$&back
let phase_delay0_ps = (ph0_rise - ph0_clock)*1e12
let phase_high0_t = (ph0_fall - ph0_rise)/tvco
echo "phase_delay0_ps = $&phase_delay0_ps"
echo "phase_high0_t = $&phase_high0_t"
meas tran ph1_rise when v(ph1)=$&vmid rise=1 td=$&settle
meas tran ph1_fall when v(ph1)=$&vmid fall=1 td=$&ph1_rise
let back = ph1_rise - 3.7500e-10
meas tran ph1_clock when v(d1b)=$&vmid rise=1 td=$&back
let phase_delay1_ps = (ph1_rise - ph1_clock)*1e12
let phase_high1_t = (ph1_fall - ph1_rise)/tvco
echo "phase_delay1_ps = $&phase_delay1_ps"
echo "phase_high1_t = $&phase_high1_t"
meas tran ph2_rise when v(ph2)=$&vmid rise=1 td=$&settle
meas tran ph2_fall when v(ph2)=$&vmid fall=1 td=$&ph2_rise
let back = ph2_rise - 3.7500e-10
meas tran ph2_clock when v(d1)=$&vmid rise=1 td=$&back
let phase_delay2_ps = (ph2_rise - ph2_clock)*1e12
let phase_high2_t = (ph2_fall - ph2_rise)/tvco
echo "phase_delay2_ps = $&phase_delay2_ps"
echo "phase_high2_t = $&phase_high2_t"
meas tran ph3_rise when v(ph3)=$&vmid rise=1 td=$&settle
meas tran ph3_fall when v(ph3)=$&vmid fall=1 td=$&ph3_rise
let back = ph3_rise - 3.7500e-10
meas tran ph3_clock when v(d1b)=$&vmid rise=1 td=$&back
let phase_delay3_ps = (ph3_rise - ph3_clock)*1e12
let phase_high3_t = (ph3_fall - ph3_rise)/tvco
echo "phase_delay3_ps = $&phase_delay3_ps"
echo "phase_high3_t = $&phase_high3_t"
meas tran ph0_next when v(ph1)=$&vmid rise=1 td=$&ph0_rise
let phase_step0_ps = (ph0_next - ph0_rise)*1e12
echo "phase_step0_ps = $&phase_step0_ps"
meas tran ph1_next when v(ph2)=$&vmid rise=1 td=$&ph1_rise
let phase_step1_ps = (ph1_next - ph1_rise)*1e12
echo "phase_step1_ps = $&phase_step1_ps"
meas tran ph2_next when v(ph3)=$&vmid rise=1 td=$&ph2_rise
let phase_step2_ps = (ph2_next - ph2_rise)*1e12
echo "phase_step2_ps = $&phase_step2_ps"
meas tran ph3_next when v(ph0)=$&vmid rise=1 td=$&ph3_rise
let phase_step3_ps = (ph3_next - ph3_rise)*1e12
echo "phase_step3_ps = $&phase_step3_ps"
meas tran d1_rise when v(d1)=$&vmid rise=1 td=$&settle
meas tran d1_fall when v(d1)=$&vmid fall=1 td=$&d1_rise
let d1_high_t = (d1_fall - d1_rise)/tvco
echo "d1_high_t = $&d1_high_t"
meas tran d1b_rise when v(d1b)=$&vmid rise=1 td=$&settle
meas tran d1b_fall when v(d1b)=$&vmid fall=1 td=$&d1b_rise
let d1b_high_t = (d1b_fall - d1b_rise)/tvco
echo "d1b_high_t = $&d1b_high_t"
meas tran d1b_after when v(d1b)=$&vmid rise=1 td=$&d1_rise
let d1b_rise_ps = (d1b_after - d1_rise)*1e12
echo "d1b_rise_ps = $&d1b_rise_ps"
* retiming: fb_raw against the D1 edges of its parity
let setup = 10
let hold = 10
let n = 1
while n <= 21
  meas tran traw when v(xcnt.fbr)=$&vmid rise=$&n
  meas tran tfall when v(xcnt.fbr)=$&vmid fall=$&n
  meas tran parity find v(xcnt.pq) at=$&tfall
  if parity > vmid
    meas tran tedge when v(xcnt.ckb)=$&vmid rise=1 td=$&traw
  else
    meas tran tedge when v(xcnt.cka)=$&vmid rise=1 td=$&traw
  end
  let ahead = (tedge - traw)
  let behind = traw - (tedge - 2*tvco)
  let late = tfall - (tedge + 2*tvco)
  let early = (tedge + 4*tvco) - tfall
  if ahead < setup
    let setup = ahead
  end
  if early < setup
    let setup = early
  end
  if behind < hold
    let hold = behind
  end
  if late < hold
    let hold = late
  end
  let n = n + 1
end
let setup = setup*1e12
let hold = hold*1e12
echo "retime_setup_ps = $&setup"
echo "retime_hold_ps = $&hold"
.endc
.end
