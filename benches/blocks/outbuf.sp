Echlo output buffer: duty cycle, gated pulses, supply current and enable latency into 200 fF

.param fclk = 1.3g
.param tclk = {1/fclk}
.param tph0 = {2*tclk}

* block supply, one source a copy so that copy 0's current is the block's alone
vdd0 vdd0 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vbench vbench 0 {vdd}

* D1 quadrature output: CML levels, vdd - 0.25 V common mode, 0.5 V peak to peak a side
vinp sp 0 sin({vdd-0.25} 0.25 {fclk} 0 0 0)
vinn sn 0 sin({vdd-0.25} 0.25 {fclk} 0 0 180)
rinp sp inp 100
rinn sn inn 100

* bias current from the bias block, drawn from each copy's own supply
iib0 vdd0 ib0 20u
iib1 vdd1 ib1 20u
iib2 vdd2 ib2 20u
iib3 vdd3 ib3 20u

* ph0 at f_vco/4 through kit inverters, shifted a quarter fabric period a copy
vph0 phs0 0 pulse(0 {vdd} {0.1n} 30p 30p {tclk-30p} {tph0})
vph1 phs1 0 pulse(0 {vdd} {0.1n+0.25*tclk} 30p 30p {tclk-30p} {tph0})
vph2 phs2 0 pulse(0 {vdd} {0.1n+0.5*tclk} 30p 30p {tclk-30p} {tph0})
vph3 phs3 0 pulse(0 {vdd} {0.1n+0.75*tclk} 30p 30p {tclk-30p} {tph0})
xphi0 phs0 0 0 vbench vbench phb0 sky130_fd_sc_hd__inv_1
xpho0 phb0 0 0 vbench vbench ph0 sky130_fd_sc_hd__inv_2
xphi1 phs1 0 0 vbench vbench phb1 sky130_fd_sc_hd__inv_1
xpho1 phb1 0 0 vbench vbench ph1 sky130_fd_sc_hd__inv_2
xphi2 phs2 0 0 vbench vbench phb2 sky130_fd_sc_hd__inv_1
xpho2 phb2 0 0 vbench vbench ph2 sky130_fd_sc_hd__inv_2
xphi3 phs3 0 0 vbench vbench phb3 sky130_fd_sc_hd__inv_1
xpho3 phb3 0 0 vbench vbench ph3 sky130_fd_sc_hd__inv_2

* gate_en, inverted here and again by the kit inverter
* After a long first window, six enables and six disables step by a twelfth of a ph0
* period against ph0, then a 0.5 ns enable and a 0.5 ns disable.
vens ens 0 pwl(0 {vdd} 3.000n {vdd} 3.050n 0 23.000n 0 23.050n {vdd} 30.000n {vdd} 30.050n 0
+ 36.282n 0 36.332n {vdd} 42.564n {vdd} 42.614n 0 48.846n 0 48.896n {vdd} 55.128n {vdd} 55.178n 0
+ 61.410n 0 61.460n {vdd} 67.692n {vdd} 67.742n 0 73.974n 0 74.024n {vdd} 80.256n {vdd} 80.306n 0
+ 86.538n 0 86.588n {vdd} 92.821n {vdd} 92.871n 0 99.103n 0 99.153n {vdd} 106.000n {vdd} 106.050n 0
+ 106.500n 0 106.550n {vdd} 112.000n {vdd} 112.050n 0 118.000n 0 118.050n {vdd} 118.500n {vdd}
+ 118.550n 0 124.000n 0 124.050n {vdd})
xen ens 0 0 vbench vbench gate_en sky130_fd_sc_hd__inv_2

* four copies, fabric load 200 fF each
xdut0 vdd0 0 inp inn ph0 gate_en out0 ib0 outbuf
xdut1 vdd1 0 inp inn ph1 gate_en out1 ib1 outbuf
xdut2 vdd2 0 inp inn ph2 gate_en out2 ib2 outbuf
xdut3 vdd3 0 inp inn ph3 gate_en out3 ib3 outbuf
cload0 out0 0 200f
cload1 out1 0 200f
cload2 out2 0 200f
cload3 out3 0 200f

