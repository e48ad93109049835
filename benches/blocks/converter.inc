* stimulus, loads and measurements shared by the two converters' block decks; each deck defines `converter`

* CML-level sources: 0.5 V single-ended swing below vdd, 60 ps edges, 600 Ohm like a CML load
.param fslow=650e6 ffast=1.3e9 tedge=60p
vpa spa 0 pulse({vdd-0.5} {vdd} 0 {tedge} {tedge} {0.5/fslow-tedge} {1/fslow})
vna sna 0 pulse({vdd} {vdd-0.5} 0 {tedge} {tedge} {0.5/fslow-tedge} {1/fslow})
vpb spb 0 pulse({vdd-0.5} {vdd} 0 {tedge} {tedge} {0.5/ffast-tedge} {1/ffast})
vnb snb 0 pulse({vdd} {vdd-0.5} 0 {tedge} {tedge} {0.5/ffast-tedge} {1/ffast})
rpa spa inpa 600
rna sna inna 600
rpb spb inpb 600
rnb snb inpb_n 600
cw_inpa inpa 0 10f
cw_inna inna 0 10f
cw_inpb inpb 0 10f
cw_innb inpb_n 0 10f

* supplies, one per converter so each current is read alone
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddc vddc 0 {vdd}
vddl vddl 0 {vdd}
vddd vddd 0 {vdd}

* bias: 20 uA into each ib, as from the bias block
iba vddl iba 20u
ibb vddl ibb 20u
ibc vddl ibc 20u
ibd vddl ibd 20u

* enables from kit tie cells
xtie 0 0 vddl vddl enhi enlo sky130_fd_sc_hd__conb_1

* converters under test, each loaded with 15 fF of clock gates and wiring; d is held in reset
xa vdda 0 inpa inna outa enlo enhi iba converter
xb vddb 0 inpb inpb_n outb enlo enhi ibb converter
xc vddc 0 inpa inna outc enlo enlo ibc converter
xd vddd 0 inpb inpb_n outd enhi enhi ibd converter
cla outa 0 15f
clb outb 0 15f
clc outc 0 15f
cld outd 0 15f

.option method=trap
.control
tran 2p 16n 0 2p

* 650 MHz: the sixth input rise and the output edges that follow it
let dina = v(inpa) - v(inna)
meas tran a_in_r when dina=0 rise=6
meas tran a_out_r when v(outa)=0.9 rise=1 td=$&a_in_r
meas tran a_in_f when dina=0 fall=1 td=$&a_in_r
meas tran a_out_f when v(outa)=0.9 fall=1 td=$&a_in_f
meas tran a_out_r2 when v(outa)=0.9 rise=1 td=$&a_out_f
meas tran a_idd avg i(vdda) from=4.6154n to=13.8462n
let c650_delay_rise_ps = (a_out_r - a_in_r)*1e12
let c650_delay_fall_ps = (a_out_f - a_in_f)*1e12
let c650_duty_pct = (a_out_f - a_out_r)/(a_out_r2 - a_out_r)*100
let c650_idd_ua = -a_idd*1e6

* 1.3 GHz
let dinb = v(inpb) - v(inpb_n)
meas tran b_in_r when dinb=0 rise=12
meas tran b_out_r when v(outb)=0.9 rise=1 td=$&b_in_r
meas tran b_in_f when dinb=0 fall=1 td=$&b_in_r
meas tran b_out_f when v(outb)=0.9 fall=1 td=$&b_in_f
meas tran b_out_r2 when v(outb)=0.9 rise=1 td=$&b_out_f
meas tran b_idd avg i(vddb) from=4.6154n to=13.8462n
let c1300_delay_rise_ps = (b_out_r - b_in_r)*1e12
let c1300_delay_fall_ps = (b_out_f - b_in_f)*1e12
let c1300_duty_pct = (b_out_f - b_out_r)/(b_out_r2 - b_out_r)*100
let c1300_idd_ua = -b_idd*1e6

* disabled converter
meas tran c_idd avg i(vddc) from=4n to=16n
meas tran c_out max v(outc) from=4n to=16n
let off_idd_ua = -c_idd*1e6
let off_out_max_v = c_out

* converter held in reset with its inputs running
meas tran d_out max v(outd) from=4n to=16n
let rst_out_max_v = d_out

echo "c650_delay_rise_ps = $&c650_delay_rise_ps"
echo "c650_delay_fall_ps = $&c650_delay_fall_ps"
echo "c650_duty_pct = $&c650_duty_pct"
echo "c650_idd_ua = $&c650_idd_ua"
echo "c1300_delay_rise_ps = $&c1300_delay_rise_ps"
echo "c1300_delay_fall_ps = $&c1300_delay_fall_ps"
echo "c1300_duty_pct = $&c1300_duty_pct"
echo "c1300_idd_ua = $&c1300_idd_ua"
echo "off_idd_ua = $&off_idd_ua"
echo "off_out_max_v = $&off_out_max_v"
echo "rst_out_max_v = $&rst_out_max_v"
.endc
