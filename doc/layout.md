# The drawn prescaler

The prescaler (D1, D2, the six CML-to-CMOS converters and the phase mux) is drawn by one gdstk script,
`layout/prescaler.py`, and checked by `signoff run signoff/prescaler.toml`. `make layout` writes
`build/layout/prescaler.gds`; the GDS is never committed. The script reads its layers from the kit's KLayout
layer properties under `$PDK_ROOT` and its devices from the blocks' own subcircuits in `analog/`, so the
drawing carries exactly the schematic's transistors, resistors and capacitors. The schematic's estimated wire
loads (`cw_*`) are not drawn: the wires are. For LVS, `make layout` also writes the four netlists without
those lines (`build/layout/prescaler_lvs.sp`).

![Prescaler layout](plots/prescaler_layout.png)

The plot is drawn by `layout/plot.py` from the GDS (`make layout-plot`), with implants and markers hidden.

## How it is built

Every block is a cell of two rows. The nMOS sit in a row over the vss rail and its substrate tap, the pMOS in a
row mirrored under the vdd rail with each run of them in its own well tapped under the rail. Resistors and MIM
capacitors go to whichever row is shorter at that point. Between the rows runs a channel with one met1 track a
net, and every terminal reaches its track by a met2 stub. Where stubs of two nets from opposite rows meet at
one place, the lower row's net gets the lower track; a device moves right until that order has no cycle.

The devices are drawn from a few helpers:

| helper | draws |
|---|---|
| `transistor` | a finger stack: sources on a met1 bar toward the rail, drains on a bar beyond, gates joined on a poly strip with one contact |
| `resistor` | a poly resistor as straight segments of at most 7 um, stacked and joined in series on met1; each head has the kit's 0.19 by 2 um contact slots |
| `mim` | a MIM with its top plate (the schematic's first terminal) on met4 and its bottom plate on met3, both brought down to met2 |

Each block places the devices of its signal path first, next to its pins on the left, and the rest in the
schematic's order (`FIRST` in the script). The nine blocks are stacked, each mirrored on the one below so that
neighbours share a rail: the mux at the bottom, then C3 to C0, D2, C4, C5 and D1 at the top. A channel of met2
tracks on the left joins the blocks' pins, and the four phase tracks run the same length between the
converters and the mux. Two 2 um met2 straps on the right join all the vss and all the vdd rails, and carry
the supply labels.

## Checks and figures

All figures below are from the extracted layout, `signoff run signoff/prescaler.toml --out build/cold/prescaler`
(its report in `build/cold/prescaler/report.json`), unless a line says otherwise.

| figure | value |
|---|---|
| DRC, Magic's full rules and the kit's KLayout deck | no errors |
| LVS, netgen on Magic's extraction | match |
| area (`prescaler.area_um2`) | 34,875 um² (179.6 by 194.2 um) |
| wiring capacitance (`prescaler.wiring_fF`) | 2,529 fF |

Extracted wiring on the nets that set the divider's speed, against the schematic's estimated wire loads
(from the same run's `build/cold/prescaler/netlists/prescaler.spice`):

| net | extracted | schematic estimate |
|---|---|---|
| D1 outputs d1ip, d1in | 55, 60 fF | 10 fF |
| D2 outputs d2ip, d2in, d2qp, d2qn | 46, 49, 56, 53 fF | 5 fF |
| phases ph0 to ph3 | 47, 47, 49, 47 fF | 5 fF |
| phase converter follower output sp | 9.7 fF | 1 fF |
| phase converter set and reset node z | 15.8 fF | 1 fF |
| phase converter input inverter output xa | 13.6 fF | 1.5 fF |
| retiming converter coupled node gp, first inverter's output yp | 20.0, 11.1 fF | 3, 3 fF |
| retiming converter second inverter's output sp, xa, z | 6.6, 18.7, 18.1 fF | 5, 5, 5 fF |
| mux select sel0 | 43 fF | 2 fF |

## The count on the extracted layout

The `prescaler` bench drives the extracted prescaler through a CML stage, loaded by the program counter. On
the extracted netlist the retiming converters C4 and C5 (AC-coupled, `cml2cmos_ac`) run at tt and fast at every
input frequency and at slow at 2.17 and 2.65 GHz, and there the program counter releases the prescaler. At slow
and 3.03 GHz, above the 2.82 GHz that the oscillator reaches at that corner, d1 falls only to 0.38 V and the
counter does not release. The phase converters and the mux do not yet hold their extracted loads: in the
bench's first run (2.65 GHz, the mux stepping) the output turns back inside its middle band at tt (9.5 ns) and
slow (9.4 ns), and at fast the phases stop after a few edges at 2.65 and 3.02 GHz. So no corner gives a figure, and `prescaler_count` is missed and stays on the open list
(`doc/failures/prescaler-extracted-converter.md`).

The same bench on the schematic (`signoff sim signoff/prescaler.toml prescaler --corner C --schematic`, runs
`build/cold/prescaler_C_schematic`), which in this configuration carries no inner wire loads, counts every period
right at tt. At slow and fast only the first period after the release is wrong (1 and 2 errors): 3.54 cycles
for 4 at slow and 3.03 GHz, 4.38 for 4 at fast and 2.19 GHz, and 8.15 for 4 at fast and 3.02 GHz, where ph0
gives its first pulse after the release and then skips one. The same run with the earlier phase converters
(set and reset stacks of 2 and 3 um) skips it too, so it follows the later retiming clocks. Every later period
is within 0.07 cycles of its modulus at every corner. The bench judges the first period too, since the divider
must count from its release (`doc/failures/prescaler-bench-short-hold.md` has the bench's own timing of the
release).
