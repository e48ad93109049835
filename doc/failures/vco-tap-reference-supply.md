# vco: the tap reference still rose with the supply

**Seen.** On the ladder with the diode foot, the fast corner pushed -28.3 MHz/V with the bias block on the
oscillator's supply and -11.4 MHz/V with the references held (band 16 at vmid). tref rose 2.7% from 1.71
to 1.89 V at fast and -40 C, and every tap above the foot moved with it (the top tap by 22 mV).

**Run.** `build/taps2/s/exp1.py`, `exp2.py` (scratch: the bias block with the oscillator's ladder, `op`
at 1.71, 1.8 and 1.89 V and three temperatures at each corner, with zero sources in the core branches),
schematic; the bench figures are from `signoff sim signoff/echlo.toml vco --corner fast --out
build/taps/vco_fast`.

**Cause.** Most of the rise is not at tref's own output. Holding the output's drain a fixed 0.39 V under
vdd still left +2.2% at fast and -40 C. The beta multiplier's branch current rises 2.5 to 3.3% over the
step, because its L = 2 mirror sees vdd - 0.67 V on one side and 0.66 V on the other, while the falling
core's branch rises 0.2%. The L = 8 copies add about 0.5%. A lower-Vdsat or cascoded output alone would
have taken only that last part.

| corner, temperature | beta core branch | falling core branch | tref, before | tref, with the sink |
|---|---|---|---|---|
| tt, 27 C | +2.5% | +0.2% | +2.6% | +0.3% |
| ss, 125 C | +2.0% | +0.2% | +2.9% | +1.2% |
| ff, -40 C | +2.9% | +0.2% | +2.7% | 0.0% |

**Fix.** A sink on tref takes a current that rises with the supply: 1.47 MOhm of xhigh_po from vdd (through a
PMOS that opens it in power-down) into an NMOS diode, mirrored four times onto tref, about 4 uA rising
3 uA/V. tref's two copies were widened by the same current, so tref, the taps and their temperature
coefficients stand where they were at 1.8 V. The bias block's other outputs did not move (0.000% at every
corner in its block deck, `build/taps2/biasF_C`); its supply rose 5 to 6 uA and its power-down current at
slow from 35 to 40 nA. The slow corner keeps +1.2% because tref's output is near its knee at 1.71 V.

Pushing with the references moving, from the vco bench (`build/taps2/vco_C`, schematic): -6.0 / -3.1 /
-16.4 MHz/V at tt / slow / fast, with -1.9 / 3.7 / -11.6 held. The rest at fast is the tank's own and
ib_vco's 1.6% rise, which feeds other blocks and stays as it is.
