"""Self-checking cases of the Echlo logic in Icarus, with the loop closed around the model (cocotb tests).

Each case resets the logic, starts a LoopDriver and appends its checks to the results file named by
ECHLO_LOGIC_RESULTS, one JSON line a check; benches/logic/run.py counts them.
"""
from __future__ import annotations

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

import rules
from fblog import first_count_check, park_check, read_fb_log, torn_check
from loopdrive import ROOT, T_REF_NS, VMID, LoopDriver, now_ns
from model.vco import Tuning

RESULTS = Path(os.environ.get("ECHLO_LOGIC_RESULTS", "logic_results.jsonl"))
FB_LOG = Path(os.environ.get("ECHLO_LOGIC_FB_LOG", "fb_edges.log"))
TABLES = ROOT / "doc" / "tables"
TUNING_TT = TABLES / "vco_tuning_tt.csv"
TUNING_COLD = Path(os.environ.get("ECHLO_LOGIC_COLD_TUNING", TABLES / "vco_tuning_fast.csv"))

# lor_osc ring at its slowest and fastest corner: the architecture's range until the lor_osc deck gives its own
RING_SLOW_MHZ = 150.0
RING_FAST_MHZ = 450.0

COLD_START_US = 150.0
ADDRESS_N, ADDRESS_CONTROL, ADDRESS_OVERRIDE = 0x00, 0x04, 0x08

DESIGN_PRODUCT = rules.DESIGN_ICP_UA * rules.DESIGN_KVCO_MHZ    # uA MHz/V
PRODUCT_TOLERANCE = 0.10
WRITE_HOLD_NS = 20_000      # lock watched this long after an N write inside W
LOCK_OFFSET_HZ = 11e6       # lock point from the band's own f(vmid) in the corner cases
W_MARGIN_HZ = 0.1e6         # the writes to the ends of W, inside it by this much
COUNT_HZ = rules.REF_HZ * rules.COUNT_DIVIDE / rules.GAIN_WINDOW    # f_vco of one gain count


# Results

def record(case, check, passed, **figures):
    line = {"case": case, "check": check, "passed": bool(passed)} | figures
    with open(RESULTS, "a") as handle:
        handle.write(json.dumps(line) + "\n")
    cocotb.log.info("%s, %s: %s %s", case, check, "pass" if passed else "FAIL", figures or "")
    return bool(passed)


# Harness

async def apb_write(dut, address, data, aligned=False):
    """One APB3 write; aligned means the caller is already at the pclk edge that starts it."""
    if not aligned:
        await RisingEdge(dut.pclk)
    dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
    dut.paddr.value, dut.pwdata.value = address, data
    await RisingEdge(dut.pclk)
    dut.penable.value = 1
    await RisingEdge(dut.pclk)
    dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0


def n_register(n, dither=True):
    n_int, frac = rules.n_code(n)
    return (int(dither) << 24) | (n_int << 20) | frac


async def write_n(dut, n, dither=True):
    await apb_write(dut, ADDRESS_N, n_register(n, dither))


async def set_standby(dut, on):
    await apb_write(dut, ADDRESS_CONTROL, int(on))


def set_ring(dut, mhz):
    dut.wd_half.value = 500.0 / mhz


async def slow_ring(dut):
    """Move the ring from its fastest to its slowest corner and give lor_detect time to calibrate again. The
    other way round is never done: a threshold taken at the slow ring would flag a running reference."""
    set_ring(dut, RING_SLOW_MHZ)
    await pause(30 * T_REF_NS)


async def pause(ns):
    await Timer(round(ns * 1000), "ps")


async def wait_for(signal, value, timeout_ns):
    """Wait until signal == value; return the time in ns, or None at the time-out."""
    if int(signal.value) == value:
        return now_ns()
    edge = RisingEdge(signal) if value else FallingEdge(signal)
    fired = await First(edge, Timer(round(timeout_ns * 1000), "ps"))
    return now_ns() if fired is edge else None


async def flush_fb_log(dut):
    """The log so far: flushed a step after the last edge's own line is written."""
    await Timer(1, "ps")
    dut.fb_log_flush.value = 1 - int(dut.fb_log_flush.value)
    await Timer(1, "ps")
    return read_fb_log(FB_LOG)


