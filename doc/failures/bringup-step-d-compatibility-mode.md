# Loop bring-up: step d started from the wrong lock voltage

**Seen.** Scratch copies of the step d deck with vctrl held gave band 12 at 2.626 GHz for 0.98 V and
2.634 GHz for 1.08 V (77 MHz/V), so the lock voltage looked like 1.11 V and the pump code like 13. The
first whole run of step d was started from 1.14 V on those figures. A rerun of the loop bench's own
divider fit deck at 0.95 V in the same scratch setting gave 2.6236 GHz, 9 MHz under the 2.6327 GHz that
the loop bench had printed from the same netlist under signoff.

**Run.** Scratch decks at tt with `ngspice -b` in folders under `build/`, 60 ns each with vctrl held at
0.88, 0.98, 1.08 and 1.18 V, the tank's frequency timed over 80 cycles from 25 ns.

**Cause.** signoff runs ngspice with its own `.spiceinit`, which sets `ngbehavior=hsa` (HSPICE
compatibility for every file). The kit's models evaluate differently without it, and the scratch folders
had no `.spiceinit`, so the oscillator ran 9 MHz slow there. The stopped run was never judged.

**Fix.** Every scratch folder gets a copy of the `.spiceinit` that signoff writes into its run folder
(`build/signoff/<run>/spice/.spiceinit`). Rerun that way, band 12 gives 2.627, 2.635 and 2.643 GHz at
0.88, 0.98 and 1.08 V (80 MHz/V at 0.98 V), which agrees with the loop bench. The deck starts vctrl at
1.01 V with pump code 11.
