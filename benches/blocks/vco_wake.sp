vco wake deck: band 16, the tail and the tank after en rises from a long standby, against a running tank

* supplies and bias; the oscillator on a supply of its own, so its current is the tail's
vsupply vdd 0 {vdd}
vtank vddvco 0 {vdd}
vdriver vdrv 0 {vdd}
vdivider vdiv 0 {vdd}
vpdb pdb 0 {vdd}
xpd pdb 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
xbias vdd 0 pd ib ibd1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_cp ib_ob ib_lor tref bias
vsink_d2 ib_d2 0 0
vsink_c0 ib_c0 0 0
vsink_c1 ib_c1 0 0
vsink_c2 ib_c2 0 0
vsink_c3 ib_c3 0 0
vsink_c4 ib_c4 0 0
vsink_c5 ib_c5 0 0
vsink_cp ib_cp 0 0
vsink_ob ib_ob 0 0
vsink_lor ib_lor 0 0

* band 16 from kit inverters
vbit0 bitb0 0 {vdd}
vbit1 bitb1 0 {vdd}
vbit2 bitb2 0 {vdd}
vbit3 bitb3 0 {vdd}
vbit4 bitb4 0 0
xbit0 bitb0 0 0 vdrv vdrv b0 sky130_fd_sc_hd__inv_1
xbit1 bitb1 0 0 vdrv vdrv b1 sky130_fd_sc_hd__inv_1
xbit2 bitb2 0 0 vdrv vdrv b2 sky130_fd_sc_hd__inv_1
xbit3 bitb3 0 0 vdrv vdrv b3 sky130_fd_sc_hd__inv_1
xbit4 bitb4 0 0 vdrv vdrv b4 sky130_fd_sc_hd__inv_1

* en from a kit inverter: low from the operating point (a standby long enough for every node to settle),
* rising at 5 ns
venb enb 0 pulse({vdd} 0 5n 50p 50p 10u 20u)
xen enb 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_1

* the tail reference's AC for the gate filter's response (no DC)
iac 0 ib dc 0 ac 1

* control voltage through the filter's R3 and C3
vcontrol vc 0 0.85
r3 vc vctrl 8k
c3 vctrl 0 1.5p

xvco vddvco 0 p n vctrl b0 b1 b2 b3 b4 en ib tref vco
xcoil 0 p n coil
* holds the tank still in the quiet run, open otherwise
rquiet p n 1g

* divider D1 as the tank's load, running, 10 fF on each output
vrstb rstb 0 {vdd}
xrst rstb 0 0 vdrv vdrv rst sky130_fd_sc_hd__inv_1
vend1b end1b 0 0
xend1 end1b 0 0 vdrv vdrv end1 sky130_fd_sc_hd__inv_1
xd1 vdiv 0 p n d1ip d1in d1qp d1qn rst end1 ibd1 cml_div2
cd1ip d1ip 0 10f
cd1in d1in 0 10f
cd1qp d1qp 0 10f
cd1qn d1qn 0 10f

* start
* ngspice's transient has no device noise: the running reference starts from a differential step, and
* 5 fC into one side starts the woken tank 0.1 ns after en.
.ic v(p)=0.585 v(n)=0.485
ikick 0 p pulse(0 50u 5.1n 20p 20p 80p 1u)

.option method=trap
.control
set num_threads=1

* quiet wake, the tank held still: the gate's kick and its return through the bypass (tran1)
alter rquiet = 1
tran 1p 5u 0 2n
alter rquiet = 1g

* woken at 5 ns from the parked operating point (tran2)
tran 0.1p 60n 0 7p

* running from the operating point: the settled tank
alter @venb[pulse] = [ 0 0 0 50p 50p 1u 2u ]
alter @ikick[pulse] = [ 0 0 0 20p 20p 80p 1u ]
tran 0.1p 50n 0 7p
let vd = v(p) - v(n)
let itank = -i(vtank)
meas tran period trig vd val=0 rise=1 td=40n targ vd val=0 rise=21 td=40n
meas tran vd_top max vd from=40n to=50n
meas tran vd_bottom min vd from=40n to=50n
meas tran i_run avg itank from=40n to=50n
meas tran tg_run avg v(xvco.tg) from=40n to=50n
let f_run = 20 / period
let peak_run = 0.5 * (vd_top - vd_bottom)
set f_run = $&f_run
set peak_run = $&peak_run
set i_run = $&i_run
set tg_run = $&tg_run

