# Modulator testbench: pipeline latency counted one cycle long

**Seen.** The first run of `python3 -m pytest -q tests/test_mash.py` failed the comparison with the
textbook modulator and the ngspice co-simulation check: the RTL's y sequence matched the textbook one, but
one cycle earlier than the test expected (`[0, 0, 0, 0, 1, ...]` against `[0, 0, 0, 0, 0, 1, ...]`).

**Cause.** The expected latency was counted as four edges from an input to the y register. That count
includes the edge that first samples the input, so only three y values (the outputs of the first three
clocked edges) come out as zero before the first input appears.

**Fix.** The test prepends three zeros (`LATENCY = 3`). The RTL was not changed. The bit-exact match with
the textbook form, which has no pipeline, also checks the carry alignment (z^-2 on the first carry and z^-1
on the second). A copy of the RTL with carry1 delayed by one cycle instead of two fails it.
