# cml_div2 bench: reset applied after the hold window

**Seen.** The first bench's hold checks read D1's I at +0.51 V and the release measures found nothing. Run:
`signoff sim signoff/echlo.toml blk_cml_div2 --corner tt`.

**Cause.** The source feeding the two kit inverters that drive rst started low, so rst started low and rose at
the intended release time.

**Fix.** The source starts at vdd and falls at the release time, so rst is high from the start.
