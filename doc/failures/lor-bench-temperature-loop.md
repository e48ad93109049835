# Loss-of-reference deck: temperature loop inside the deck gave empty figures

**Seen.** The first block deck looped over the corner's temperature, −40 C and 125 C inside `.control`, and
printed empty values for every frequency and current, with "&half: no such variable".

**Run.** `signoff sim signoff/echlo.toml blk_lor_osc --corner tt --out build/pump/lor_tt`, first versions of
the deck.

**Cause.** The threshold vector was made in the operating point's plot, and each `tran` opens a new plot, so
the measures could not see it. The loop also compared strings with `if $label = cold`, which never matched, so
`option temp` was never applied.

**Fix.** The threshold is kept in a `set` variable, the deck runs one transient, and the temperatures come
from signoff itself (`--at temp=-40,125`), which also reaches the crossings. The slow and fast corners
already sit at 125 C and −40 C.
