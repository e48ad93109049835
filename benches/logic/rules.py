"""Band search, gain calibration and wake rules of the Echlo logic, with its constants read from rtl/echlo_pkg.sv.

The functions decide exactly as the RTL does (band_search.sv and the park unit of echlo_logic.sv), so a bench
that measures counts on transistors can choose the band and pump code that the logic would choose:

    import rules
    target = rules.target_count(26.0)
    band = rules.search(lambda band: count_at_vmid(band), target)
    counts = (count_low, count_mid, count_high)
    icode = rules.gain_code(counts, target)

A count is the number of cntclk (f_vco / 8) cycles in a window of reference periods: SEARCH_WINDOW for the
search, GAIN_WINDOW at the force levels vmid - step, vmid and vmid + step (GAIN_STEP_MV) for the gain.
rules.expected_count(f_hz, window) gives it for a frequency.
"""
from __future__ import annotations

import ast
import math
import re
from pathlib import Path

PACKAGE = Path(__file__).resolve().parents[2] / "rtl" / "echlo_pkg.sv"

INT_RANGE = (-(1 << 31), (1 << 31) - 1)
LONGINT_RANGE = (-(1 << 63), (1 << 63) - 1)
DECLARATION = re.compile(r"^\s*localparam\s+(int|longint)\s+([A-Za-z_]\w*)\s*=\s*(.+?)\s*;\s*$", re.S)


# Package reader

class _Evaluator(ast.NodeVisitor):
    """Integer value of a SystemVerilog constant expression, with SystemVerilog's truncating division.

    Each value carries whether it is 64 bits wide (a longint name or cast); a 32-bit intermediate outside the
    int range raises, because the RTL would wrap it."""

    def __init__(self, names):
        self.names = names

    def evaluate(self, text):
        source = text.replace("$clog2(", "clog2(").replace("longint'(", "wide(").replace("int'(", "narrow(")
        try:
            tree = ast.parse(source, mode="eval")
        except SyntaxError as exc:
            raise ValueError(f"unreadable expression '{text}'") from exc
        return self.visit(tree.body)

    @staticmethod
    def _check(value, wide):
        low, high = LONGINT_RANGE if wide else INT_RANGE
        if not low <= value <= high:
            raise ValueError(f"{value} overflows a {'longint' if wide else 'int'}")
        return value, wide

    def visit_Constant(self, node):
        if type(node.value) is not int:
            raise ValueError(f"not an integer: {node.value!r}")
        return self._check(node.value, False)

    def visit_Name(self, node):
        if node.id not in self.names:
            raise ValueError(f"unknown name {node.id}")
        return self.names[node.id]

    def visit_UnaryOp(self, node):
        value, wide = self.visit(node.operand)
        if isinstance(node.op, ast.USub):
            return self._check(-value, wide)
        if isinstance(node.op, ast.UAdd):
            return value, wide
        raise ValueError("unsupported unary operator")

    def visit_BinOp(self, node):
        left, left_wide = self.visit(node.left)
        right, right_wide = self.visit(node.right)
        wide = left_wide or right_wide
        op = node.op
        if isinstance(op, ast.Add):
            value = left + right
        elif isinstance(op, ast.Sub):
            value = left - right
        elif isinstance(op, ast.Mult):
            value = left * right
        elif isinstance(op, (ast.Div, ast.Mod)):
            if right == 0:
                raise ValueError("division by zero")
            quotient = abs(left) // abs(right) * (1 if (left >= 0) == (right >= 0) else -1)
            value = quotient if isinstance(op, ast.Div) else left - right * quotient
        elif isinstance(op, ast.LShift):
            value = left << right
        elif isinstance(op, ast.RShift):
            value = left >> right
        else:
            raise ValueError("unsupported operator")
        return self._check(value, wide)

    def visit_Call(self, node):
        if not isinstance(node.func, ast.Name) or len(node.args) != 1 or node.keywords:
            raise ValueError("unsupported call")
        value, wide = self.visit(node.args[0])
        if node.func.id == "clog2":
            return (max(value - 1, 0)).bit_length(), wide
        if node.func.id == "wide":
            return self._check(value, True)
        if node.func.id == "narrow":
            return self._check(value, False)
        raise ValueError(f"unsupported function {node.func.id}")

    def generic_visit(self, node):
        raise ValueError(f"unsupported syntax {type(node).__name__}")


