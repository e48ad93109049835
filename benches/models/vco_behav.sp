* LC oscillator as a phase model, with a tank-like differential sine
* f(vctrl) = f0 + kvco*(vctrl - vmid) + kcurv*(vctrl - vmid)^2
.subckt vco_behav vss p n vctrl
+ f0=2.635e9 kvco=75e6 kcurv=0 vmid=0.85 fnom=2.635e9 phase0=0 vcm=0.9 amplitude=0.5 rout=100

* excess phase, one volt a cycle
* Only f - fnom is integrated, so the node stays at a few volts where reltol cannot blur it.
* The source is held at zero in the operating point, where the shunt would give a huge value.
bexcess vss excess i = 1n*(f0 + kvco*(v(vctrl,vss)-vmid) + kcurv*(v(vctrl,vss)-vmid)**2 - fnom)*(time > 0)
cexcess excess vss 1n
* 1000 s time constant: under 1 fs of leak over 10 us
rexcess excess vss 1e12

* tank swing
bp tank_p vss v = vcm + amplitude*sin(2*pi*(fnom*time + phase0 + v(excess,vss)))
bn tank_n vss v = vcm - amplitude*sin(2*pi*(fnom*time + phase0 + v(excess,vss)))
* about the tank's parallel resistance at Q = 10, split over the two sides
rp tank_p p {rout}
rn tank_n n {rout}
.ends vco_behav
