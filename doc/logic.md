# Logic

The Echlo logic is one SystemVerilog top, `rtl/echlo_logic.sv`, with the register block, the sequencer, band
search and gain calibration, the lock and loss-of-reference detectors, and the feedback domain that holds the
MASH 1-1-1 modulator and parks the oscillator. Its constants (windows, thresholds, W, the lock lag, the
band-search and gain numbers) are all in `rtl/echlo_pkg.sv`; `benches/logic/rules.py` reads that file and
gives the same band-search and gain decisions as plain Python functions, for the transistor benches.

The logic runs on five clocks, each with its own reset synchroniser (asserted at once, released on the
domain's own clock). The two that come from the oscillator, fbclk and cntclk, therefore stay in reset until the
oscillator runs, and every flip-flop in them has an asynchronous reset.

| clock | from | rate | runs |
|---|---|---|---|
| pclk | the SoC | APB | regs |
| refclk | reference | 100 MHz | seq, band_search's windows, lock_detect |
| fbclk | program counter | about 100 MHz (f_vco / N_inst) | modulator, parking, first count |
| cntclk | prescaler | f_vco / 8, about 325 MHz | band_search's counter |
| wdclk | lor_osc ring | 150 to 450 MHz over corners | lor_detect |

Every value that crosses a domain goes through a two-flop synchroniser, or, for a word, through a hold register
and a toggle (`rtl/echlo_handoff.sv`): the source loads the hold register and flips the toggle, the destination
takes the whole word on the edge after it sees the toggle move, and the source waits for the acknowledge before
it loads again. N reaches the reference domain and the feedback domain through two such handoffs, so the
modulator takes a new N whole on one fb edge (R15), and it can take it whenever the dividers next run.

## Ports

| port | dir | domain | meaning |
|---|---|---|---|
| rst_n | in | async | reset, low active |
| pclk, psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | pclk | APB3 |
| prdata[31:0], pready, pslverr | out | pclk | APB3; read data and error are registered in the setup phase |
| refclk, fbclk, cntclk, wdclk | in | | clocks above |
| updn | in | async | UP or DN from the PFD |
| vco_en | out | | oscillator on |
| band[4:0] | out | refclk | MIM bank; a bit at 1 switches its MIM in, so a higher code is a lower frequency |
| force_vmid, force_low, force_high | out | refclk | pump ties vctrl to vmid or one ladder step (vdd / 9, 0.2 V at 1.8 V) below or above it |
| cp_en, pfd_en | out | | pump and PFD on; both start on a falling edge of the reference |
| icode[4:0] | out | refclk | pump code, I_cp = 3.55 µA × (17 + icode), 60.35 to 170.4 µA; may step in lock after an N write inside W |
| div_rst | out | | dividers held |
| pre_p_m1[2:0], pre_s[1:0] | out | fbclk | first count after the dividers' release: 4 (pre_p_m1 + 1) − pre_s VCO cycles |
| p_m1[2:0], s[1:0] | out | fbclk | the modulator's codes, N_inst = 4 (p_m1 + 1) − s |
| gate_en | out | | output gate on |
| locked, lor, cal_fail | out | | status, also readable over APB |

Loss of reference turns `cp_en` and `gate_en` off straight from the lor flip-flop, because the sequencer's own
clock is gone. Each output is a flip-flop or flip-flops gated together, so none follows an input through logic.

## Registers

| address | name | bits | reset | meaning |
|---|---|---|---|---|
| 0x00 | N | 19:0 frac, 20 n_int, 24 dither | 26.0, dither on | N = 25 + n_int + frac / 2^20 |
| 0x04 | CONTROL | 0 standby | 0 | 1 parks the oscillator; 0 wakes it |
| 0x08 | OVERRIDE | 4:0 band, 7 band_en, 12:8 icode, 15 icode_en | 0 | a set enable skips the search or the gain calibration and uses the value given |
| 0x0C | STATUS | 0 locked, 1 lor, 2 cal_fail, 3 cal_valid, 4 parked | | read only, through two-flop synchronisers |
| 0x10 | CALIBRATION | 4:0 band, 12:8 icode | | read only; taken through a hold register and toggle, so a read is always whole |

A write to a read-only register or an access to any other address returns PSLVERR. PREADY is always high.

## Sequencer

`seq` runs on the reference clock. Its states and their transitions are below; a loss of reference takes every
state but LOST to LOST at the first reference edge that sees lor.

| state | outputs | stays until |
|---|---|---|
| BIAS | oscillator off, dividers held | 64 reference periods (bias settling) |
| START | oscillator on; starts band_search, clears cal_valid and cal_fail | one period |
| CALIBRATE | dividers held; band_search forces vctrl | band_search is done |
| FAIL | cal_fail high, gate off, pump off | an N write |
| RELEASE | dividers released on this edge | one period |
| LOCKING | pump and PFD on (from the next falling edge), lock detector on | lock |
| LOCKED | gate on; an N write inside W retunes icode | unlock, standby, or an N write beyond W |
| PARK | gate off, park request to the feedback domain | the feedback domain has parked |
| PARKED | oscillator parked, dividers held, pump off | standby cleared |
| HOLD | oscillator on, dividers held | WAKE_HOLD = 12 periods (at least 100 ns) |
| LOST | pump and gate off, dividers held, lor acknowledged | lor falls |

| from | to | when |
|---|---|---|
| BIAS | START | 64 periods; the search waits VCO_WAIT for the oscillator and vctrl |
| START | CALIBRATE | next edge |
| CALIBRATE | START | an N write (search again with the new target) |
| CALIBRATE | FAIL | band_search done with cal_fail |
| CALIBRATE | RELEASE | band_search done; cal_valid set |
| FAIL | START | an N write |
| RELEASE | LOCKING | next edge; lock needs 256 samples, or 64 after a wake |
| LOCKING | LOCKED | locked; the gate turns on |
| LOCKING | START | no lock in LOCK_TIMEOUT = 16384 periods |
| LOCKED | LOCKING | lock lost (the gate stays on while the loop pulls back in) |
| LOCKED, LOCKING | START | an N write whose target lies more than W from the band's own f(vmid) |
| LOCKED | PARK | standby |
| PARK | PARKED | parked |
| PARK, PARKED | HOLD | standby cleared |
| HOLD | RELEASE | WAKE_HOLD periods |
| LOST | PARKED | lor falls, the oscillator is parked and standby is still set |
| LOST | HOLD | lor falls, and the oscillator is parked or cal_valid is set (a wake) |
| LOST | START | lor falls with cal_valid clear (a new search) |

An N write is noted and acted on in the next period, so no branch drops it. A write while parked is acted on
after the wake. Standby is taken from lock only.

## Cold start

With the tt tuning table and the model, the gate comes on 132.5 µs after the N write that follows reset, at
N = 25.35, 26.0 and 26.65 alike, and at the slow and fast tables too (`signoff sim signoff/echlo.toml logic
--corner tt --out build/logic/run2`, RTL in Icarus with the loop in the model). The steps add up as follows:

| step | time | what |
|---|---|---|
| bias | 0.64 µs | 64 periods |
| oscillator and force | 20.5 µs | VCO_WAIT = 2048 periods for the oscillator's start and vctrl forced up from 0 V |
| band search | 6 × 2.6 µs | five trials and one neighbour, 256 periods each |
| vmid count | 20.5 µs | 2048 periods on the chosen band, with no new settle since vctrl is already at vmid |
| step counts | 2 × 30.7 µs | 1024 periods to settle at vmid − step, then 2048 counted; the same at vmid + step |
| pump code | under 1 µs | serial multiply, then one code a period |
| back to vmid | 10.2 µs | RELEASE_WAIT, so C1 is back at vmid when the pump starts |
| lock | about 2.5 µs | acquisition and 256 clean samples |

The third count costs 20.5 µs over the two-count calibration, which leaves 17 µs of the 150 µs allowed. With
the band overridden the search is skipped and the gate comes on at 116.4 µs (same run).

## Band search and gain calibration

The target count is the cntclk count that N × 100 MHz gives in 256 reference periods, 32 N, held with 5
fraction bits. Five trials set the band bits from the top, keeping a bit while the band's count still reaches
the target; the count at the last trial's neighbour then brackets the target and the nearer band is taken (U3).
A search count step is 3.125 MHz.

The gain calibration then takes three counts of 2048 periods (0.39 MHz a count) on the chosen band: at vmid
first, straight after the search, then at vmid − step and vmid + step, the pump's force levels one ladder step
(vdd / 9) either side. The two differences are the secants below and above vmid, in counts a step, and each is
the oscillator's gain at its own midpoint, half a step from vmid. We do not take the gain at vmid itself, because
the loop locks wherever the target lies, up to W from f(vmid), and K_vco there can differ by 15% or more from
its value at vmid (X1). Instead:

1. The lock point is predicted on the piecewise line through the three counts, with the target scaled to the
   gain window (8 × the search target). The secant on the target's side gives its distance from vmid in steps,
   x = (8 T − C_mid) / secant, and past either end the end segment is extended.
2. K at the lock point is interpolated between the secants at −½ and +½ step, and held at the nearer secant
   outside them.
3. icode is the code whose (17 + icode) × K lies nearest 1438.6 counts a step, the design's 133 µA × 75 MHz/V
   in these units (GAIN_TARGET = 23018 sixteenths); a tie goes to the lower code.

The logic has no divider, so both x and K are kept as fractions and compared by cross products. A serial
multiplier, one bit a reference period in three passes, gives K × 2 span and 2 span × GAIN_TARGET (span is the
secant in 32nds of a count). The product (17 + icode) × K × 2 span then grows by one step of the code a period
until it first reaches the reference, and the nearer of that code and the one before is taken. The whole takes
under 1 µs. `benches/logic/rules.py` computes the same integers (`rules.gain_code`, `rules.lock_position`,
`rules.reaches`), and `tests/test_logic_rtl.py` runs the RTL against it on 431 sets of counts and targets,
ties among them.

For example, the tt cold start at N = 26.00 (band 13 in `build/logic/run2`) counted 6596, 6651 and 6713, so the
secants are 55 and 62 counts a step. The target, 832 × 8 = 6656 counts, lies 5 counts above the vmid count,
x = 0.08 step, and K interpolates to 59.1 counts a step (115.4 MHz/V). The nearest code is 7, I_cp = 85.2 µA,
and the product is 0.986 of the design with the table's own gain at the lock point.

The code step is 2.1 to 5.9% of I_cp and a count is 1.7 to 2.6% of a secant at 75 to 115 MHz/V, so between
the secants' midpoints the product lands within about ±5% of the design wherever a code can reach it. Beyond
them K is held at the nearer secant and the gain's own slope adds to that: with the tt table the lock points at
the ladder ends give 0.941 and 1.040 (`build/logic/run2`), inside the ±10% that the loop's bandwidth needs (U6). cal_fail is raised when either secant does not rise, or when the predicted lock
point lies outside the control range, 0.3 to 1.4 V (2.75 steps either side of vmid).

The counts are kept. An N write whose target lies within W = 12 MHz of the band's own f(vmid) does not search
again; band_search recomputes icode from the kept counts for the new lock point, with no force and no relock,
and the pump takes the new code as a gain step in lock (X2). The distance is read from the vmid gain count
(RESEARCH_LIMIT = 983 thirty-seconds of a gain count, 12.0 MHz), which is eight times finer than the search
count. A write further away searches again (S6, U3). A write while parked is acted on after the wake.

## Lock detector

UP or DN is sampled at every falling edge of the reference through a two-flop synchroniser. Lock is declared
after 256 clean samples in a row, 64 after a wake, and dropped at the first dirty sample. In lock the pulses end
within a few ns of the reference's rising edge, so a sample taken mid-period with either still high means fb is
over half a period off. A tristate PFD shows such a slip (a swallowed fb pulse, say) in one sample only, which is
why the first plan's rule of 2 dirty samples in 16 (R11) was dropped: it could never see a single slip.

## Loss of reference

A flip-flop toggles at every rising reference edge; lor_detect samples it through a two-flop synchroniser on
wdclk and raises lor after a run of quiet samples. A running reference leaves at most one reference period
between toggle changes, which is 1.5 ring cycles at the ring's slowest corner and 4.5 at its fastest. No single
count fits both: 5 quiet samples are needed not to flag at 450 MHz, and 5 samples at 150 MHz plus the
synchroniser already take 53 ns. The threshold is therefore calibrated against the reference while it runs:
the ring cycles of 8 toggle changes (m) give `threshold = (m + 2) / 8 + 1` quiet samples, 2 at 150 MHz and 5 at
450 MHz. Before the first calibration it is 6, which never flags below 600 MHz. lor falls once the reference
has toggled 4 times and the sequencer has acknowledged the loss.

The worst delays from the last reference edge to lor, in the sweep of `benches/logic/tb_lor.sv` (16 ring phases,
stuck high and low, RTL in Icarus, ring periods as set by the bench):

| ring | stuck low | stuck high |
|---|---|---|
| 150 MHz | 2.67 T_ref | 2.99 T_ref |
| 200 MHz | 2.50 | 3.00 |
| 300 MHz | 1.68 | 2.18 |
| 375 MHz | 1.58 | 1.91 |
| 450 MHz | 1.13 | 1.71 |

The ring's range is the architecture's 150 to 450 MHz until the lor_osc deck gives its own. A threshold is only
as good as its last calibration: a ring that sped up by more than about 10% during a long loss would flag a
returning reference until the next calibration, so the ring must not change speed that fast.

## Standby and wake

Standby turns the gate off and asks the feedback domain to park. After the request's synchroniser and one more
fb period (at least 11 fabric cycles, so the gate has closed), the feedback domain parks at the first fb edge
whose restart point, frac + residue + lag, lies within T_vco / 8 of a whole VCO cycle, or at the 16th edge if
none does (S1, U1). The residue is the modulator's −(1 − z⁻¹)² E3, the sum of y − frac so far, exported by
`rtl/mash111.sv`; the lag is the lock lag, 0.12 N VCO cycles, since the bleed holds fb 1.2 ns behind the
reference. We judge the residue together with the lag because that sum is what the first count rounds, so
parking on it leaves at most T_vco / 8 of rounding in the restart.

Every fb edge registers the first count that a restart from that edge would need:

    first count = FIRST_COUNT_BASE + n_int + round(frac + residue + lag)

in single VCO cycles, rounded once, the same at every corner (S5). FIRST_COUNT_BASE = 25 − RELEASE_LATENCY, and
RELEASE_LATENCY is 4: the relock bench's restart deck (`benches/relock/restart.py`, transistor divider path
driven from a CML stage) puts the first fb edge the first count plus 4 VCO cycles after the releasing reference
edge, every release phase within half a cycle of that at tt and at 125 °C; at −40 °C with slow or fast
transistors it can come four VCO cycles later, because ph0 can skip its second pulse after the release, so a
restart there can be four VCO cycles off. When fb stops, the codes of the last edge stay on `pre_p_m1`,
`pre_s`. For example, at N = 26.0 with a residue of −0.5 cycles the restart point is 0 − 0.5 + 3.12 = 2.62,
which rounds to 3, so the first count is 21 + 1 + 3 = 25 VCO cycles.

