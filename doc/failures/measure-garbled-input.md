# Lock measurement: two garbled inputs escaped as a traceback and a warning

**Seen.** A sweep of eleven broken records through the command line (`python3 benches/loop/measure.py
--wave ... --mash ...`, with a shuffled, shifted, truncated or non-finite log and a ragged, reversed or
non-finite table) exited non-zero in every case, but two cases did not give the one-line message. A binary
file given as the waveform table printed a Python traceback (`UnicodeDecodeError`). A table holding only
its header line printed numpy's `loadtxt: input contained no data` warning on stderr, two lines, before
the message.

**Cause.** The readers turned only `ValueError` from number parsing into the measurement's own error; a
decoding error raised while reading the text was not caught. `np.loadtxt` warns, and does not raise, on an
empty table.

**Fix.** Both readers report a file that is not text as `not a text table` / `not a text log`; the command
line also catches any `ValueError`. The `loadtxt` call runs with its warnings silenced, and the empty table
is then reported by the row count (`fewer than two rows`). The sweep was run again: every case now exits 1
with one line on stderr and nothing on stdout.
