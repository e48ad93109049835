phase_mux block deck
* written by benches/blocks/divider_decks.py; edit the script, not this file

.option method=trap
vdd vdd 0 {vdd}
* the blocks' own supply, for their current
vcore core 0 {vdd}

* prescaler timing of the corner, as in the chain; the sources lead for their inverters
.param phase_source_delay0 = {vdd < 1.75 ? 58p : (vdd > 1.85 ? 35p : 48p)}
.param phase_source_delay1 = {vdd < 1.75 ? 56p : (vdd > 1.85 ? 34p : 47p)}
.param phase_source_delay2 = {vdd < 1.75 ? 49p : (vdd > 1.85 ? 31p : 42p)}
.param phase_source_delay3 = {vdd < 1.75 ? 47p : (vdd > 1.85 ? 27p : 41p)}
.param d1b_early = {vdd < 1.75 ? 4p : (vdd > 1.85 ? 2p : 3p)}
.param phase_source_low0 = {vdd < 1.75 ? 723p : (vdd > 1.85 ? 880p : 793p)}
.param phase_source_low1 = {vdd < 1.75 ? 720p : (vdd > 1.85 ? 870p : 790p)}
.param phase_source_low2 = {vdd < 1.75 ? 725p : (vdd > 1.85 ? 873p : 794p)}
.param phase_source_low3 = {vdd < 1.75 ? 726p : (vdd > 1.85 ? 873p : 793p)}
.param d1_source_low = {vdd < 1.75 ? 330p : (vdd > 1.85 ? 483p : 412p)}
.param d1b_source_low = {vdd < 1.75 ? 337p : (vdd > 1.85 ? 489p : 419p)}

* D1 and D2 outputs through kit inverters, static in reset, free-running after release
.param d1b_source_high = {760.0p - d1b_source_low - 80p}
vd1 d1_s 0 pulse({vdd} 0 4400.0p 40p 40p {d1_source_low} 760.0p)
vd1b d1b_s 0 pulse(0 {vdd} {4740.0p - d1b_early - d1b_source_high} 40p 40p {d1b_source_high} 760.0p)
.param phase_source_high0 = {1520.0p - phase_source_low0 - 80p}
.param phase_source_high1 = {1520.0p - phase_source_low1 - 80p}
.param phase_source_high2 = {1520.0p - phase_source_low2 - 80p}
.param phase_source_high3 = {1520.0p - phase_source_low3 - 80p}
vph0 ph0_s 0 pulse({vdd} 0 {4400.0p + phase_source_delay0} 40p 40p {phase_source_low0} 1520.0p)
vph1 ph1_s 0 pulse({vdd} 0 {4780.0p + phase_source_delay1 - d1b_early} 40p 40p {phase_source_low1} 1520.0p)
vph2 ph2_s 0 pulse(0 {vdd} {5120.0p + phase_source_delay2 - phase_source_high2} 40p 40p {phase_source_high2} 1520.0p)
vph3 ph3_s 0 pulse(0 {vdd} {5500.0p + phase_source_delay3 - d1b_early - phase_source_high3} 40p 40p {phase_source_high3} 1520.0p)
xid1 d1_s 0 0 vdd vdd d1 sky130_fd_sc_hd__inv_1
xid1b d1b_s 0 0 vdd vdd d1b sky130_fd_sc_hd__inv_1
xiph0 ph0_s 0 0 vdd vdd ph0 sky130_fd_sc_hd__inv_1
xiph1 ph1_s 0 0 vdd vdd ph1 sky130_fd_sc_hd__inv_1
xiph2 ph2_s 0 0 vdd vdd ph2 sky130_fd_sc_hd__inv_1
xiph3 ph3_s 0 0 vdd vdd ph3 sky130_fd_sc_hd__inv_1
vrst rst_s 0 pwl(0 0 4.0000n 0 4.0400n {vdd})
xirst rst_s 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2
* mc for each mux cycle changes half a period after the fall that ends the cycle before, as the counter's does
vmc mc_s 0 pwl(0 {vdd} 7.0198n {vdd} 7.0598n 0 8.5398n 0 8.5798n {vdd} 9.6571n {vdd} 9.6971n 0 12.3176n 0 12.3576n {vdd} 13.4592n {vdd} 13.4992n 0 17.2571n 0 17.2971n {vdd} 19.9176n {vdd} 19.9576n 0 24.8571n 0 24.8971n {vdd} 25.9976n {vdd} 26.0376n 0 33.2192n 0 33.2592n {vdd} 34.3798n {vdd} 34.4198n 0 35.8998n 0 35.9398n {vdd} 38.5371n {vdd} 38.5771n 0 41.1976n 0 41.2376n {vdd} 42.3392n {vdd} 42.3792n 0 43.8592n 0 43.8992n {vdd} 45.0198n {vdd} 45.0598n 0 48.7976n 0 48.8376n {vdd} 52.9792n {vdd} 53.0192n 0 59.0592n 0 59.0992n {vdd} 60.2198n {vdd} 60.2598n 0 61.7398n 0 61.7798n {vdd})
ximc mc_s 0 0 vdd vdd mc sky130_fd_sc_hd__inv_2

