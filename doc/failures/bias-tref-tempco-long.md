# bias: the long tref devices overcompensated the drift

**Seen.** After tref's output devices went from L = 2 to L = 8 um at the same mix, band 16's f(vmid) rose
16 MHz from -40 to 125 C at tt (bands 0 and 31: 21 and 13 MHz), where it had fallen 6 MHz.

**Run.** `build/vco2/s/mini_tt/` (bands 0, 16, 31 at vmid, three temperatures), and the bias block alone
in `build/vco2/s/pb5.sp` with either output device removed.

**Cause.** The falling core's copy at L = 8 falls 1570 ppm/K where the L = 2 copy fell 960, so the mix
fell 1070 ppm/K and the taps moved more than the tank.

**Fix.** The mix was set from the two copies measured alone: 121 um of the falling core and 61 um of the
rising one at L = 8, 20 uA at tt, falling about 500 ppm/K. The drift at tt is now under 2 MHz on every
measured band.