Clearing standby resets the park unit at once, so the oscillator starts without waiting for the reference;
the dividers stay held in HOLD for 12 reference periods and are released on a reference edge, the pump and
PFD start on the next falling edge, and the gate turns on after lock with 64 samples.

## Verification

`benches/logic/run.py` is the `logic` bench (`signoff sim signoff/echlo.toml logic`). It runs three things:

- the cases of `benches/logic/bench.py` in Icarus under cocotb, with the loop closed around the model
  (`model/timedomain.py`, `model/vco.py` with the tuning tables `doc/tables/vco_tuning_*.csv`, read when the
  case runs): cold starts at N = 25.35, 26.0 and 26.65; an N write in lock; standby and wake; 1 ms in lock with
  dither; a swallowed fb pulse; an oscillator that no band can bring to the target; the S1 standby after 25.25
  and a write of 26.0; losses of reference in lock, in the search, in the gain calibration, in standby and in
  the wake hold; the −40 °C search at 26.00 with a write of 26.16 (the fast table stands in for −40 °C); lock
  points 11 MHz above and below the band's own f(vmid) with the tt, slow and fast tables; writes to both ends
  of W and 0.5 MHz beyond it; and, with the band held by the override register, lock points at vmid − step
  (a calibration), vmid + step (a search of the same band) and vmid (a retune);
