# vco: the filtered taps settle after the band search begins

**Seen.** From a 10 us supply ramp, the taps come within 10 mV of their final values 75 us after the ramp
starts at tt (86 us at slow, 59 us at fast), and within 1 mV after 106 / 111 / 92 us. At 20.5 us, the
logic's VCO_WAIT, the taps are 0.11 to 0.45 V low at tt.

**Run.** `build/taps/s/settle.py` (scratch deck: bias block and vco, parked, `tran` of 120 us from the ramp
at each corner), schematic.

**Cause.** Each tap sits behind 0.8 MOhm into 10 pF (8 us, a 20 kHz pole) to filter the reference's noise,
and the taps start from 0 V. The slow corner's poly is 20% higher.

**Fix.** The tail's gate filter already had a bypass, closed while the oscillator is parked and for a
while after en rises. That bypass now comes from an RC timer on en (3 MOhm and 5 pF) squared by two
inverters, and the same signal shorts each tap filter through an lvt pair, so the taps stand on their
ladder nodes while the bias block's tref charges them. The bypass opens 12.2 / 15.0 / 9.5 us after en at
tt / slow / fast. At the first count (22 us from the bias's release) every tap is within 0.1 mV of its
settled value and the tail's gate within 0.07 mV. Opening the bypass steps the tail's gate by 0.15 mV,
which the filter takes back.

Run: `signoff sim signoff/echlo.toml blk_vco_start --corner C --out build/me/vco_start_C`
(benches/blocks/vco_start.sp: bias released at 1 us, en at 1.64 us, tank shorted so that it does not run,
40 us), schematic.

With the uneven taps of vco-kvco-spread.md attempt 9 the same deck gives every tap within 0.05 mV of its
settled value at the first count, the tail's gate within 0.07 mV, and the bypass open 12.2 / 14.9 / 9.5 us
after en (`signoff sim signoff/echlo.toml blk_vco_start --corner C --out build/taps2/start_C`, schematic).
