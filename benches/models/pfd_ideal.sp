* Tristate phase-frequency detector, ideal, with edges timed by its analog inputs
.subckt pfd_ideal vdd vss ref fb up dn upb dnb updn en treset=200p

* inputs to logic
.model logic_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
ainputs [ref fb en] [ref_d fb_d en_d] logic_in
.model logic_high d_pullup(load=1f)
ahigh one logic_high

* state: set on the rising edge, cleared by the reset
.model logic_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
aup one ref_d null reset up_d null logic_ff
adn one fb_d null reset dn_d null logic_ff

* reset after both, or while disabled
.model reset_delay d_and(rise_delay={treset} fall_delay=1p)
.model logic_inv d_inverter(rise_delay=1p fall_delay=1p)
.model logic_or d_or(rise_delay=1p fall_delay=1p)
.model logic_and d_and(rise_delay=1p fall_delay=1p)
aboth [up_d dn_d] both reset_delay
aoff en_d off logic_inv
areset [both off] reset logic_or

* armed: the next input edge sets the state
* Set while the input is low; a reset that comes while the input is still high disarms.
aref_low ref_d ref_low logic_inv
afb_low fb_d fb_low logic_inv
aset_up [ref_low en_d] set_up logic_and
aset_dn [fb_low en_d] set_dn logic_and
.model arm_ff d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=1 rise_delay=1p fall_delay=1p)
aarm_up zero reset set_up off arm_up null arm_ff
aarm_dn zero reset set_dn off arm_dn null arm_ff
.model logic_low d_pulldown(load=1f)
azero zero logic_low

* state to analog
* The 100 ps ramp is slower than an input edge, so it never leads the input's own waveform.
.model state_out dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=100p t_fall=100p)
astate [up_d dn_d arm_up arm_dn] [up_state dn_state up_armed dn_armed] state_out

* outputs: the input's own edge while armed, the state after it
* An adc_bridge sees an edge only at the next time step, so each output rises with its own
* input's waveform and the late state takes over once the input is high. UP and DN fall
* together on the reset event, so the pump charge is exactly I_cp times the edge spacing.
bup up_raw vss v = v(vdd,vss)*max(v(up_state), v(up_armed)*min(max(v(ref,vss)/v(vdd,vss), 0), 1))
bdn dn_raw vss v = v(vdd,vss)*max(v(dn_state), v(dn_armed)*min(max(v(fb,vss)/v(vdd,vss), 0), 1))
bupb upb_raw vss v = v(vdd,vss) - v(up_raw,vss)
bdnb dnb_raw vss v = v(vdd,vss) - v(dn_raw,vss)
bupdn updn_raw vss v = max(v(up_raw,vss), v(dn_raw,vss))

* outputs through a driver's resistance
* A bench that feeds a transistor pump puts kit inverters after these.
rup up_raw up 300
rupb upb_raw upb 300
rdn dn_raw dn 300
rdnb dnb_raw dnb 300
rupdn updn_raw updn 300
.ends pfd_ideal
