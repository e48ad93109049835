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

All figures below are from the extracted layout, `signoff run signoff/prescaler.toml` (its report in
`build/signoff/prescaler/report.json`), unless a line says otherwise.

| figure | value |
|---|---|
| DRC, Magic's full rules and the kit's KLayout deck | no errors |
| LVS, netgen on Magic's extraction | match |
| area (`prescaler.area_um2`) | 33,459 um² (179.6 by 186.3 um) |
| wiring capacitance (`prescaler.wiring_fF`) | 2,428 fF |

Extracted wiring on the nets that set the divider's speed, against the schematic's estimated wire loads
(from the same run's `build/signoff/prescaler/netlists/prescaler.spice`):

| net | extracted | schematic estimate |
|---|---|---|
| D1 outputs d1ip, d1in | 56, 61 fF | 10 fF |
| D2 outputs d2ip, d2in, d2qp, d2qn | 46, 49, 56, 53 fF | 5 fF |
| phases ph0 to ph3 | 47, 47, 49, 47 fF | 5 fF |
| converter follower output sp | 9.7 fF | 1 fF |
| converter set and reset node z | 15.8 fF | 1 fF |
| converter input inverter output xa | 13.6 fF | 1.5 fF |
| mux select sel0 | 43 fF | 2 fF |

## The count on the extracted layout

The `prescaler` bench drives the extracted prescaler through a CML stage, loaded by the program counter. On
the extracted netlist the retiming converters C4 and C5, which turn D1's outputs into d1 and d1b for the
program counter, stop after their first few pulses at every corner and frequency. Only at tt and 2.20 GHz do
they keep running, with pulses missing, and there the program counter releases the prescaler and the output
counts mostly 4 cycles but sometimes 3.3. The bench's first run (2.70 GHz, the mux stepping) never sees the
release, so it gives no figure at any corner, and `prescaler_count` is missed and stays on the open list
(`doc/failures/prescaler-extracted-converter.md`).

The same bench on the schematic (`signoff sim signoff/prescaler.toml prescaler --corner C --schematic`, runs
`build/h11/prescaler_C_schematic`), which in this configuration carries no inner wire loads, counts every period
right at tt. At slow and fast only the first period after the release is wrong, by 0.4 to 0.5 input cycles
(1 and 2 errors): at slow, D2's first edge follows the release of its reset rather than the clock, and at fast
the phase converters take D2's step out of reset for an edge. Every later period is within 0.06 cycles of its
modulus at every corner. The bench judges the first period too, since the divider must count from its release
(`doc/failures/prescaler-bench-short-hold.md` has the bench's own timing of the release).

The echlo configuration still simulates the prescaler's schematic: the extracted prescaler goes into the loop,
div and gate benches once it counts right.