async def start(dut, n, ring_mhz, tuning, dither=True, band=None):
    """Reset with the ring at its corner, write N (and a band override, if given) during the bias wait and
    start the model loop."""
    set_ring(dut, ring_mhz)
    dut.cnt_period.value = 0.0
    dut.rst_n.value = 0
    await pause(100)
    dut.rst_n.value = 1
    if band is not None:
        await apb_write(dut, ADDRESS_OVERRIDE, (1 << 7) | band)
    await write_n(dut, n, dither)
    driver = LoopDriver(dut, tuning)
    cocotb.start_soon(driver.run())
    return driver


async def searched_and_locked(dut):
    """After a write that calls a search: the gate goes off, then on again once the loop has relocked."""
    await wait_for(dut.gate_en, 0, 1000)
    return await wait_for(dut.gate_en, 1, 150_000)


def gain_counts(dut):
    """The three gain counts that the logic keeps: vmid - step, vmid, vmid + step."""
    search = dut.dut.search
    return int(search.count_low.value), int(search.count_mid.value), int(search.count_high.value)


def gain_checks(case, dut, tuning, n, label="", driver=None):
    """icode against rules.gain_code on the logic's own counts, and I_cp x K_vco at the true lock point within
    10% of the design where a code can reach it; otherwise the code must sit at the pump's nearer end."""
    band, icode = int(dut.band.value), int(dut.icode.value)
    counts, target = gain_counts(dut), rules.target_count(n)
    expected = rules.gain_code(counts, target)
    try:
        position = round(rules.lock_position(counts, target), 3)
    except ValueError:
        position = None
    record(case, f"icode as rules.gain_code{label}", icode == expected, icode=icode, rules_icode=expected,
           counts=list(counts), position_steps=position)
    try:
        vctrl = float(tuning.vctrl_for(band, n * 100e6, inside=True))
    except ValueError:
        record(case, f"band reaches the target inside the control range{label}", False, band=band)
        return
    gain = float(tuning.gain(band, vctrl))
    ideal = rules.ideal_code(gain)
    ratio = rules.icp_ua(icode) * gain / 1e6 / DESIGN_PRODUCT
    figures = dict(band=band, vctrl_lock=round(vctrl, 4), kvco_mhz_v=round(gain / 1e6, 2), icode=icode,
                   ideal=round(ideal, 2), product_ratio=round(ratio, 4),
                   vctrl_loop=None if driver is None else round(float(driver.loop.vctrl), 4))
    if 0 <= ideal <= rules.ICODE_MAX:
        record(case, f"I_cp x K_vco at the lock point within 10%{label}", abs(ratio - 1) <= PRODUCT_TOLERANCE,
               **figures)
    else:
        end = 0 if ideal < 0 else rules.ICODE_MAX
        record(case, f"icode at the pump's end, the product beyond its range{label}", icode == end,
               range_limited=True, **figures)


async def cold_start(case, dut, n, tuning, driver=None):
    """A cold start: band with the target inside the control range, icode by the rule, lock, gate in time."""
    began = now_ns()
    gate = await wait_for(dut.gate_en, 1, COLD_START_US * 1000)
    record(case, "gate on within 150 us", gate is not None,
           us=None if gate is None else round((gate - began) / 1000, 2))
    band = int(dut.band.value)
    try:
        vctrl = tuning.vctrl_for(band, n * 100e6, inside=True)
    except ValueError:
        vctrl = None
    record(case, "band reaches the target inside the control range", vctrl is not None, band=band,
           vctrl=None if vctrl is None else round(float(vctrl), 3))
    gain_checks(case, dut, tuning, n, driver=driver)
    record(case, "locked", int(dut.locked.value) == 1)
    return gate is not None