* gate filter's response from the tail's reference gate to the tail gate, running
ac dec 20 100 10meg
let filter_gain = mag(v(xvco.tg) / v(xvco.pg))
meas ac pole when filter_gain=0.7071 fall=1
let filter_db = db(filter_gain)
meas ac filter_1m find filter_db at=1e6
set pole = $&pole
set filter_1m = $&filter_1m

setplot tran1
let gate_error = v(xvco.tg) - v(xvco.pg)
meas tran tg_quiet_kick min gate_error from=5n to=100n
meas tran tg_quiet_1us avg gate_error from=0.95u to=1u
meas tran tg_quiet_5us avg gate_error from=4.9u to=5u
meas tran t_bypass_off when v(xvco.hold)=1.2 fall=1 td=5n
set tg_quiet_kick = $&tg_quiet_kick
set tg_quiet_1us = $&tg_quiet_1us
set tg_quiet_5us = $&tg_quiet_5us
set t_bypass_off = $&t_bypass_off

setplot tran2
let vd = v(p) - v(n)
let itank = -i(vtank)
let envelope = abs(vd)
meas tran i_parked avg itank from=2n to=4.9n
meas tran tg_parked avg v(xvco.tg) from=2n to=4.9n
meas tran i_first avg itank from=6n to=7n
meas tran tg_first avg v(xvco.tg) from=6n to=7n
meas tran t_half when envelope=$peak_run/2 rise=1 td=5n
meas tran t_settled when envelope=0.95*$peak_run rise=1 td=5n
meas tran period trig vd val=0 rise=1 td=50n targ vd val=0 rise=21 td=50n
meas tran tg_late avg v(xvco.tg) from=50n to=60n
meas tran i_late avg itank from=50n to=60n
let tail_first_pct = 100 * (i_first - i_parked) / ($i_run - i_parked)
let tail_late_pct = 100 * (i_late - i_parked) / ($i_run - i_parked)
let t_half_ns = (t_half - 5e-9) * 1e9
let t_settled_ns = (t_settled - 5e-9) * 1e9
let f_wake_error_mhz = (20 / period - $f_run) / 1e6
let tg_kick_mv = (tg_first - $tg_run) * 1e3
let tg_late_mv = (tg_late - $tg_run) * 1e3
let tg_parked_mv = (tg_parked - $tg_run) * 1e3
let i_run_ma = ($i_run - i_parked) * 1e3
let f_run_ghz = $f_run / 1e9
let amp_run_v = $peak_run / 2
let tg_quiet_kick_mv = $tg_quiet_kick * 1e3
let tg_quiet_1us_mv = $tg_quiet_1us * 1e3
let tg_quiet_5us_mv = $tg_quiet_5us * 1e3
let t_bypass_off_us = ($t_bypass_off - 5e-9) * 1e6
let filter_pole_khz = $pole / 1e3
let filter_1m_db = $filter_1m
echo "filter_pole_khz = $&filter_pole_khz"
echo "filter_1m_db = $&filter_1m_db"
echo "f_run_ghz = $&f_run_ghz"
echo "amp_run_v = $&amp_run_v"
echo "i_run_ma = $&i_run_ma"
echo "tail_first_pct = $&tail_first_pct"
echo "tail_late_pct = $&tail_late_pct"
echo "t_half_ns = $&t_half_ns"
echo "t_settled_ns = $&t_settled_ns"
echo "f_wake_error_mhz = $&f_wake_error_mhz"
echo "tg_parked_mv = $&tg_parked_mv"
echo "tg_kick_mv = $&tg_kick_mv"
echo "tg_late_mv = $&tg_late_mv"
echo "tg_quiet_kick_mv = $&tg_quiet_kick_mv"
echo "tg_quiet_1us_mv = $&tg_quiet_1us_mv"
echo "tg_quiet_5us_mv = $&tg_quiet_5us_mv"
echo "t_bypass_off_us = $&t_bypass_off_us"
.endc
.end
