Echlo loop filter: impedance at vcp and transfer to vctrl against the hand formula

* bias and AC drive
vmid mid 0 0.85
rmid mid vcp 10g
iin 0 vcp dc 0 ac 1

xlpf 0 vcp vctrl lpf

* varactor load of the oscillator on vctrl, left out here: the formula uses C3 alone

.control
set num_threads=1
ac dec 20 10k 100meg

* hand formula from the design values
let s = j(2*pi*frequency)
let c1 = 120p
let r1 = 11k
let c2 = 3p
let r3 = 8k
let c3 = 1.5p
let y = s*c2 + 1/(r1 + 1/(s*c1)) + 1/(r3 + 1/(s*c3))
let zhand = 1/y
let hhand = 1/(1 + s*r3*c3)

* ratios simulated over hand
let zmag = abs(v(vcp))/abs(zhand)
let zphase = (cph(v(vcp)) - cph(zhand))*180/pi
let hmag = abs(v(vctrl)/v(vcp))/abs(hhand)
let hphase = (cph(v(vctrl)/v(vcp)) - cph(hhand))*180/pi

meas ac z_ratio_100k find zmag at=100k
meas ac z_ratio_1m find zmag at=1meg
meas ac z_ratio_10m find zmag at=10meg
meas ac z_phase_deg_100k find zphase at=100k
meas ac z_phase_deg_1m find zphase at=1meg
meas ac z_phase_deg_10m find zphase at=10meg
meas ac h_ratio_100k find hmag at=100k
meas ac h_ratio_1m find hmag at=1meg
meas ac h_ratio_10m find hmag at=10meg
meas ac h_phase_deg_100k find hphase at=100k
meas ac h_phase_deg_1m find hphase at=1meg
meas ac h_phase_deg_10m find hphase at=10meg

let zabs = abs(v(vcp))
meas ac z_ohm_100k find zabs at=100k
meas ac z_ohm_1m find zabs at=1meg
meas ac z_ohm_10m find zabs at=10meg
.endc
.end