def parse_package(text):
    """Every localparam of the package text as {name: int}, in order; raise on anything unreadable."""
    if not re.search(r"^\s*package\s+echlo_pkg\s*;", text, re.M) or not re.search(r"^\s*endpackage\b", text, re.M):
        raise ValueError("not the echlo_pkg package")
    body = re.sub(r"//[^\n]*", "", text)
    names = {}
    evaluator = _Evaluator(names)
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement.startswith("localparam"):
            continue
        match = DECLARATION.match(statement + ";")
        if not match:
            raise ValueError(f"unreadable declaration '{statement}'")
        kind, name, expression = match.groups()
        if name in names:
            raise ValueError(f"{name} declared twice")
        value, _ = evaluator.evaluate(" ".join(expression.split()))
        names[name] = (_Evaluator._check(value, kind == "longint")[0], kind == "longint")
    if not names:
        raise ValueError("no constants in the package")
    return {name: value for name, (value, _) in names.items()}


def load(path=PACKAGE):
    return parse_package(Path(path).read_text())


CONSTANTS = load()
globals().update(CONSTANTS)

REF_HZ = REF_KHZ * 1e3  # noqa: F821 (from the package)


# Divide ratio

def n_code(n):
    """(n_int, frac) register fields for a divide ratio N (25.0 <= N < 27.0)."""
    n_int = 1 if n >= N_BASE + 1 else 0
    frac = round((n - N_BASE - n_int) * (1 << FRAC_BITS))
    if frac == 1 << FRAC_BITS and n_int == 0:
        n_int, frac = 1, 0
    if not (0 <= frac < 1 << FRAC_BITS) or not N_BASE <= n < N_BASE + 2:
        raise ValueError(f"N = {n} outside {N_BASE} to {N_BASE + 2}")
    return n_int, frac


def n_fixed(n_int, frac):
    """N in units of 2^-FRAC_BITS, as the logic holds it."""
    if n_int not in (0, 1) or not 0 <= frac < 1 << FRAC_BITS:
        raise ValueError(f"n_int {n_int}, frac {frac}")
    return ((N_BASE + n_int) << FRAC_BITS) + frac


# Counts

def expected_count(frequency_hz, window):
    """cntclk cycles that a window of `window` reference periods holds at f_vco = frequency_hz (real)."""
    return frequency_hz / COUNT_DIVIDE * window / REF_HZ


def target_fixed(n):
    """Target count of the search window for a divide ratio N, in units of 2^-TARGET_FRAC counts."""
    return n_fixed(*n_code(n)) >> TARGET_SHIFT


def target_count(n):
    """Target count of the search window for a divide ratio N, in counts (as the logic truncates it)."""
    return target_fixed(n) / (1 << TARGET_FRAC)


def _fixed_target(target):
    fixed = target * (1 << TARGET_FRAC)
    if fixed != int(fixed) or fixed <= 0:
        raise ValueError(f"target {target} is not a positive multiple of 2^-{TARGET_FRAC}")
    return int(fixed)


# Band search

def search_trace(count_at_band, target):
    """The search as the logic runs it: (band, band's count, [(band, count) of every count in order]).

    count_at_band(band) gives the SEARCH_WINDOW count with vctrl at vmid. Five trials set the band bits from the
    top, keeping a bit while the count still reaches the target (a higher code is a lower frequency); one more
    count at the neighbour of the last trial brackets the target, and the nearer of the two is taken (a tie
    goes to the lower code)."""
    target_q = _fixed_target(target)
    trials = []

    def measure(band):
        count = int(count_at_band(band))
        if count < 0:
            raise ValueError(f"negative count {count} at band {band}")
        trials.append((band, count))
        return count

    prefix = 0
    trial = count = 0
    kept = False
    for bit in reversed(range(BAND_BITS)):
        trial = prefix | (1 << bit)
        count = measure(trial)
        kept = count << TARGET_FRAC >= target_q
        if kept:
            prefix = trial
    neighbour = min(trial + 1, BAND_MAX) if kept else max(trial - 1, 0)
    neighbour_count = measure(neighbour)

    def distance(value):
        return abs((value << TARGET_FRAC) - target_q)

    candidates = sorted([(trial, count), (neighbour, neighbour_count)])
    low_code, high_code = candidates
    band, band_count = high_code if distance(high_code[1]) < distance(low_code[1]) else low_code
    return band, band_count, trials


def search(count_at_band, target):
    """Band chosen for a target count (see search_trace)."""
    return search_trace(count_at_band, target)[0]


def research(target, count_mid):
    """True when the target lies more than W from the band's own f(vmid), read from the vmid gain count, so an N
    write searches again."""
    return abs((int(count_mid) << TARGET_FRAC) - _fixed_target(target) * GAIN_SCALE) > RESEARCH_LIMIT


# Gain calibration

def _secants(counts, target):
    """(secant below vmid, secant above, target's offset from the vmid count, secant of the target's side), the
    secants in counts a ladder step, the offset in 2^-TARGET_FRAC gain counts."""
    if len(counts) != 3:
        raise ValueError(f"three gain counts needed, got {len(counts)}")
    low, mid, high = (int(count) for count in counts)
    if min(low, mid, high) < 0:
        raise ValueError(f"negative gain count in {counts}")
    below, above = mid - low, high - mid
    offset = _fixed_target(target) * GAIN_SCALE - (mid << TARGET_FRAC)
    return below, above, offset, above if offset > 0 else below