async def write_in_lock(case, dut, driver, n, label):
    """An N write in lock. Inside W (by rules.research on the kept vmid count) the code is recomputed with no
    force, no search and lock held; beyond it the logic searches again and relocks."""
    counts = gain_counts(dut)
    beyond = rules.research(rules.target_count(n), counts[1])
    distance = (rules.target_count(n) * rules.GAIN_SCALE - counts[1]) * COUNT_HZ / 1e6
    before = int(dut.icode.value)
    await write_n(dut, n)
    if beyond:
        gate = await searched_and_locked(dut)
        record(case, f"searches again and relocks{label}", gate is not None, n=n, distance_mhz=round(distance, 2))
    else:
        triggers = [RisingEdge(dut.force_vmid), RisingEdge(dut.force_low), RisingEdge(dut.force_high),
                    FallingEdge(dut.locked)]
        hold = Timer(WRITE_HOLD_NS * 1000, "ps")
        fired = await First(*triggers, hold)
        record(case, f"no force, no search, lock held{label}",
               fired is hold and int(dut.locked.value) == 1 and int(dut.dut.cal_valid.value) == 1,
               n=n, distance_mhz=round(distance, 2), icode_before=before)
    gain_checks(case, dut, driver.tuning, n, label, driver)
    return beyond


# Loss of reference

async def lose_reference(case, dut, driver, level, where):
    """Stop the reference stuck at level and check lor within 4 T_ref of its last edge."""
    (dut.stop_high if level else dut.stop_low).value = 1
    await FallingEdge(dut.ref_running)
    last = float(dut.ref_last_edge.value)
    driver.lose(last)
    flagged = await wait_for(dut.lor, 1, 20 * T_REF_NS)
    periods = (flagged - last) / T_REF_NS if flagged is not None else 99.0
    label = f"stuck {'high' if level else 'low'} {where}"
    record(case, f"lor within 4 T_ref, {label}", periods <= 4, lor_periods=round(periods, 3))
    await pause(1)
    record(case, f"pump held and gate off, {label}", int(dut.cp_en.value) == 0 and int(dut.gate_en.value) == 0)


async def restore_reference(dut, driver, shift_ns, hold_ns=300.0):
    """After hold_ns more without it, bring the reference back shifted by shift_ns."""
    await pause(hold_ns)
    back = driver.restore(shift_ns)
    dut.ref_restart_at.value = back
    dut.ref_restart_trigger.value = 1 - int(dut.ref_restart_trigger.value)
    await pause(back - now_ns() + 1)
    return await wait_for(dut.lor, 0, 20 * T_REF_NS)


async def after_return(case, dut, where, search):
    """After the reference's return: a new search when the calibration was not valid, else a wake."""
    began = now_ns()
    searched = await wait_for(dut.force_vmid, 1, 60 * T_REF_NS) is not None
    if search:
        record(case, f"searches again on return, {where}", searched and int(dut.dut.cal_valid.value) == 0)
        return
    gate = await wait_for(dut.gate_en, 1, 40_000)
    record(case, f"wakes on return, {where}", not searched and gate is not None,
           us=None if gate is None else round((gate - began) / 1000, 2))


# Cases

@cocotb.test()
async def cold_start_25_35(dut):
    """Cold start at 25.35; loss in lock at the slow ring, a wake on return."""
    case = "cold start 25.35"
    tuning = Tuning.from_table(TUNING_TT)
    driver = await start(dut, 25.35, RING_SLOW_MHZ, tuning)
    if await cold_start(case, dut, 25.35, tuning):
        await pause(2000)
        await lose_reference(case, dut, driver, 1, "in lock, slow ring")
        await restore_reference(dut, driver, 3.3)
        await after_return(case, dut, "in lock", search=False)
    driver.stopped = True