- the loss-of-reference sweep above, and 10,000 reference periods at each ring speed with 50 ps of jitter, which
  must never flag;
- the reset test (`benches/logic/tb_reset.sv`): inputs, clocks and state start unknown, and every output bit
  must be 0 or 1 from reset onwards.

After every calibration and every write in lock the case checks that icode equals `rules.gain_code` on the
logic's own three counts, and that I_cp × K_vco at the true lock point, with K_vco from the tuning table, lies
within ±10% of 133 µA × 75 MHz/V. Where the table's gain needs a code outside 0 to 31 the code must sit at
the nearer end instead, and the check says so (`range_limited`); no case needed that with the present tables.
A write inside W must also leave every force low, cal_valid set and lock held for 20 µs.

The model has no input for a missing reference, so while the reference is lost the bench takes the model's pump
as held; the logic holds it within 4 periods anyway. The model's force resistance is 4.1 kΩ, the larger of the
pump's 2.3 to 4.1 kΩ.

### Results

From `signoff sim signoff/echlo.toml logic --corner tt --out build/logic/run2` (RTL in Icarus, loop in the model
with the tuning tables of this tree, lor_osc at 150 and 450 MHz as set by the bench; 154 s of CPU):

| figure | value | limit |
|---|---|---|
| failures | 0 | 0 |
| cal_fail_flagged | 1 | 1 |
| lor_periods | 3.18 (stuck high in the gain calibration, 150 MHz ring) | at most 4 |
| reset_unknowns | 0 | 0 |

