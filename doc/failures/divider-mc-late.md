# Program counter: mc late, the divider stopped

**Seen.** In the first counter deck at tt (`signoff sim signoff/echlo.toml blk_pcount --corner tt`)
the mux lost its selection after five feedback periods and its output stopped: ratio_errors was 38.
mc rose 610 ps after the counter's clock edge, about 150 ps before the mux sampled it.

**Cause.** mc was combinational from the count flip-flops. A count bit falling takes three stages
in the TSPC flip-flop (about 200 ps with the first clock buffer), then five gates of comparison.
The set flip-flop of the leading phase missed mc, while the clear of the current phase, sampled
T later, saw it, so no phase stayed selected.

**Fix.** mc is computed from the next count and the next S and held in its own flip-flop, so it
settles one clock-to-Q after the edge. The counter's clock buffer was enlarged for its
flip-flops.