@cocotb.test()
async def cold_start_26_00(dut):
    """Cold start at 26.00; an N write in lock; standby and wake; loss in lock at the fast ring."""
    case = "cold start 26.00"
    tuning = Tuning.from_table(TUNING_TT)
    driver = await start(dut, 26.0, RING_FAST_MHZ, tuning)
    if not await cold_start(case, dut, 26.0, tuning):
        driver.stopped = True
        return

    # N write in lock
    written = now_ns()
    await write_n(dut, 26.03)
    dropped = await wait_for(dut.locked, 0, 20_000)
    rows = await flush_fb_log(dut)
    record("N write in lock", "lock held", dropped is None)
    torn, seen = torn_check(rows, written, [rules.n_code(26.0)[1], rules.n_code(26.03)[1]])
    record("N write in lock", "no torn value", not torn and len(seen) == 2, values=sorted(seen))
    record("N write in lock", "no new search", int(dut.dut.cal_valid.value) == 1)
    gain_checks("N write in lock", dut, tuning, 26.03, driver=driver)

    # Standby and wake
    case = "standby and wake at 26.03"
    await set_standby(dut, True)
    request = await wait_for(dut.gate_en, 0, 200)
    parked = await wait_for(dut.vco_en, 0, 2000)
    rows = await flush_fb_log(dut)
    passed, detail = park_check(rows, request, 26.03)
    record(case, "parked within 16 fb cycles by the residue rule", parked is not None and passed, **detail)
    await pause(3000)
    await set_standby(dut, False)
    await wait_for(dut.locked, 1, 20_000)
    checked, detail = first_count_check(rows, driver.first_counts[-1][1], 26.03)
    record(case, "first count from the held residue and the lag", checked, **detail)
    gate = await wait_for(dut.gate_en, 1, 20_000)
    record(case, "gate on after wake", gate is not None)

    # Loss in lock, fast ring
    await pause(2000)
    await lose_reference("cold start 26.00", dut, driver, 0, "in lock, fast ring")
    await restore_reference(dut, driver, -4.1)
    await after_return("cold start 26.00", dut, "in lock", search=False)
    driver.stopped = True


@cocotb.test()
async def cold_start_26_65(dut):
    """Cold start at 26.65; 1 ms in lock with the modulator's dither; one swallowed fb pulse."""
    case = "cold start 26.65"
    tuning = Tuning.from_table(TUNING_TT)
    driver = await start(dut, 26.65, RING_FAST_MHZ, tuning)
    if not await cold_start(case, dut, 26.65, tuning):
        driver.stopped = True
        return

    case = "1 ms in lock"
    began = now_ns()
    fired = await First(RisingEdge(dut.lor), FallingEdge(dut.locked), Timer(1_000_000_000, "ps"))
    held = now_ns() - began
    record(case, "no false lor, no lock drop", held >= 1e6 - 1, held_us=round(held / 1000, 2),
           lor=int(dut.lor.value), locked=int(dut.locked.value))

    case = "swallowed fb pulse"
    driver.swallow = 1
    dropped = await wait_for(dut.locked, 0, 50 * T_REF_NS)
    record(case, "lock drops", dropped is not None)
    driver.stopped = True


@cocotb.test()
async def no_band_reaches(dut):
    """An oscillator 500 MHz above its design: cal_fail; losses during search and gain calibration."""
    case = "no band reaches the target"
    table = Tuning.from_table(TUNING_TT)
    tuning = Tuning({b: f + 500e6 for b, f in table.f0.items()}, table.k1, table.k2)
    driver = await start(dut, 26.0, RING_FAST_MHZ, tuning)

    # Loss in the search, fast ring
    await pause(25_000)
    await lose_reference(case, dut, driver, 0, "in the search")
    await restore_reference(dut, driver, 1.7)
    await after_return(case, dut, "in the search", search=True)

    # Loss in the gain calibration, slow ring
    await slow_ring(dut)
    await wait_for(dut.force_low, 1, 60_000)
    await pause(5_000)
    await lose_reference(case, dut, driver, 1, "in the gain calibration")
    await restore_reference(dut, driver, -2.2)
    await after_return(case, dut, "in the gain calibration", search=True)

    flagged = await wait_for(dut.cal_fail, 1, 150_000)
    record(case, "cal_fail raised", flagged is not None, cal_fail_flagged=int(flagged is not None))
    record(case, "gate off and pump off", int(dut.gate_en.value) == 0 and int(dut.cp_en.value) == 0)
    await write_n(dut, 26.2)
    again = await wait_for(dut.force_vmid, 1, 200)
    record(case, "not hung: a write searches again", again is not None and int(dut.cal_fail.value) == 0)
    driver.stopped = True