| case | result |
|---|---|
| cold starts at 25.35, 26.0, 26.65 (tt) | bands 18, 13, 8 at 0.858, 0.868, 0.847 V; icode 9, 7, 6 as the rule gives; I_cp × K_vco 0.997, 0.987, 0.998 of the design; gate on at 132.5 µs |
| lock 11 MHz from f(vmid), tt | +10.8 MHz: icode 7 to 6, 0.985; −11.1 MHz: 6 to 9, 1.001; lock held, no force |
| lock 11 MHz from f(vmid), slow | +11.1 MHz: 9 to 10, 1.008; −10.9 MHz: 10 to 9, 0.996 |
| lock 11 MHz from f(vmid), fast | +10.8 MHz: 7 to 6, 1.023; −11.2 MHz: 6 to 10, 1.017 |
| ends of W, tt | +11.8 and −11.9 MHz by the count: retuned to 6 and 9, 0.989 and 0.996, no search; +12.5 MHz searched and relocked on band 12, 0.988 |
| ladder ends, tt, band 13 held | vmid − step: x = −1.01, icode 9, 0.941; vmid + step: searched, x = +1.01, icode 6, 1.040; vmid: retuned, x = 0.01, icode 8, 1.018 |
| N write in lock, 26.0 to 26.03 | lock held, the modulator saw only the old and the new frac, no search, icode 7 kept (1.000) |
| standby and wake at 26.03 | parked at the first edge allowed (its residue passed), first count 25 as computed from the residue (−0.12 cycles) |
| S1: 25.25, then 26.0 with the first accumulator at 0.5 | parked at the 16th edge with the residue held at −0.5 cycles, first count 25 as computed |
| losses of reference | lor after 2.76, 1.11, 1.15, 3.18, 1.26 and 2.68 periods (lock, lock, search, gain calibration, standby, wake hold); a search after the two losses during calibration, a wake after the others |
| no band reaches the target | cal_fail raised, gate and pump off, a later write searches again |
| 1 ms in lock with dither | no lor, no lock drop |
| swallowed fb pulse | lock dropped at the next falling edge (doc/failures/logic-swallowed-pulse.md) |
| −40 °C search at 26.00, write 26.16 | searched again as the W rule says (19.0 MHz from the vmid count), band 18, 3.4 MHz from f(vmid), 0.987 |

The ratios are I_cp × K_vco at the lock point over the design product. With these tables K_vco at the lock
points is 102 to 127 MHz/V, so the codes sit at 6 to 10; the tables are from the varactor taps before
revision 4.

The sweep's worst is 3.00 periods (200 MHz ring, stuck high). With the deliberate fault
`tests/faults/lor_threshold.patch` (the quiet threshold doubled) applied to a copy of the tree, the same bench
prints lor_periods = 4.64, and 33 of the sweep's 160 trials miss 4 periods.