* divider core, the counter loading the mux output
xmux core 0 ph0 ph1 ph2 ph3 mc rst clk par phase_mux
xcnt core 0 clk 0 core core 0 0 core 0 core rst d1 d1b par ph0 mc_count fb lorclk pcount
xpfd fb vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
cfb fb 0 10f
clor lorclk 0 10f
* wiring of the prescaler and divider levels
cw_ph0 ph0 0 5f
cw_ph1 ph1 0 5f
cw_ph2 ph2 0 5f
cw_ph3 ph3 0 5f
cw_clk clk 0 10f
cw_d1 d1 0 10f
cw_d1b d1b 0 10f

.control
tran 1p 62.959n 0 5p
let vmid = v(vdd)[0]/2
let tvco = 3.8000e-10
compose cycles values 4 4 2.9403 4 3.0013 3.0042 4 3.0542 2.9403 3.0013 4 4 3.0042 3.0542 2.9403 3.0013 4 3.0042 3.0542 2.9403 3.0013 3.0042 3.0542 4 2.9403 4 4 3.0013 3.0042 4 3.0542 4 2.9403 3.0013 3.0042 4 4 4 3.0542 2.9403 3.0013 3.0042 3.0542 4 2.9403
let above = v(clk) gt vmid
let npts = length(above)
let step = above[1,npts-1] - above[0,npts-2]
let rising = step gt 0
let mux_count = mean(rising)*(npts-1)
let mux_t = unitvec(50)
let n = 1
while n <= mux_count
  if n <= 50
    meas tran edge when v(clk)=$&vmid rise=$&n
    let mux_t[n-1] = edge
  end
  let n = n + 1
end
* every mux cycle against the model's, within 0.25T
let errors = abs(mux_count - 46)
let n = 1
while n < 46
  let length = (mux_t[n] - mux_t[n-1])/tvco
  let want = cycles[n-1]
  if abs(length - want) > 0.25
    let errors = errors + 1
  end
  let n = n + 1
end
echo "cycle_errors = $&errors"
* window slack: new select at the mux to the rise of its phase; deselect slack: cleared
* select to the rise of its phase; clear setup: the clearing flip-flop's x to its clock
let slack = 10
let desel = 10
let clear = 1000
let n = 1
while n <= 7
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
while n <= 7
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
while n <= 7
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
while n <= 8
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
let settle = 7.440n
meas tran ph0_rise when v(ph0)=$&vmid rise=1 td=$&settle
meas tran ph0_fall when v(ph0)=$&vmid fall=1 td=$&ph0_rise
let back = ph0_rise - 3.8000e-10
meas tran ph0_clock when v(d1)=$&vmid rise=1 td=$&back
let phase_delay0_ps = (ph0_rise - ph0_clock)*1e12
let phase_high0_t = (ph0_fall - ph0_rise)/tvco
echo "phase_delay0_ps = $&phase_delay0_ps"
echo "phase_high0_t = $&phase_high0_t"
meas tran ph1_rise when v(ph1)=$&vmid rise=1 td=$&settle
meas tran ph1_fall when v(ph1)=$&vmid fall=1 td=$&ph1_rise
let back = ph1_rise - 3.8000e-10
meas tran ph1_clock when v(d1b)=$&vmid rise=1 td=$&back
let phase_delay1_ps = (ph1_rise - ph1_clock)*1e12
let phase_high1_t = (ph1_fall - ph1_rise)/tvco
echo "phase_delay1_ps = $&phase_delay1_ps"
echo "phase_high1_t = $&phase_high1_t"
meas tran ph2_rise when v(ph2)=$&vmid rise=1 td=$&settle
meas tran ph2_fall when v(ph2)=$&vmid fall=1 td=$&ph2_rise
let back = ph2_rise - 3.8000e-10
meas tran ph2_clock when v(d1)=$&vmid rise=1 td=$&back
let phase_delay2_ps = (ph2_rise - ph2_clock)*1e12
let phase_high2_t = (ph2_fall - ph2_rise)/tvco
echo "phase_delay2_ps = $&phase_delay2_ps"
echo "phase_high2_t = $&phase_high2_t"
meas tran ph3_rise when v(ph3)=$&vmid rise=1 td=$&settle
meas tran ph3_fall when v(ph3)=$&vmid fall=1 td=$&ph3_rise
let back = ph3_rise - 3.8000e-10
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
.endc
.end
