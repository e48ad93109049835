phase_mux block deck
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
* mc changes 0.8T after each mux rising edge, as the counter's does
vmc mc_s 0 pwl(0 {vdd} 7.9140n {vdd} 7.9540n 0 9.1240n 0 9.1640n {vdd} 10.6440n {vdd} 10.6840n 0 12.9240n 0 12.9640n {vdd} 14.4440n {vdd} 14.4840n 0 17.7940n 0 17.8340n {vdd} 20.8340n {vdd} 20.8740n 0 25.3940n 0 25.4340n {vdd} 26.9140n {vdd} 26.9540n 0 33.7540n 0 33.7940n {vdd} 35.2740n {vdd} 35.3140n 0 36.4840n 0 36.5240n {vdd} 39.5240n {vdd} 39.5640n 0 41.8040n 0 41.8440n {vdd} 43.3240n {vdd} 43.3640n 0 44.3940n 0 44.4340n {vdd} 45.9140n {vdd} 45.9540n 0 49.4040n 0 49.4440n {vdd} 53.9640n {vdd} 54.0040n 0 59.5940n 0 59.6340n {vdd} 61.1140n {vdd} 61.1540n 0 62.3240n 0 62.3640n {vdd})
ximc mc_s 0 0 vdd vdd mc sky130_fd_sc_hd__inv_2

* divider core, the counter loading the mux output
xmux core 0 ph0 ph1 ph2 ph3 mc rst clk par phase_mux
xcnt core 0 clk 0 core core 0 0 core 0 core rst d1 d1b par ph0 mc_count fb lorclk pcount
xpfd fb vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
cfb fb 0 10f
clor lorclk 0 10f

.control
tran 1p 63.160n 0 5p
let vmid = v(vdd)[0]/2
let tvco = 3.8000e-10
compose cycles values 4 4 3.1842 4 2.8158 3.1842 4 2.8158 3.1842 2.8158 4 4 3.1842 2.8158 3.1842 2.8158 4 3.1842 2.8158 3.1842 2.8158 3.1842 2.8158 4 3.1842 4 4 2.8158 3.1842 4 2.8158 4 3.1842 2.8158 3.1842 4 4 4 2.8158 3.1842 2.8158 3.1842 2.8158 4 3.1842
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
* window slack: new select at the mux to the rise of its phase
let slack = 10
let desel = 10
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
.endc
.end
