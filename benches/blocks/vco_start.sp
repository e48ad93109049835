vco cold start: taps and tail gate from the bias block's release to the first count, tank held

vsupply vdd 0 {vdd}
vdriver vdrv 0 {vdd}

* bias released at 1 us, en 0.64 us later (BIAS_WAIT); the first count starts 20.5 us after en
vpdb pdb 0 pwl(0 0 1u 0 1.05u {vdd})
xpd pdb 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
xbias vdd 0 pd ib ibd1 ib_d2 ib_c0 ib_c1 ib_c2 ib_c3 ib_c4 ib_c5 ib_cp ib_ob ib_lor tref bias
vsink_d1 ibd1 0 0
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
venb enb 0 pwl(0 {vdd} 1.64u {vdd} 1.65u 0)
xen enb 0 0 vdrv vdrv en sky130_fd_sc_hd__inv_1

* control voltage through the filter's R3 and C3
vcontrol vc 0 0.85
r3 vc vctrl 8k
c3 vctrl 0 1.5p

* The tank is shorted so that it does not run: the taps and the tail gate settle from the bias alone,
* and 40 us of a running tank would take hours.
xvco vdd 0 p n vctrl b0 b1 b2 b3 b4 en ib tref vco
rshort p n 1

.option method=trap
.control
set num_threads=1
tran 10n 40u 0 20n uic
meas tran bypass_open when v(xvco.bypass)={vdd}/2 fall=1 from=1.7u
let bypass_open_after_en_us = bypass_open * 1e6 - 1.65
foreach node t1 t2 t3 t4 t5 tg
  meas tran first_$node find v(xvco.$node) at=22.2u
  meas tran final_$node find v(xvco.$node) at=40u
  let error_{$node}_mv = 1e3 * (first_$node - final_$node)
  print error_{$node}_mv
end
print bypass_open_after_en_us
.endc
.end
