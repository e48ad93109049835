"""Checks on the harness's log of fb edges: the modulator's residue, parking, the first count, torn writes."""
from __future__ import annotations

from pathlib import Path

import rules

MODULUS = 1 << rules.FRAC_BITS

# fb edges from the park request to the first edge that may park: two in the request's synchroniser and the
# edge that arms the park unit, then GATE_WAIT_FB for the gate
ARMING_EDGES = 3


def read_fb_log(path):
    """Rows (time_ns, y, residue, frac, dither, first accumulator, clocked), y and residue after the edge,
    frac and dither as the edge consumed them; raise on a garbled line."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        try:
            if len(fields) != 7:
                raise ValueError
            row = (float(fields[0]),) + tuple(int(field) for field in fields[1:])
        except ValueError:
            raise ValueError(f"{path}:{number}: garbled fb log line '{line}'") from None
        if rows and row[0] < rows[-1][0]:
            raise ValueError(f"{path}:{number}: time runs back")
        rows.append(row)
    return rows


def residues(rows):
    """sum(y - x / 2^20) over the clocked edges, with x the input consumed three clocked edges before, in units
    of 2^-20 VCO cycles: the residue that each clocked edge should leave. None at an edge in reset; the sum
    starts again at each reset."""
    sums, consumed, total = [], [], 0
    for _, y, _, frac, dither, _, clocked in rows:
        if not clocked:
            sums.append(None)
            consumed, total = [], 0
            continue
        earlier = consumed[-3] if len(consumed) >= 3 else 0
        total += y * MODULUS - earlier
        consumed.append(frac + dither)
        sums.append(total)
    return sums


def _clocked_after(rows, since_ns):
    return [index for index, row in enumerate(rows) if row[0] > since_ns and row[6]]


def residue_matches(rows):
    """Edges where the logic's residue differs from the sum of y - x."""
    return [index for index, (row, total) in enumerate(zip(rows, residues(rows)))
            if total is not None and row[2] != total]


def park_check(rows, request_ns, n):
    """The last logged edge must be the first edge after the park request whose residue (the one before it)
    passes the rule, or the last one allowed. Returns (passed, details)."""
    sums = residues(rows)
    after = _clocked_after(rows, request_ns)
    if len(after) < 2:
        return False, {"edges": len(after)}
    first_test = ARMING_EDGES + rules.GATE_WAIT_FB + 1
    last_allowed = ARMING_EDGES + rules.GATE_WAIT_FB + rules.PARK_LIMIT
    clocked = [index for index, row in enumerate(rows) if row[6]]
    before = {index: previous for previous, index in zip(clocked, clocked[1:])}
    expected = last_allowed
    for position in range(first_test, min(last_allowed, len(after)) + 1):
        index = after[position - 1]
        if rules.parks(sums[before[index]] / MODULUS, n):
            expected = position
            break
    mismatched = residue_matches(rows)
    details = {"edges_after_request": len(after), "expected": expected, "residue_mismatches": len(mismatched)}
    return len(after) == expected and not mismatched, details


def first_count_check(rows, first_count, n):
    """The first count after a wake against the residue before the last logged edge, plus the lag."""
    sums = residues(rows)
    clocked = [index for index, row in enumerate(rows) if row[6]]
    if len(clocked) < 2:
        return False, {"edges": len(clocked)}
    residue = sums[clocked[-2]]
    expected = rules.first_count(residue / MODULUS, n)
    return first_count == expected, {"expected": expected, "got": first_count,
                                     "residue_cycles": round(residue / MODULUS, 5)}


def torn_check(rows, since_ns, allowed):
    """(torn, values seen): frac values that the modulator consumed since the write, against those allowed, and
    whether they changed more than once."""
    values = [row[3] for row in rows if row[0] > since_ns and row[6]]
    changes = sum(1 for a, b in zip(values, values[1:]) if a != b)
    seen = set(values)
    return bool(seen - set(allowed)) or changes > 1, seen