@cocotb.test()
async def standby_s1(dut):
    """25.25 without dither, 26.0 written with the first accumulator at 0.5; standby, losses in standby and
    in the wake hold."""
    case = "standby after 25.25 to 26.0"
    tuning = Tuning.from_table(TUNING_TT)
    driver = await start(dut, 25.25, RING_FAST_MHZ, tuning, dither=False)
    if not await cold_start("cold start 25.25", dut, 25.25, tuning):
        driver.stopped = True
        return

    # The write must land when the first accumulator holds 0.5. It starts at a pclk edge (three fb periods), so the
    # accumulator stops a fixed number of quarter steps after the value it held at the start: first tried at 0.25,
    # then corrected by what the attempt gave.
    half = 1 << (rules.FRAC_BITS - 1)
    align = half // 2
    for attempt in range(3):
        while True:
            await RisingEdge(dut.pclk)
            if int(dut.dut.feedback.modulator.residue1.value) == align:
                break
        await apb_write(dut, ADDRESS_N, n_register(26.0, dither=False), aligned=True)
        await searched_and_locked(dut)
        first = int(dut.dut.feedback.modulator.residue1.value)
        if first == half:
            break
        align = (align + half - first) % (1 << rules.FRAC_BITS)
        await write_n(dut, 25.25, dither=False)
        await searched_and_locked(dut)
    record(case, "first accumulator held at 0.5", first == half, attempts=attempt + 1, first=first)

    await set_standby(dut, True)
    request = await wait_for(dut.gate_en, 0, 200)
    parked = await wait_for(dut.vco_en, 0, 2000)
    rows = await flush_fb_log(dut)
    passed, detail = park_check(rows, request, 26.0)
    record(case, "parked within 16 fb cycles", parked is not None and passed, **detail)

    # Loss in standby
    await pause(1000)
    await lose_reference(case, dut, driver, 0, "in standby")
    await restore_reference(dut, driver, 2.5, hold_ns=2000)
    await pause(500)
    record(case, "still parked after the return", int(dut.vco_en.value) == 0)

    # Wake and its first count
    await set_standby(dut, False)
    relocked = await wait_for(dut.gate_en, 1, 20_000)
    checked, detail = first_count_check(rows, driver.first_counts[-1][1], 26.0)
    record(case, "first count from the held residue and the lag", checked, **detail)
    record(case, "relock and gate on after wake", relocked is not None)

    # Standby again at the slow ring, then a wake whose hold loses the reference
    await slow_ring(dut)
    await set_standby(dut, True)
    await wait_for(dut.vco_en, 0, 2000)
    await pause(1000)
    await set_standby(dut, False)
    await wait_for(dut.vco_en, 1, 200)
    await pause(45)
    record(case, "oscillator on and dividers held in the wake hold",
           int(dut.vco_en.value) == 1 and int(dut.div_rst.value) == 1)
    await lose_reference(case, dut, driver, 1, "in the wake hold")
    await restore_reference(dut, driver, -1.3)
    await after_return(case, dut, "in the wake hold", search=False)
    driver.stopped = True


@cocotb.test()
async def cold_write_u3(dut):
    """-40 C: search at 26.00, then a write of 26.16."""
    case = "-40 C search at 26.00, write 26.16"
    if not TUNING_COLD.is_file():
        record(case, "cold tuning table present", False, table=str(TUNING_COLD.relative_to(ROOT))
               if TUNING_COLD.is_relative_to(ROOT) else str(TUNING_COLD))
        return
    tuning = Tuning.from_table(TUNING_COLD)
    driver = await start(dut, 26.0, RING_FAST_MHZ, tuning)
    if not await cold_start(case, dut, 26.0, tuning):
        driver.stopped = True
        return
    band = int(dut.band.value)
    count = int(dut.dut.search.count_mid.value)
    target = rules.target_count(26.16)
    expected = rules.research(target, count)
    await write_n(dut, 26.16)
    searched = await wait_for(dut.force_vmid, 1, 200) is not None
    record(case, "searches again as the W rule says", searched == expected, band=band, count_mid=count,
           target=target, research=expected)
    if searched:
        await wait_for(dut.gate_en, 1, 150_000)
    else:
        # the retune's secants, multiplies and code steps take about 80 reference periods after the write
        await Timer(WRITE_HOLD_NS * 1000, "ps")
    band = int(dut.band.value)
    offset_mhz = abs(float(tuning.frequency(band, VMID)) - 26.16 * 100e6) / 1e6
    record(case, "band's own f(vmid) within W of the target", offset_mhz <= (rules.RESEARCH_KHZ + COUNT_HZ / 1e3) / 1e3,
           band=band, offset_mhz=round(offset_mhz, 2))
    gain_checks(case, dut, tuning, 26.16, driver=driver)
    driver.stopped = True


