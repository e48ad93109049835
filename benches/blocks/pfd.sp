Echlo PFD: up and dn widths against the fb offset, reset pulse, edge crossing

vdd vdd 0 {vdd}
vmid mid 0 0.85

* reference: 100 MHz pulse through two kit inverters
vrefsrc refsrc 0 pulse(0 {vdd} 5n 60p 60p 4.94n 10n)
xri1 refsrc 0 0 vdd vdd refb sky130_fd_sc_hd__inv_1
xri2 refb 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2

* feedback: 1.2 ns pulses, one aligned cycle, then two cycles at each offset from -1 ns to +1 ns
vfbsrc fbsrc 0 pwl(0 0
+ 5.000n 0 5.060n {vdd} 6.260n {vdd} 6.320n 0   14.000n 0 14.060n {vdd} 15.260n {vdd} 15.320n 0
+ 24.000n 0 24.060n {vdd} 25.260n {vdd} 25.320n 0   34.500n 0 34.560n {vdd} 35.760n {vdd} 35.820n 0
+ 44.500n 0 44.560n {vdd} 45.760n {vdd} 45.820n 0   54.800n 0 54.860n {vdd} 56.060n {vdd} 56.120n 0
+ 64.800n 0 64.860n {vdd} 66.060n {vdd} 66.120n 0   74.900n 0 74.960n {vdd} 76.160n {vdd} 76.220n 0
+ 84.900n 0 84.960n {vdd} 86.160n {vdd} 86.220n 0   94.950n 0 95.010n {vdd} 96.210n {vdd} 96.270n 0
+ 104.950n 0 105.010n {vdd} 106.210n {vdd} 106.270n 0   115.000n 0 115.060n {vdd} 116.260n {vdd} 116.320n 0
+ 125.000n 0 125.060n {vdd} 126.260n {vdd} 126.320n 0   135.050n 0 135.110n {vdd} 136.310n {vdd} 136.370n 0
+ 145.050n 0 145.110n {vdd} 146.310n {vdd} 146.370n 0   155.100n 0 155.160n {vdd} 156.360n {vdd} 156.420n 0
+ 165.100n 0 165.160n {vdd} 166.360n {vdd} 166.420n 0   175.200n 0 175.260n {vdd} 176.460n {vdd} 176.520n 0
+ 185.200n 0 185.260n {vdd} 186.460n {vdd} 186.520n 0   195.500n 0 195.560n {vdd} 196.760n {vdd} 196.820n 0
+ 205.500n 0 205.560n {vdd} 206.760n {vdd} 206.820n 0   216.000n 0 216.060n {vdd} 217.260n {vdd} 217.320n 0
+ 226.000n 0 226.060n {vdd} 227.260n {vdd} 227.320n 0)
xfi1 fbsrc 0 0 vdd vdd fbb sky130_fd_sc_hd__inv_1
xfi2 fbb 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2

* enable rises at 2 ns
vensrc ensrc 0 pwl(0 {vdd} 2n {vdd} 2.06n 0)
xei ensrc 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

vddp vddp 0 {vdd}
xpfd vddp 0 ref fb up dn upb dnb updn en pfd

* loads: the pump's steering switches and one inverter on updn
xmlu1 mid up pu vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmlu2 mid upb pu vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmld1 mid dn nd 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmld2 mid dnb nd 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6
rpu pu mid 1k
rnd nd mid 1k
xlock updn 0 0 vdd vdd updnb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option method=trap
tran 2p 232n 0 5p

* one window per offset: the second cycle of each pair, ref edge at 10n*k + 5n
compose offsets values -1000 -500 -200 -100 -50 0 50 100 200 500 1000
compose starts values 25n 45n 65n 85n 105n 125n 145n 165n 185n 205n 225n
let k = 0
let half = v(vdd)[0]/2
foreach label m1000 m500 m200 m100 m50 0 p50 p100 p200 p500 p1000
  let t0 = starts[k] - 2n
  meas tran upw_$label trig v(up) val=$&half td=$&t0 rise=1 targ v(up) val=$&half td=$&t0 fall=1
  meas tran dnw_$label trig v(dn) val=$&half td=$&t0 rise=1 targ v(dn) val=$&half td=$&t0 fall=1
  let diff = (upw_$label - dnw_$label)*1e12
  echo "diff_ps_$label = $&diff"
  let k = k + 1
end

* linearity: slope near zero and over the full span
let slope_small = (upw_p50 - dnw_p50 - upw_m50 + dnw_m50)*1e12/100
let slope_full = (upw_p1000 - dnw_p1000 - upw_m1000 + dnw_m1000)*1e12/2000
echo "slope_small = $&slope_small"
echo "slope_full = $&slope_full"

* reset pulse and delay line, at zero offset
meas tran reset_width trig v(xpfd.rstb) val=$&half td=123n fall=1 targ v(xpfd.rstb) val=$&half td=123n rise=1
meas tran delay_line trig v(xpfd.both) val=$&half td=123n fall=1 targ v(xpfd.dly) val=$&half td=123n fall=1
let reset_delay = delay_line*1e12
echo "reset_delay_ps = $&reset_delay"
meas tran min_pulse trig v(dn) val=$&half td=123n rise=1 targ v(dn) val=$&half td=123n fall=1

* true and complement crossings at zero offset
meas tran cross_up_rise find v(up) when v(up)=v(upb) td=123n cross=1
meas tran cross_up_fall find v(up) when v(up)=v(upb) td=123n cross=2
meas tran cross_dn_rise find v(dn) when v(dn)=v(dnb) td=123n cross=1
meas tran cross_dn_fall find v(dn) when v(dn)=v(dnb) td=123n cross=2
meas tran t_up_mid when v(up)=$&half td=123n rise=1
meas tran t_upb_mid when v(upb)=$&half td=123n fall=1
meas tran t_dn_mid when v(dn)=$&half td=123n rise=1
meas tran t_dnb_mid when v(dnb)=$&half td=123n fall=1
let skew_up = (t_up_mid - t_upb_mid)*1e12
let skew_dn = (t_dn_mid - t_dnb_mid)*1e12
echo "skew_up_ps = $&skew_up"
echo "skew_dn_ps = $&skew_dn"

* enable low holds reset: no pulse before en rises
meas tran up_before_en max v(up) from=0 to=2n

* supply current of the detector and its drivers
meas tran supply_avg avg i(vddp) from=20n to=220n
let supply = -supply_avg*1e6
echo "pfd_supply_ua = $&supply"
.endc
.end
