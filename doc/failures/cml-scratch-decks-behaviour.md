# Scratch decks disagreed with the signoff runs

**Seen.** A converter tuned in scratch decks to 53.8% duty cycle gave 57.0% in the signoff run of the same
netlist and header. Earlier, a scratch deck stopped with "Pclm = -0.518 is not positive" on a
nfet_01v8 of w=6 l=0.5 nf=4, and fingered mirrors came out 12% off their ratio.

**Cause.** signoff starts ngspice with `set ngbehavior=hsa`; plain ngspice does not. Without it, the kit's
models pick their bin from the total width of a fingered device, so nf changes the model. Note also that `mult`
on this kit's transistors only scales mismatch in both modes: w=2 mult=2 gives the current of w=2.

**Fix.** Scratch decks are run with signoff's own start-up file (SPICE_USERINIT_DIR pointed at a copy of it),
and every multiplied device uses nf with the total width.
