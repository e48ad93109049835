# Loop bring-up: a second Icarus co-simulation in the same run

**Seen.** The first oscillator-and-divider model kept its target count in a small Verilog module run by d_cosim
under Icarus (`simulation="ivlng"`). With the modulator's d_cosim in the same deck, ngspice printed
"This VVP simulation has already run and can not be reused" and "Duplicate value 1 in cm_irreversible()",
and then crashed with a segmentation fault.

**Run.** Scratch deck of the model with a Verilog code pattern in a second d_cosim, at tt, run with `ngspice -b`.

**Cause.** Icarus's simulation library runs one simulation in a process, and the modulator already uses it. Two
d_cosim instances with the default `irreversible=1` also clash.

**Fix.** The count moved out of Verilog into XSPICE digital primitives: five latched ratio bits, a 20-bit adder of
full and half adders and a 20-bit register of `d_dff`. A Verilator build of the same module (`ngspice vlnggen`,
`irreversible=2`) also ran, but it took 18 s to compile in every run folder and added about 95 us of CPU time to
each time step, so it was dropped.
