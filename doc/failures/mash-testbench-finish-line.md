# Modulator testbench: simulator banner read as garbled output

**Seen.** In the first run of `python3 -m pytest -q tests/test_mash.py`, every test that ran the testbench
failed in the parser with "unexpected line".

**Cause.** Icarus prints `...: $finish called at 118500 (1ps)` on standard output after a bare `$finish`.
The parser rejects any line it does not know, as it should for a garbled run.

**Fix.** The testbench ends with `$finish(0)`, which prints nothing. The parser was left strict.
