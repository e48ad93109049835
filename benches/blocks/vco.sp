vco block bench: band 16, start-up, tuning ends, supply current and park

* supplies and bias
vsupply vdd 0 {vdd}
vdriver vdrv 0 {vdd}
vdivider vdiv 0 {vdd}
* bias block, powered up; the outputs of other blocks sunk at 0 V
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

* band 16 and enable from kit inverters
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
* en falls at 32 ns and rises again at 62 ns
venb enb 0 pulse(0 {vdd} 32n 50p 50p 30n 1u)
xen enb 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_1

* control voltage through the filter's R3 and C3
vcontrol vc 0 0.85
r3 vc vctrl 15k
c3 vctrl 0 1.5p

xvco vdd 0 p n vctrl b0 b1 b2 b3 b4 en ib tref vco
xcoil 0 p n coil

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
* ngspice's transient has no device noise. Each run starts from a differential step around the running
* common mode (0.535 V at tt; the tank idles 0.16 V higher), and 5 fC into one side restarts the tank
* after the park.
.ic v(p)=0.585 v(n)=0.485
ikick 0 p pulse(0 50u 63n 20p 20p 80p 1u)

.option method=trap
.control
set num_threads=1

* band 16 at 0.85 V: running, parked, woken
tran 0.1p 100n 0 7p
let vd = v(p) - v(n)
let vcm = 0.5 * (v(p) + v(n))
let idd = -i(vsupply)
meas tran period trig vd val=0 rise=1 td=20n targ vd val=0 rise=25 td=20n
meas tran top max v(p) from=20n to=30n
meas tran bottom min v(p) from=20n to=30n
meas tran vcm_085_v avg vcm from=20n to=30n
meas tran current avg idd from=20n to=30n
meas tran vctrl_085_v avg v(vctrl) from=20n to=30n
meas tran swing_park pp vd from=50n to=60n
meas tran i_park avg idd from=50n to=60n
meas tran t_amp when vd=0.5 rise=1 td=62n
meas tran period_wake trig vd val=0 rise=1 td=90n targ vd val=0 rise=25 td=90n
meas tran vctrl_wake_v avg v(vctrl) from=90n to=100n
let f_085_ghz = 24 / period / 1e9
let amp_085_v = 0.5 * (top - bottom)
let i_ma = current * 1e3
let i_park_ua = i_park * 1e6
let swing_park_mv = swing_park * 1e3
let t_wake_ns = (t_amp - 62e-9) * 1e9
let f_wake_error_mhz = (24 / period_wake - 24 / period) / 1e6
echo "f_085_ghz = $&f_085_ghz"
echo "amp_085_v = $&amp_085_v"
echo "vcm_085_v = $&vcm_085_v"
echo "vctrl_085_v = $&vctrl_085_v"
echo "i_ma = $&i_ma"
echo "i_park_ua = $&i_park_ua"
echo "swing_park_mv = $&swing_park_mv"
echo "t_wake_ns = $&t_wake_ns"
echo "f_wake_error_mhz = $&f_wake_error_mhz"
echo "vctrl_wake_v = $&vctrl_wake_v"
destroy all

* control range ends, running throughout
alter @venb[pulse] = [ 0 0 0 50p 50p 1u 2u ]
alter @ikick[pulse] = [ 0 0 0 20p 20p 80p 1u ]

alter vcontrol dc=0.3
tran 0.1p 30n 0 7p
let vd = v(p) - v(n)
meas tran period trig vd val=0 rise=1 td=20n targ vd val=0 rise=21 td=20n
meas tran top max v(p) from=20n to=30n
meas tran bottom min v(p) from=20n to=30n
let f_030_ghz = 20 / period / 1e9
let amp_030_v = 0.5 * (top - bottom)
echo "f_030_ghz = $&f_030_ghz"
echo "amp_030_v = $&amp_030_v"
set f_low = $&f_030_ghz
destroy all

alter vcontrol dc=1.4
tran 0.1p 30n 0 7p
let vd = v(p) - v(n)
meas tran period trig vd val=0 rise=1 td=20n targ vd val=0 rise=21 td=20n
meas tran top max v(p) from=20n to=30n
meas tran bottom min v(p) from=20n to=30n
let f_140_ghz = 20 / period / 1e9
let amp_140_v = 0.5 * (top - bottom)
echo "f_140_ghz = $&f_140_ghz"
echo "amp_140_v = $&amp_140_v"
let kvco_mhz_v = (f_140_ghz - $f_low) / 1.1 * 1e3
echo "kvco_mhz_v = $&kvco_mhz_v"
.endc
.end
