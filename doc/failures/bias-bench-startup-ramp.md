# Bias bench: start-up transient read no current

**Seen.** After the supply ramp the bench printed ib_cp_ramp_ua of 1e-15 A and never found the start-up time,
so the block looked stuck at zero.

**Run.** `signoff sim signoff/echlo.toml blk_bias --corner tt --out build/signoff/bias_tt`, first version.

**Cause.** The deck set the supply's DC value to zero and then its ramp with `alter @vsup[pwl]`. On a source
declared with only a DC value the PWL did not take, so the transient ran with the supply at 0 V.

**Fix.** The supply and power-down sources carry both a DC value and their PWL in the netlist line. DC
analyses use the DC value and the transient uses the PWL. The core now starts at 7.1 us into the 10 us ramp
and recovers 29 ns after power-down is released.