def lock_position(counts, target):
    """Predicted lock vctrl, from vmid, in ladder steps: the target on the piecewise line through the three
    counts, its end segments extended. Raises ValueError when the segment on the target's side does not rise."""
    _, _, offset, secant = _secants(counts, target)
    if secant <= 0:
        raise ValueError(f"gain counts {tuple(counts)} do not rise towards the target")
    return offset / (secant << TARGET_FRAC)


def gain_terms(counts, target):
    """(gain, scale): K = gain / scale counts a step at the predicted lock point, scale = 2 span > 0.

    K is the secants' own value at their midpoints (-1/2 and +1/2 step) interpolated to the lock point and held
    at the nearer one outside them. gain is 0 when the target's segment does not rise."""
    below, above, offset, secant = _secants(counts, target)
    span = secant << TARGET_FRAC
    scale = 2 * span if secant > 0 else 1
    if secant <= 0:
        return 0, scale
    if 2 * offset <= -span or 2 * offset >= span:
        return 2 * secant * span, scale
    return (below + above) * span + 2 * (above - below) * offset, scale


def gain_code(counts, target):
    """icode from the three GAIN_WINDOW counts (vmid - step, vmid, vmid + step) and the search target: the code
    whose I_cp, times K at the predicted lock point, lies nearest the design product (a tie goes to the lower
    code). Cross products only, as the RTL compares them: |(ICP_OFFSET + code) gain 2^GAIN_FRAC - GAIN_TARGET
    scale|."""
    gain, scale = gain_terms(counts, target)
    errors = [abs(((ICP_OFFSET + code) * gain << GAIN_FRAC) - GAIN_TARGET * scale) for code in range(ICODE_MAX + 1)]
    return errors.index(min(errors))


def reaches(counts, target):
    """True when both secants rise and the predicted lock point lies inside the control range; cal_fail is
    raised when it does not."""
    below, above, offset, secant = _secants(counts, target)
    if below <= 0 or above <= 0:
        return False
    span = secant << TARGET_FRAC
    if offset > 0:
        return offset * GAIN_STEP_MV <= span * RANGE_HIGH_MV
    return -offset * GAIN_STEP_MV <= span * RANGE_LOW_MV


def icp_ua(icode):
    return ICP_UNIT_NA * 1e-3 * (ICP_OFFSET + icode)


def ideal_code(kvco_hz_per_v):
    """The real-valued icode that gives the design I_cp * K_vco at a known gain."""
    return DESIGN_ICP_UA * DESIGN_KVCO_MHZ * 1e6 / kvco_hz_per_v / (ICP_UNIT_NA * 1e-3) - ICP_OFFSET


# Wake

def lag_cycles(n):
    """The lock lag in VCO cycles, LAG_PERCENT of N, as the logic computes it (units of 2^-FRAC_BITS)."""
    return (n_fixed(*n_code(n)) * LAG_NUMBER >> LAG_SHIFT) / (1 << FRAC_BITS)


def _restart_point(residue, n):
    """frac + residue + lag in units of 2^-FRAC_BITS VCO cycles, as the feedback domain sums them."""
    n_int, frac = n_code(n)
    return frac + round(residue * (1 << FRAC_BITS)) + (n_fixed(n_int, frac) * LAG_NUMBER >> LAG_SHIFT)


def first_count(residue, n):
    """First count after a wake, in VCO cycles, from the modulator's residue (sum of y - frac, in VCO cycles,
    a multiple of 2^-FRAC_BITS) held when fb stopped: FIRST_COUNT_BASE + n_int + round(frac + residue + lag),
    rounded once with halves up, inside the preset's range."""
    n_int, _ = n_code(n)
    rounded = (_restart_point(residue, n) + (1 << (FRAC_BITS - 1))) >> FRAC_BITS
    return min(max(FIRST_COUNT_BASE + n_int + rounded, FIRST_COUNT_MIN), FIRST_COUNT_MAX)


def preset_codes(count):
    """(pre_p_m1, pre_s) for a first count: count = 4 (pre_p_m1 + 1) - pre_s."""
    if not FIRST_COUNT_MIN <= count <= FIRST_COUNT_MAX:
        raise ValueError(f"first count {count} outside {FIRST_COUNT_MIN} to {FIRST_COUNT_MAX}")
    p = -(-count // 4)
    return p - 1, 4 * p - count


def parks(residue, n):
    """True when frac + residue + lag lies within T_vco / 8 of a whole VCO cycle, so standby parks there."""
    fraction = _restart_point(residue, n) & ((1 << FRAC_BITS) - 1)
    return min(fraction, (1 << FRAC_BITS) - fraction) <= PARK_TOLERANCE