# Gain calibration at the lock point

async def lock_points(case, dut, corner, ends_of_w):
    """Cold start at 26.00 on the corner's tuning, then writes that put the lock point 11 MHz above and below
    the band's own f(vmid); with ends_of_w, writes to both ends of W as the logic reads it (from its vmid count)
    and one just beyond it, which searches again."""
    table = TABLES / f"vco_tuning_{corner}.csv"
    tuning = Tuning.from_table(table)
    driver = await start(dut, 26.0, RING_FAST_MHZ, tuning)
    if not await cold_start(case, dut, 26.0, tuning, driver):
        driver.stopped = True
        return
    await pause(2000)
    band = int(dut.band.value)
    f_vmid = float(tuning.frequency(band, VMID))
    for sign in (1, -1):
        await write_in_lock(case, dut, driver, (f_vmid + sign * LOCK_OFFSET_HZ) / 100e6,
                            f", lock {sign * LOCK_OFFSET_HZ / 1e6:+.0f} MHz from f(vmid)")
    if ends_of_w:
        f_count = gain_counts(dut)[1] * COUNT_HZ
        for sign in (1, -1):
            n = (f_count + sign * (rules.RESEARCH_KHZ * 1e3 - W_MARGIN_HZ)) / 100e6
            beyond = await write_in_lock(case, dut, driver, n, f", {'upper' if sign > 0 else 'lower'} end of W")
            record(case, f"inside W by the rule, {'upper' if sign > 0 else 'lower'} end", not beyond)
        n = (f_count + rules.RESEARCH_KHZ * 1e3 + 0.5e6) / 100e6
        beyond = await write_in_lock(case, dut, driver, n, ", 0.5 MHz beyond W")
        record(case, "beyond W by the rule", beyond)
    driver.stopped = True


@cocotb.test()
async def lock_points_tt(dut):
    """tt tuning: lock points 11 MHz either side of f(vmid), the ends of W and a write beyond it."""
    await lock_points("lock points, tt tuning", dut, "tt", ends_of_w=True)


@cocotb.test()
async def lock_points_slow(dut):
    """slow tuning: lock points 11 MHz either side of f(vmid)."""
    await lock_points("lock points, slow tuning", dut, "slow", ends_of_w=False)


@cocotb.test()
async def lock_points_fast(dut):
    """fast tuning: lock points 11 MHz either side of f(vmid)."""
    await lock_points("lock points, fast tuning", dut, "fast", ends_of_w=False)


@cocotb.test()
async def ladder_ends(dut):
    """tt tuning, band held by the override register: the lock point at vmid - step (a calibration), at vmid +
    step (beyond W, a search of the same band and a calibration) and at vmid (inside W, a retune)."""
    case = "lock at the ladder ends, tt tuning"
    tuning = Tuning.from_table(TUNING_TT)
    band = min(tuning.bands, key=lambda code: abs(float(tuning.frequency(code, VMID)) - 2.6e9))
    step = rules.GAIN_STEP_MV * 1e-3

    def n_at(vctrl):
        return float(tuning.frequency(band, vctrl)) / 100e6

    driver = await start(dut, n_at(VMID - step), RING_FAST_MHZ, tuning, band=band)
    if not await cold_start(case, dut, n_at(VMID - step), tuning, driver):
        driver.stopped = True
        return
    record(case, "band held by the override", int(dut.band.value) == band, band=int(dut.band.value))
    await pause(2000)
    for vctrl, label in ((VMID + step, ", lock at vmid + step"), (VMID, ", lock at vmid")):
        await write_in_lock(case, dut, driver, n_at(vctrl), label)
        await pause(2000)
    driver.stopped = True
