phase_mux block deck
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
* mc for each mux cycle changes half a period after the fall that ends the cycle before, as the counter's does
vmc mc_s 0 pwl(0 {vdd} 8.5774n {vdd} 8.6174n 0 10.0774n 0 10.1174n {vdd} 11.1897n {vdd} 11.2297n 0 13.8143n 0 13.8544n {vdd} 14.9419n {vdd} 14.9818n 0 18.6897n 0 18.7296n {vdd} 21.3144n {vdd} 21.3544n 0 26.1897n 0 26.2296n {vdd} 27.3143n {vdd} 27.3543n 0 34.4418n 0 34.4818n {vdd} 35.5775n {vdd} 35.6175n 0 37.0774n 0 37.1174n {vdd} 39.6896n {vdd} 39.7296n 0 42.3144n 0 42.3544n {vdd} 43.4418n {vdd} 43.4818n 0 44.9418n 0 44.9818n {vdd} 46.0774n {vdd} 46.1174n 0 49.8143n 0 49.8543n {vdd} 53.9418n {vdd} 53.9818n 0 59.9418n 0 59.9819n {vdd} 61.0775n {vdd} 61.1175n 0 62.5774n 0 62.6175n {vdd})
ximc mc_s 0 0 vdd vdd mc sky130_fd_sc_hd__inv_2

* divider core, the counter loading the mux output
vodd odd_s 0 pwl(0 {vdd})
xiodd odd_s 0 0 vdd vdd odd sky130_fd_sc_hd__inv_2
xmux core 0 ph0 ph1 ph2 ph3 mc rst odd clk phase_mux
xcnt core 0 clk 0 core core 0 0 core core 0 0 0 0 core d1 d1b mc_count fb cntclk hold_count hold2_count odd_count pcount
xpfd fb vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
cfb fb 0 10f
ccnt cntclk 0 10f
* wiring of the prescaler and divider levels
cw_ph0 ph0 0 5f
cw_ph1 ph1 0 5f
cw_ph2 ph2 0 5f
cw_ph3 ph3 0 5f
cw_clk clk 0 10f
cw_d1 d1 0 10f
cw_d1b d1b 0 10f

.control
tran 1p 63.878n 0 5p
let vmid = v(vdd)[0]/2
let tvco = 3.7500e-10
compose cycles values 4 4 2.9659 4 2.9992 3.0067 4 3.0283 2.9659 2.9992 4 4 3.0067 3.0283 2.9659 2.9992 4 3.0067 3.0283 2.9659 2.9992 3.0067 3.0283 4 2.9659 4 4 2.9992 3.0067 4 3.0283 4 2.9659 2.9992 3.0067 4 4 4 3.0283 2.9659 2.9992 3.0067 3.0283 4 2.9659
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
.endc
.end
