# vco: the filtered taps settle after the band search begins

**Seen.** From a 10 us supply ramp, the taps come within 10 mV of their final values 75 us after the ramp
starts at tt (86 us at slow, 59 us at fast), and within 1 mV after 106 / 111 / 92 us. At 20.5 us, the
logic's VCO_WAIT, the taps are 0.11 to 0.45 V low at tt.

**Run.** `build/taps/s/settle.py` (scratch deck: bias block and vco, parked, `tran` of 120 us from the ramp
at each corner), schematic.

**Cause.** Each tap sits behind 0.8 MOhm into 10 pF (8 us, a 20 kHz pole) to filter the reference's noise,
and the taps start from 0 V. The slow corner's poly is 20% higher.

**Fix.** Not fixed. A search on unsettled taps picks a band for the wrong tuning. Either the sequencer waits
about 90 us before the search (within the 150 us cold start), or the tap filters are bypassed while the
bias starts (a switch across each 0.8 MOhm resistor, closed by a power-up signal), or the pole moves to
about 50 kHz, which settles within 20 us and filters the reference's noise less.
