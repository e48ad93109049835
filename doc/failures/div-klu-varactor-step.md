# Div bench: time step collapse at fast inside the kit varactors

**Seen.** At fast the div bench counted 14 fb edges correctly and then stopped at 152.129 ns. ngspice printed
"Error: 49652.9 out of range for cosh in line b.xvco.xvar2p.bcg" eight times, then "Timestep too small;
time = 1.52129e-07, timestep = 8.75e-24: trouble with node "b0"". The run was void.

**Run.** `signoff sim signoff/echlo.toml div --corner fast --out build/signoff/div_fast`. Then copies of its run
folder under build/ with KLU and Sparse, writing every vector and the devices' last state (`show all`) at the stop.

**Cause.**
- The fb edge at 151.919 ns sets the next codes through the pattern generator 0.21 ns later, at
  152.128968 ns. The last accepted point lay 25 fs before that event, after a run of 7 ps steps. ngspice had
  to take a 25 fs step, the shortest of the run; before it, the shortest step after release was 0.44 ps.
- That step failed, and so did every cut of it by 8, until the step went below delmin (7e-23 s, 1e-11 of the
  7 ps maximum step). ngspice builds the varactor's charge expression as a B source that drives
  a 1 H inductor, whose voltage is dq/dt, and a unit transconductance that returns that voltage as a current.
  In the last failed iterate only the varactors' internal nodes had gone wild: megavolts across their B and G
  sources, and 2 MA in vctrl's source. Every MOSFET was at its normal bias.
- With Sparse 1.3 in place of KLU, the same deck reached the same event 92 fs later, with the same 25 fs gap
  before it. It took the 25 fs step, then steps of 51 fs, 0.1 ps and so on, and reached 158 ns with no
  ratio errors over 13 periods. At 25 fs the inductor's 2L/h is 8e13, next to charge derivatives near 1e-13.
  KLU keeps the pivot order of its last full factorisation, and we take that to be why it fails; we did not trace
  it inside KLU. Under KLU, `minbreak=0.1p` did not stop the 25 fs step, and the run failed in the same way.
- The loop bench's short deck met the same overflow in the same varactor at tt under trap and KLU, and ran
  through with Sparse (loop-varactor-klu.md); which step started it there was not traced.
- The oscillator is not at fault: every varactor node has a DC path. The gates reach the ladder taps through
  6.2 kOhm, and the wells sit on vctrl.

**Fix.** The deck uses `.option method=trap sparse`, the default solver of this ngspice, with the same 7 ps maximum
step (about 54 steps a VCO cycle). With it, `signoff sim signoff/echlo.toml div --corner fast --out
build/signoff/h12_div_fast` took the same 25 fs step at 152.129 ns and ran to the end with no ratio errors over 13
periods. At tt, the figures matched those of the same cells under KLU to five digits (window slack 0.4507 T in
both). A run at fast takes about 18 minutes instead of 14.

**Later.** The div bench drives D1 from a CML stage and has no varactor, so it is back on KLU
(div-bench-cpu.md). Decks with the transistor oscillator keep Sparse.