.option method=trap
.control
set num_threads=1

* only what the scan reads: the interpreter slows with every vector in the plot
save v(out0) v(out1) v(out2) v(out3) v(gate_en) v(vdd0) i(vdd0)
tran 2p 136n 0 15p

* supply current of copy 0 over whole fabric periods, enabled and gated off
meas tran idd_on avg i(vdd0) from=10n to=20n
meas tran idd_off avg i(vdd0) from=130n to=135.385n
meas tran out_off_max max v(out0) from=130n to=135.385n
let supply_ma = -idd_on*1e3
let gated_off_ma = -idd_off*1e3

* pulse scan
* Walks every output once: high pulses between 50% crossings, excursions above 20%
* that never reach 80% count as runts, and each enable of 4 ns or more after a disable
* of 4 ns or more is timed to the first rising edge of its copy.
let vh = v(vdd0)[0]
let th2 = 0.2*vh
let th5 = 0.5*vh
let th8 = 0.8*vh
let period = 1/1.3e9
let en = v(gate_en)
let n = length(time)
let min_width = 1
let runts = 0
let pulses = 0
let duty_sum = 0
let duty_count = 0
let delay_max = 0
let delay_min = 1
let delay_count = 0
foreach node out0 out1 out2 out3
  let y = v($node)
  let k = 1
  let t_rise = -1
  let high = 0
  let peak = 0
  let t_en = -1
  let t_dis = -10e-9
  while k < n
    let a = y[k-1]
    let b = y[k]
    let t0 = time[k-1]
    let t1 = time[k]
    if en[k-1] < th5 & en[k] >= th5
      let t_en = t0 + (t1 - t0)*(th5 - en[k-1])/(en[k] - en[k-1])
      if (t_en - t_dis) < 4e-9
        let t_en = -1
      end
    end
    if en[k-1] >= th5 & en[k] < th5
      let t_dis = t0
      if t_en > 0 & (t0 - t_en) < 4e-9
        let t_en = -1
      end
    end
    if a < th5 & b >= th5
      let t_rise = t0 + (t1 - t0)*(th5 - a)/(b - a)
      if t_en > 0 & t1 > 2e-9
        let delay = t_rise - t_en
        if delay > delay_max
          let delay_max = delay
        end
        if delay < delay_min
          let delay_min = delay
        end
        let delay_count = delay_count + 1
        let t_en = -1
      end
    end
    if a >= th5 & b < th5 & t_rise > 2e-9
      let t_fall = t0 + (t1 - t0)*(a - th5)/(a - b)
      let width = t_fall - t_rise
      let pulses = pulses + 1
      if width < min_width
        let min_width = width
      end
      if t_rise > 10e-9 & t_fall < 20e-9
        let duty_sum = duty_sum + width
        let duty_count = duty_count + 1
      end
    end
    if b >= th2 & high = 0
      let high = 1
      let peak = b
    end
    if high = 1 & b > peak
      let peak = b
    end
    if b < th2 & high = 1
      let high = 0
      if peak < th8 & t1 > 2e-9
        let runts = runts + 1
      end
    end
    let k = k + 1
  end
end

if runts > 0
  let min_width = 0
end
let min_pulse_pct = 100*min_width/period
let duty_pct = 100*duty_sum/duty_count/period
let enable_delay_max_ns = delay_max*1e9
let enable_delay_min_ns = delay_min*1e9
echo "duty_pct = $&duty_pct"
echo "min_pulse_pct = $&min_pulse_pct"
echo "runts = $&runts"
echo "pulses = $&pulses"
echo "supply_ma = $&supply_ma"
echo "gated_off_ma = $&gated_off_ma"
echo "gated_off_high_v = $&out_off_max"
echo "enable_delay_max_ns = $&enable_delay_max_ns"
echo "enable_delay_min_ns = $&enable_delay_min_ns"
echo "enables_timed = $&delay_count"
.endc
.end
