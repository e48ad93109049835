#!/usr/bin/env python3
"""The MASH 1-1-1 modulator as an ngspice d_cosim model run by Icarus Verilog.

The run's settings (n_int, frac, dither, seed and the log's path) are parameters fixed when the wrapper is
compiled, so each run folder holds its own .vvp and nothing is passed through sim_args but that file.
"""
import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / "mash111.sv", ROOT / "benches" / "loop" / "mash_cosim.sv"]
VVP_NAME = "mash_cosim.vvp"
LOG_NAME = "mash_cosim.log"
LOG_HEADER = "# fb_time_ns y p_m1 s"
DEFAULT_SEED = 0x2D5A3C

# Clock to output of the modulator's flip-flops for the bring-up decks, which run at tt only: the kit's
# sky130_fd_sc_hd__dfrtp_1 table at tt 025C 1v80 and the lightest load, the slower edge. The loop bench
# measures the flip-flop at its own corner and passes that instead.
BRINGUP_CLOCK_TO_OUT_NS = 0.33

# Bridge timing
# The fb threshold bridge adds the least delay that XSPICE accepts; the code bridges ramp in 100 ps.
BRIDGE_DELAY = "1e-12"
CODE_EDGE = "100p"


def compile_modulator(run_dir, frac, n_int=0, dither=0, seed=DEFAULT_SEED, delay=None, fb="fb_digital",
                      rst_n="rst_digital", codes=("p2_digital", "p1_digital", "p0_digital", "s1_digital",
                                                  "s0_digital"), name="mash"):
    """Compile the wrapper into run_dir; return the d_cosim .model line and its instance line. `delay` is the
    flip-flops' clock to output in seconds."""
    frac = int(frac)
    if delay is None or not 0 < delay < 5e-9:
        raise ValueError(f"clock to output {delay} s is not a flip-flop's delay")
    if not 0 <= frac < 1 << 20:
        raise ValueError(f"frac {frac} outside 0 to 2^20 - 1")
    if n_int not in (0, 1) or dither not in (0, 1):
        raise ValueError("n_int and dither are 0 or 1")
    if not 0 <= seed < 1 << 23:
        raise ValueError(f"seed {seed} outside 23 bits")
    if len(codes) != 5:
        raise ValueError("codes are five nodes: p2 p1 p0 s1 s0")

    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    vvp = run_dir / VVP_NAME
    log = run_dir / LOG_NAME
    command = [
        "iverilog", "-g2012", "-o", str(vvp), "-s", "mash_cosim",
        f"-Pmash_cosim.FRAC={frac}",
        f"-Pmash_cosim.N_INT={n_int}",
        f"-Pmash_cosim.DITHER={dither}",
        f"-Pmash_cosim.SEED={seed}",
        f'-Pmash_cosim.LOG="{log}"',
        *[str(source) for source in SOURCES],
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not vvp.is_file():
        raise RuntimeError(f"iverilog failed:\n{result.stdout}{result.stderr}")

    model = f'.model {name}_model d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={delay:.4e}'
    instance = f"a{name} [{fb} {rst_n}] [{' '.join(codes)}] {name}_model"
    return model, instance


def read_log(path):
    """Rows of (fb_time_ns, y, p_m1, s) from a modulator log; raise on anything malformed."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].strip() != LOG_HEADER:
        raise ValueError(f"{path}: missing header '{LOG_HEADER}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 4:
            raise ValueError(f"{path}:{number}: expected 4 fields, got '{line}'")
        try:
            time_ns = float(fields[0])
            y, p_m1, s = (int(field) for field in fields[1:])
        except ValueError:
            raise ValueError(f"{path}:{number}: not numbers: '{line}'") from None
        if not -3 <= y <= 4 or not 5 <= p_m1 <= 7 or not 0 <= s <= 3:
            raise ValueError(f"{path}:{number}: code out of range: '{line}'")
        if rows and time_ns <= rows[-1][0]:
            raise ValueError(f"{path}:{number}: time does not increase")
        rows.append((time_ns, y, p_m1, s))
    return rows


def summarise(rows, n_int):
    """Figures of a log: edge count, code range, mean of y and the lines whose codes disagree with y."""
    if not rows:
        raise ValueError("log holds no edge")
    ys = [y for _, y, _, _ in rows]
    inconsistent = sum(1 for _, y, p_m1, s in rows if 4 * (p_m1 + 1) - s != 25 + n_int + y)
    return {
        "edges_logged": len(rows),
        "y_min": min(ys),
        "y_max": max(ys),
        "y_mean": sum(ys) / len(ys),
        "inconsistent_codes": inconsistent,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("compile", help="compile into a run folder, print the .model and instance lines")
    build.add_argument("run_dir")
    build.add_argument("--frac", type=int, required=True)
    build.add_argument("--n-int", type=int, default=0)
    build.add_argument("--dither", type=int, default=0)
    build.add_argument("--seed", type=lambda text: int(text, 0), default=DEFAULT_SEED)
    build.add_argument("--delay-ns", type=float, default=BRINGUP_CLOCK_TO_OUT_NS)
    summary = commands.add_parser("summary", help="print a log's figures as name = number")
    summary.add_argument("log")
    summary.add_argument("--n-int", type=int, default=0)
    arguments = parser.parse_args()

    if arguments.command == "compile":
        model, instance = compile_modulator(arguments.run_dir, arguments.frac, arguments.n_int,
                                            arguments.dither, arguments.seed, arguments.delay_ns * 1e-9)
        print(model)
        print(instance)
    else:
        for name, value in summarise(read_log(arguments.log), arguments.n_int).items():
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main())
