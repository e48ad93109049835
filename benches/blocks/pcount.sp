pcount block deck
* written by benches/blocks/divider_decks.py; edit the script, not this file

.option method=trap
vdd vdd 0 {vdd}
* the blocks' own supply, for their current
vcore core 0 {vdd}

* D1 and D2 outputs, static in reset, free-running after release
vd1 d1_s 0 pulse({vdd} 0 4.4000n 40p 40p 340.0p 760.0p)
vd1b d1b_s 0 pulse(0 {vdd} 4.4000n 40p 40p 340.0p 760.0p)
vph0 ph0_s 0 pulse({vdd} 0 4.5700n 40p 40p 720.0p 1520.0p)
vph1 ph1_s 0 pulse({vdd} 0 5.0200n 40p 40p 720.0p 1520.0p)
vph2 ph2_s 0 pulse(0 {vdd} 4.5700n 40p 40p 720.0p 1520.0p)
vph3 ph3_s 0 pulse(0 {vdd} 5.0200n 40p 40p 720.0p 1520.0p)
xid1 d1_s 0 0 vdd vdd d1 sky130_fd_sc_hd__inv_2
xid1b d1b_s 0 0 vdd vdd d1b sky130_fd_sc_hd__inv_2
xiph0 ph0_s 0 0 vdd vdd ph0 sky130_fd_sc_hd__inv_2
xiph1 ph1_s 0 0 vdd vdd ph1 sky130_fd_sc_hd__inv_2
xiph2 ph2_s 0 0 vdd vdd ph2 sky130_fd_sc_hd__inv_2
xiph3 ph3_s 0 0 vdd vdd ph3 sky130_fd_sc_hd__inv_2
vrst rst_s 0 pwl(0 0 4.0000n 0 4.0400n {vdd})
xirst rst_s 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2
* codes from the modulator, changing 3 ns after each fb rising edge
vp0 p0_s 0 pwl(0 {vdd} 15.7600n {vdd} 15.8000n 0 104.6800n 0 104.7200n {vdd} 144.2000n {vdd} 144.2400n 0 154.0800n 0 154.1200n {vdd} 173.8400n {vdd} 173.8800n 0 183.3400n 0 183.3800n {vdd} 194.7400n {vdd} 194.7800n 0)
xip0 p0_s 0 0 vdd vdd p0 sky130_fd_sc_hd__inv_2
vp1 p1_s 0 pwl(0 0 15.7600n 0 15.8000n {vdd} 25.6400n {vdd} 25.6800n 0 34.0000n 0 34.0400n {vdd} 45.4000n {vdd} 45.4400n 0 53.7600n 0 53.8000n {vdd} 65.1600n {vdd} 65.2000n 0 73.9000n 0 73.9400n {vdd} 84.9200n {vdd} 84.9600n 0 93.6600n 0 93.7000n {vdd} 104.6800n {vdd} 104.7200n 0 144.2000n 0 144.2400n {vdd} 154.0800n {vdd} 154.1200n 0 194.7400n 0 194.7800n {vdd})
xip1 p1_s 0 0 vdd vdd p1 sky130_fd_sc_hd__inv_2
vp2 p2_s 0 pwl(0 0)
xip2 p2_s 0 0 vdd vdd p2 sky130_fd_sc_hd__inv_2
vs0 s0_s 0 pwl(0 {vdd} 53.7600n {vdd} 53.8000n 0 93.6600n 0 93.7000n {vdd} 104.6800n {vdd} 104.7200n 0 123.3000n 0 123.3400n {vdd} 163.2000n {vdd} 163.2400n 0 173.8400n 0 173.8800n {vdd} 183.3400n {vdd} 183.3800n 0 194.7400n 0 194.7800n {vdd})
xis0 s0_s 0 0 vdd vdd s0 sky130_fd_sc_hd__inv_2
vs1 s1_s 0 pwl(0 0 53.7600n 0 53.8000n {vdd} 65.1600n {vdd} 65.2000n 0 73.9000n 0 73.9400n {vdd} 84.9200n {vdd} 84.9600n 0 93.6600n 0 93.7000n {vdd} 104.6800n {vdd} 104.7200n 0 113.8000n 0 113.8400n {vdd} 133.5600n {vdd} 133.6000n 0 144.2000n 0 144.2400n {vdd} 163.2000n {vdd} 163.2400n 0 183.3400n 0 183.3800n {vdd} 194.7400n {vdd} 194.7800n 0)
xis1 s1_s 0 0 vdd vdd s1 sky130_fd_sc_hd__inv_2
* first count after release: 5
vpre0 pre0_s 0 pwl(0 0)
xipre0 pre0_s 0 0 vdd vdd pre0 sky130_fd_sc_hd__inv_2
vpre1 pre1_s 0 pwl(0 {vdd})
xipre1 pre1_s 0 0 vdd vdd pre1 sky130_fd_sc_hd__inv_2
vpre2 pre2_s 0 pwl(0 0)
xipre2 pre2_s 0 0 vdd vdd pre2 sky130_fd_sc_hd__inv_2

* divider core
xmux core 0 ph0 ph1 ph2 ph3 mc rst clk par phase_mux
xcnt core 0 clk p0 p1 p2 s0 s1 pre0 pre1 pre2 rst d1 d1b par ph0 mc fb lorclk pcount
* PFD clock pin and wire on fb, wire on lorclk
xpfd fb vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
cfb fb 0 10f
clor lorclk 0 10f

.control
tran 1p 211.880n 0 5p
let vmid = v(vdd)[0]/2
let tvco = 3.8000e-10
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
* lorclk over ten periods after release, in VCO periods
meas tran lor_first when v(lorclk)=$&vmid rise=2
meas tran lor_last when v(lorclk)=$&vmid rise=12
let lorclk_period = (lor_last - lor_first)/10/tvco
echo "lorclk_period_t = $&lorclk_period"
meas tran core_current avg i(vcore) from=14n to=211.880n
let core_ma = -core_current*1e3
echo "core_ma = $&core_ma"
let first = (fb_t[0] - 4.4000e-09)/tvco
echo "first_fb_t = $&first"
* window slack: new select at the mux to the rise of its phase
let slack = 10
let desel = 10
let n = 1
while n <= 8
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
  let n = n + 1
end
let n = 1
while n <= 8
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
  let n = n + 1
end
echo "window_slack_t = $&slack"
echo "deselect_slack_t = $&desel"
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
