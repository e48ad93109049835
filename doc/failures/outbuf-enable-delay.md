# Output buffer bench: enable latency timed from an enable that never stopped the clock

**Seen.** The first tt run printed `enable_delay_min_ns = 0.336`, far below the two ph0 periods
(about 3 ns) that the synchroniser needs, while `enable_delay_max_ns` was 4.22 ns.

**Run.** `signoff sim signoff/echlo.toml blk_outbuf --corner tt --out build/signoff/ob_tt`.

**Cause.** The bench drops `gate_en` for 0.5 ns near the end. That disable fell between two ph0 rising
edges, so the synchroniser never saw it and the output kept running. The scan still timed the following
rising edge of `gate_en` to the next output pulse, which belonged to the clock that had never stopped.

**Fix.** The scan times an enable only when it lasts 4 ns or more and follows a disable of 4 ns or
more, so that the output has really been gated off before it. With the fix the figures are 2.35 to 4.57 ns
over the corners and every ph0 phase.
