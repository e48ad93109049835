# Pump bench: gain from stepped levels and a pump code of its own

**Seen.** The pump bench read K_vco from three vctrl levels stepped 4.5 ns apart inside one transient, and set
the pump code with its own rule (133 µA × 75 MHz/V over 4 µA × (20 + icode)). At tt it chose band 11 and
code 0 from K_vco = 152.6 MHz/V, where the logic's search takes the band whose f(vmid) lies nearest the
target and its gain calibration reads three counts at the pump's own force levels.

**Run.** `signoff sim signoff/echlo.toml pump --corner tt --out build/pump/base_pump_tt` (the bench as it
stood, schematic), and a scratch deck of the oscillator held at vmid for 40 ns from its own operating point
at tt, slow and fast (`build/pump/settle/`).

**Cause.** A vctrl step inside a run leaves the varactor gates and taps settling for tens of ns, so stepped
levels read about 3.4 MHz low (loop-fit-held-levels.md). The bench's band guess and code rule were its own
copies of what the logic decides, so they would not follow a change of the logic's rules or of the pump's
range.

**Fix.** The bench now measures the pump's three force levels, then runs the logic's band search
(`rules.search` on SEARCH_WINDOW counts at vmid, one run for each band that it tries) and gain calibration
(`rules.gain_code` on the GAIN_WINDOW counts at the three levels, the vmid count from the search's run of the
chosen band). Every level is its own transient from its own operating point with the filter on vctrl, as in
the loop bench. The tank swings fully 4 ns after its start, and then drifts slowly: held at vmid it reads
2623.41 MHz over 5 to 8 ns and 2622.58 MHz at 40 ns at tt, 2645.96 against 2645.04 MHz at fast and 2620.43
against 2620.75 MHz at slow. Each run therefore lasts 8 ns and is timed over its last 3 ns, within 1 MHz of
the settled frequency, a third of a search count, and the same offset at all three gain levels.

At tt the bench now takes band 10 (2635.9 MHz at vmid against the 2635.0 MHz target) and code 2, K_vco
144.7 MHz/V at the lock point (`signoff sim -j 1 signoff/echlo.toml pump --corner tt --samples 0 --out
build/pump/pump2_tt`). It makes six oscillator runs where it made one, so a sample's CPU rose from 18.5 s
(`build/pump/base_pump_tt`, the bench's `cpu_s`) to 55.4 s: 40.5 s in the oscillator runs, 11.9 s in the
pump deck and 3.0 s in the force deck. The tt row with its ten samples (eleven runs) took 463 CPU-s
(`build/pump/pump2_samples`, `/usr/bin/time`) against 245 CPU-s before (`build/pump/base_pump_tt`). The pump
deck's six operating points each need gmin stepping (pump-block-deck-every-code.md) and take about half of
its time.
