Echlo loss-of-reference ring: frequency, supply current, start-up and power-down

vdd vdd 0 {vdd}
vddr vddr 0 {vdd}

* power-down from a source through a kit inverter: low from the start, set at 120 ns, released at 160 ns
vpdsrc pdsrc 0 dc {vdd} pwl(0 {vdd} 120n {vdd} 120.06n 0 160n 0 160.06n {vdd})
xpdi pdsrc 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

* the bias block feeds ib_lor; its other outputs run into grounded sources as in the loop
xbias vdd 0 pd o_vco o_d1 o_d2 o_c0 o_c1 o_c2 o_c3 o_c4 o_c5 o_cp o_ob ib_lor o_tref bias
vo_vco o_vco 0 0
vo_d1 o_d1 0 0
vo_d2 o_d2 0 0
vo_c0 o_c0 0 0
vo_c1 o_c1 0 0
vo_c2 o_c2 0 0
vo_c3 o_c3 0 0
vo_c4 o_c4 0 0
vo_c5 o_c5 0 0
vo_cp o_cp 0 0
vo_ob o_ob 0 0
vo_tref o_tref 0 0
vib ib_lor ib 0

* the ring on its own supply source, loaded by a kit flip-flop's clock pin
xlor vddr 0 pd ib out lor_osc
xff out vdd vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1

* The operating point leaves every stage at its trip point; one node starts low to kick the ring.
.ic v(xlor.n1)=0

.control
set num_threads=1
option method=trap
op
let vhalf = v(vdd)/2
set half = "$&vhalf"

tran 10p 320n 0 40p

* frequency over 20 cycles from 20 ns; restart from the release of pd, the bias block's wake included
meas tran t_a when v(out)=$half rise=1 td=20n
meas tran t_b when v(out)=$half rise=21 td=20n
meas tran t_first when v(out)=$half rise=1 td=160n
meas tran t_fall when v(out)=$half fall=1 td=t_a
let freq = 20/(t_b - t_a)/1e6
let duty = 100*(t_fall - t_a)*(freq*1e6)
let start = (t_first - 160.03n)*1e9
meas tran i_ring avg i(vddr) from=t_a to=t_b
meas tran i_ref avg i(vib) from=t_a to=t_b
let supply = -i_ring*1e6
let iref = i_ref*1e6
meas tran out_high max v(out) from=t_a to=t_b
meas tran out_low min v(out) from=t_a to=t_b

* power-down: out low 30 ns after pd is set
meas tran pd_out max v(out) from=150n to=160n

echo "freq_mhz = $&freq"
echo "supply_ua = $&supply"
echo "ib_ua = $&iref"
echo "duty_pct = $&duty"
echo "start_ns = $&start"
echo "out_high_v = $&out_high"
echo "out_low_v = $&out_low"
echo "pd_out_v = $&pd_out"

* static current of the ring in power-down
alter vpdsrc dc=0
op
let pd_supply = -i(vddr)*1e9
echo "pd_supply_na = $&pd_supply"
.endc
.end
