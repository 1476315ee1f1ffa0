# ============================================================================
# test_measure_puf.py    Cycle checks, power and flips of the macro
# ============================================================================

import importlib.util
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.liberty import PulseLimit
from measure.puf import (COLUMNS, COUNT, NODES, Cycle, count_agreement, evaluate,
                         flips, lapclk_pulses, load, power_uw, report,
                         summary)
from measure.waveform import WaveformError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("puf_bench", ROOT / "benches" / "puf.py")
puf_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(puf_bench)
ngspice_run = puf_bench.ngspice_run

VDD      = 1.2
VDDD     = 1.5
THRESH   = 4
RAMP     = 0.1          # ns
RESET    = (1, 0, 1, 0, 0, 1, 0, 1)

# min_pulse_width of sg13g2_dfrbpq_1 CLK in the kit's typical library
LIMIT = PulseLimit(slews=np.array([0.0186, 0.51636, 1.263, 2.5074]) * 1e-9,
                   high=np.array([0.0926208, 0.852051, 2.08496, 4.13818]) * 1e-9,
                   low=np.array([0.131073, 0.852051, 2.08496, 4.13818]) * 1e-9)


# ----------------------------------------------------------------------------
# Synthetic bench
# ----------------------------------------------------------------------------

# Times in ns after CLK falls. n1 follows n0 inverted 1 ns later unless a
# cycle gives its own n1, so edge B falls at n1 once for every rise of n0.
# Cycle 0 collapses to n0 = 1 after 3 laps, with
# its last move on n5 at 61 ns. Cycle 1 collapses to n0 = 0 after 2 laps
# (3 falls of n0), last move at 34 ns. Cycle 2 overflows at 5 laps and is
# forced back into reset, which adds a sixth rise of n0. STUCK keeps both
# defects after 2 laps, so it overflows without reaching the threshold.
COLLAPSE_1 = {
    "toggles": {0: [2, 10, 18, 26, 34, 42], 4: [3], 5: [4, 60, 61], 6: [5],
                7: [6]},
    "lapclk": [11, 27, 43], "resp": 1, "overflow": 0, "count": 3, "delay": 2,
}
COLLAPSE_0 = {
    "toggles": {0: [2, 10, 18, 26, 34], 2: [4], 3: [5]},
    "lapclk": [11, 27], "resp": 0, "overflow": 0, "count": 2, "delay": 1,
}
STUCK = {
    "toggles": {0: [2, 10, 18, 26]},
    "lapclk": [11, 27], "resp": 1, "overflow": 1, "count": 2, "delay": 1,
}
OVERFLOW = {
    "toggles": {0: [2] + [10 + 8 * k for k in range(11)]},
    "lapclk": [11, 27, 43, 59, 75, 91], "resp": 1, "overflow": 1, "count": 5,
    "delay": 3,
}

# HALT_0 is the first cycle of a run at THRESH = 0: one lap, then HALT
# forces the ring back into reset and RST rises at 12 ns. NEVER keeps the
# reset pattern through the whole low phase, and the macro then reports
# what a ring that never collapsed gives.
HALT_0 = {
    "toggles": {0: [2, 10]},
    "lapclk": [11], "resp": 1, "overflow": 1, "count": 1, "delay": 1,
    "rst_at": 512,
}
NEVER = {
    "toggles": {},
    "lapclk": [], "resp": 1, "overflow": 1, "count": 0, "delay": 1,
}


def changed(cycle, **fields):
    return {**cycle, **fields}


def digital(changes, high, end):
    """Breakpoints of a 0/1 signal from [(time, level)], the first at 0."""
    changes = sorted(changes)
    level = changes[0][1]
    points = [(0.0, level * high)]
    for when, new in changes[1:]:
        if new != level:
            points += [(when - RAMP / 2, level * high),
                       (when + RAMP / 2, new * high)]
            level = new
    points.append((end, level * high))
    return points


def bench(cycles):
    end = 500 + 1000 * len(cycles)
    changes = {name: [(0.0, 0)] for name in COLUMNS[1:-2]}
    changes["v(clk)"] = [(0.0, 1)]
    changes["v(rst)"] = [(0.0, 1)]
    for k, name in enumerate(NODES):
        changes[name] = [(0.0, RESET[k])]
    vdda = [(0.0, -10e-6)]

    for j, cycle in enumerate(cycles):
        fall = 500 + 1000 * j
        rise = fall + 500
        changes["v(clk)"] += [(fall, 0), (rise, 1)]
        changes["v(rst)"] += [(fall - 1, 0)]
        changes["v(rst)"] += [(cycle.get("rst_at", rise + 1 + cycle["delay"]),
                               1)]
        changes["v(smp)"] += [(rise + 1, 1), (rise + 10, 0)]

        # Ring, then forced back into reset after CLK rises
        toggles = dict(cycle["toggles"])
        toggles.setdefault(1, [when + 1 for when in toggles.get(0, [])])
        for k, name in enumerate(NODES):
            level = changes[name][-1][1]
            for when in toggles.get(k, []):
                level = 1 - level
                changes[name].append((fall + when, level))
            changes[name].append((rise + 5, RESET[k]))
        for when in cycle["lapclk"]:
            changes["v(lapclk)"] += [(fall + when, 1), (fall + when + 1, 0)]

        # Outputs
        changes["v(resp)"].append((rise + 20, cycle["resp"]))
        changes["v(overflow)"].append((rise + 20, cycle["overflow"]))
        for k, name in enumerate(COUNT):
            changes[name].append((rise + 20, cycle["count"] >> k & 1))

        # A 100 fC spike on VDDA every evaluation
        vdda += [(fall + 9, -10e-6), (fall + 10, -110e-6), (fall + 11, -10e-6)]
    vdda.append((end, -10e-6))

    outputs = {"v(resp)", "v(overflow)"} | set(COUNT)
    curves = {name: digital(points, VDDD if name in outputs else VDD, end)
              for name, points in changes.items()}
    curves["i(vdda)"] = vdda
    curves["i(vddd)"] = [(0.0, -5e-6), (end, -5e-6)]

    # Round to 1 fs so that the written table keeps time increasing
    curves = {name: np.array(points) for name, points in curves.items()}
    for points in curves.values():
        points[:, 0] = np.round(points[:, 0] * 1e-9, 15)
    t = np.unique(np.concatenate([p[:, 0] for p in curves.values()]))
    record = {"time": t}
    for name in COLUMNS[1:]:
        record[name] = np.interp(t, curves[name][:, 0], curves[name][:, 1])
    return record


# ----------------------------------------------------------------------------
# Evaluations
# ----------------------------------------------------------------------------

def test_cycles_against_the_ring():
    cycles = evaluate(bench([COLLAPSE_1, COLLAPSE_0, OVERFLOW]),
                         VDD, VDDD, THRESH, LIMIT)
    assert [c.t_fall * 1e9 for c in cycles] == \
        pytest.approx([500, 1500, 2500], abs=1e-6)
    assert [c.t_rise * 1e9 for c in cycles] == \
        pytest.approx([1000, 2000, 3000], abs=1e-6)
    assert [c.bits for c in cycles] == [(1, 0, 1, 0, 1, 0, 1, 0),
                                        (0, 1, 0, 1, 0, 1, 0, 1), RESET]
    assert [c.resp_ref for c in cycles] == [(1,), (0,), (1,)]
    assert [c.collapsed_ref for c in cycles] == [True, True, False]
    assert [c.laps_ref for c in cycles] == [3, 2, 6]
    assert [c.count_ref for c in cycles] == [(3,), (2,), (5,)]
    assert [c.overflow_ref for c in cycles] == [(False,), (False,), (True,)]
    assert [c.lapclk_count for c in cycles] == [3, 2, 6]
    assert [c.lapclk_ref for c in cycles] == [3, 2, 5]
    assert [(c.resp, c.overflow, c.count) for c in cycles] == \
        [(1, False, 3), (0, False, 2), (1, True, 5)]
    assert [c.error for c in cycles] == [False, False, False]
    assert [c.collapse_ns for c in cycles] == \
        pytest.approx([61, 35, None], abs=1e-6)
    assert [c.smp_to_rst_ns for c in cycles] == pytest.approx([2, 1, 3],
                                                              abs=1e-6)


def test_report():
    record = bench([COLLAPSE_1, COLLAPSE_0, OVERFLOW])
    cycles = evaluate(record, VDD, VDDD, THRESH, LIMIT)
    power = power_uw(record, VDD, VDDD, 500e-9, 2500e-9)
    assert report(cycles, power).splitlines() == [
        "cycles = 3",
        "errors = 0",
        "accepted = 2",
        "collapsed = 2",
        "lapclk_mismatch = 0",
        "lapclk_bad_pulses = 0",
        "unknown_outputs = 0",
        "launch_faults = 0",
        "halts_missed = 0",
        "laps_ref = 3.66667",
        "collapse_ns = 48",
        "lapclk_narrowest_ns = 1",
        "smp_to_rst_ns = 1",
        "power_uw = 19.62",
    ]


@pytest.mark.parametrize("cycle, field", [
    (0, {"count": 2}),
    (0, {"count": 3 << 7}),
    (1, {"resp": 1}),
    (2, {"overflow": 0}),
    (2, {"count": 6}),
])
def test_each_wrong_output_is_an_error(cycle, field):
    plan = [COLLAPSE_1, COLLAPSE_0, OVERFLOW]
    plan[cycle] = changed(plan[cycle], **field)
    cycles = evaluate(bench(plan), VDD, VDDD, THRESH, LIMIT)
    assert [c.error for c in cycles] == [k == cycle for k in range(3)]


def test_dead_lapclk_is_an_error():
    # Tap 0 never toggles, so the counter stays at 0 and never halts, while
    # the ring collapses after more laps than the threshold allows.
    dead = changed(COLLAPSE_1, lapclk=[], count=0)
    cycle, = evaluate(bench([dead]), VDD, 1.2, 2, LIMIT)
    assert cycle.count_ref == (3,) and cycle.overflow_ref == (True,)
    assert cycle.error and cycle.lapclk_mismatch


def dip(record, t_from, t_to, floor):
    """A fall of n1 that reaches only floor x VDD between t_from and t_to."""
    grid = np.linspace(t_from, t_to, 61)[1:-1] * 1e-9
    t = np.union1d(record["time"], np.round(grid, 15))
    record = {name: np.interp(t, record["time"], values)
              for name, values in record.items()}
    inside = (t > t_from * 1e-9) & (t < t_to * 1e-9)
    phase = (t[inside] * 1e9 - t_from) / (t_to - t_from)
    record["v(n1)"][inside] = VDD * (1 - (1 - floor) * np.sin(np.pi * phase))
    return record


@pytest.mark.parametrize("floor, allowed", [
    (0.20, (3,)), (0.50, (2, 3)), (0.80, (2,))])
def test_dying_pulse_at_stage_1(floor, allowed):
    # An extra dip of n1 after the last full lap of COLLAPSE_0
    record = bench([COLLAPSE_0])
    record = dip(record, 550, 556, floor)
    cycle, = evaluate(record, VDD, VDDD, THRESH, LIMIT)
    assert cycle.count_ref == allowed
    assert cycle.error == (2 not in allowed)


def test_unsettled_ring_accepts_either_response():
    record = bench([COLLAPSE_1])
    inside = (record["time"] > 999e-9) & (record["time"] < 1001e-9)
    record["v(n3)"] = np.where(inside, VDD / 2, record["v(n3)"])
    cycle, = evaluate(record, VDD, VDDD, THRESH, LIMIT)
    assert cycle.resp_ref == (0, 1)
    assert cycle.overflow_ref == (True,)
    assert cycle.error


def test_uncollapsed_ring_overflows_below_threshold():
    cycle, = evaluate(bench([STUCK]), VDD, VDDD, THRESH, LIMIT)
    assert (cycle.laps_ref, cycle.collapsed_ref) == (2, False)
    assert cycle.overflow_ref and not cycle.error
    assert cycle.collapse_ns is None


def test_outputs_are_read_against_vddd():
    # 0.28 V is a clean zero against VDDD (band from 0.3 V) but would sit
    # inside the band of VDD (from 0.24 V)
    record = bench([COLLAPSE_1])
    record["v(resp)"] = np.where(record["time"] > 1020e-9, 0.28,
                                 record["v(resp)"])
    cycle, = evaluate(record, VDD, VDDD, THRESH, LIMIT)
    assert cycle.resp == 0 and cycle.unknown_outputs == 0 and cycle.error


@pytest.mark.parametrize("level, unknown", [(0.7, 1), (0.31, 1), (1.19, 1),
                                            (1.25, 0), (0.25, 0)])
def test_output_at_mid_rail_is_unknown(level, unknown):
    record = bench([COLLAPSE_0])
    record["v(count3)"] = np.where(record["time"] > 1020e-9, level,
                                   record["v(count3)"])
    cycle, = evaluate(record, VDD, VDDD, THRESH, LIMIT)
    assert cycle.unknown_outputs == unknown
    assert cycle.error == (unknown > 0 or level > VDDD / 2)


def test_lapclk_mismatch():
    plan = [changed(COLLAPSE_1, lapclk=[11, 27]), COLLAPSE_0, OVERFLOW]
    figures = summary(evaluate(bench(plan), VDD, VDDD, THRESH, LIMIT), 0.0)
    assert figures["lapclk_mismatch"] == 1
    assert figures["errors"] == 0


@pytest.mark.parametrize("delays", [(1, 2, 3), (3, 1, 2), (3, 2, 1)])
def test_smp_to_rst_is_the_minimum(delays):
    plan = [changed(cycle, delay=delay) for cycle, delay
            in zip([COLLAPSE_1, COLLAPSE_0, OVERFLOW], delays)]
    figures = summary(evaluate(bench(plan), VDD, VDDD, THRESH, LIMIT), 0.0)
    assert figures["smp_to_rst_ns"] == pytest.approx(1.0, abs=1e-6)


def test_forced_reset_has_no_smp_to_rst():
    plan = [changed(COLLAPSE_1, delay=4), COLLAPSE_0,
            changed(OVERFLOW, rst_at=2500 + 95)]
    cycles = evaluate(bench(plan), VDD, VDDD, THRESH, LIMIT)
    assert cycles[2].smp_to_rst_ns is None
    assert summary(cycles, 0.0)["smp_to_rst_ns"] == pytest.approx(1.0,
                                                                  abs=1e-6)


def test_all_halted_leaves_smp_to_rst_out():
    plan = [changed(OVERFLOW, rst_at=500 + 95)]
    cycles = evaluate(bench(plan), VDD, VDDD, THRESH, LIMIT)
    assert cycles[0].smp_to_rst_ns is None
    assert "smp_to_rst_ns" not in summary(cycles, 0.0)


def test_no_collapse_leaves_collapse_ns_out():
    figures = summary(evaluate(bench([OVERFLOW]), VDD, VDDD, THRESH, LIMIT), 0.0)
    assert figures["collapsed"] == 0
    assert "collapse_ns" not in figures


# ----------------------------------------------------------------------------
# Unusable records
# ----------------------------------------------------------------------------

def test_missing_rst_edge_fails():
    plan = [changed(COLLAPSE_1, rst_at=1400)]
    with pytest.raises(WaveformError, match="RST does not rise"):
        evaluate(bench(plan), VDD, VDDD, THRESH, LIMIT)


def test_short_or_incomplete_records_fail():
    record = bench([COLLAPSE_1, COLLAPSE_0])
    short = {name: values[record["time"] < 2200e-9]
             for name, values in record.items()}
    with pytest.raises(WaveformError, match="record ends before"):
        evaluate(short, VDD, VDDD, THRESH, LIMIT)

    del record["v(lapclk)"]
    with pytest.raises(WaveformError, match=r"missing column v\(lapclk\)"):
        evaluate(record, VDD, VDDD, THRESH, LIMIT)


def test_file_round_trip_and_garbled_file(tmp_path):
    # The bench probes the ring inside the macro and renames the columns
    record = bench([COLLAPSE_1])
    probes = [name.replace("v(n", "v(xdut.n") for name in COLUMNS]
    path = tmp_path / "puf.txt"
    np.savetxt(path, np.column_stack([record[name] for name in COLUMNS]),
               fmt="%.15e", header=" ".join(probes), comments="")

    def rename(raw):
        return {name.replace("xdut.", ""): values
                for name, values in raw.items()}

    cycles = evaluate(load(path, rename), VDD, VDDD, THRESH, LIMIT)
    assert cycles[0].count == 3
    with pytest.raises(WaveformError, match=r"txt: missing column v\(n0\)"):
        load(path)

    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(WaveformError, match="is not a number"):
        load(path, rename)


# ----------------------------------------------------------------------------
# Power and flips
# ----------------------------------------------------------------------------

def test_power():
    # VDDA 10 uA plus 100 fC per cycle, VDDD 5 uA
    record = bench([COLLAPSE_1, COLLAPSE_0, OVERFLOW])
    assert power_uw(record, VDD, VDDD, 500e-9, 2500e-9) == \
        pytest.approx(1.2 * 10.1 + 1.5 * 5, rel=1e-9)
    assert power_uw(record, VDD, VDDD, 1000e-9, 1505e-9) == \
        pytest.approx(1.2 * 10 + 1.5 * 5, rel=1e-9)
    assert power_uw(record, VDD, VDDD, 1000e-9, 1510e-9) == \
        pytest.approx(1.2 * (10 + 0.05 / 510 * 1000) + 1.5 * 5, rel=1e-9)
    assert power_uw(record, VDD, VDDD, 500e-9, 3500e-9 + 1e-15) == \
        pytest.approx(1.2 * (10 + 0.3 / 3) + 1.5 * 5, rel=1e-9)
    with pytest.raises(WaveformError, match="not inside"):
        power_uw(record, VDD, VDDD, 500e-9, 3501e-9)


def test_flips():
    golden = [(1, True, False), (0, True, False), (1, False, False), (0, True, False),
              (1, True, False)]
    corner = [(0, True, False), (0, True, False), (0, True, False), (1, False, False),
              (1, True, False)]
    assert flips(golden, corner) == 1
    assert flips(corner, golden) == 1
    with pytest.raises(WaveformError):
        flips(golden, corner[:-1])


@pytest.mark.parametrize("golden_error, corner_error", [(True, False), (False, True)])
def test_cycle_in_error_is_no_flip(golden_error, corner_error):
    golden = [(1, True, golden_error), (0, True, False)]
    corner = [(0, True, corner_error), (1, True, False)]
    assert flips(golden, corner) == 1
    assert flips(corner, golden) == 1


def test_flips_without_the_error_fail():
    with pytest.raises(WaveformError):
        flips([(1, True)], [(0, True)])


# ----------------------------------------------------------------------------
# LAPCLK pulses
# ----------------------------------------------------------------------------

# With 0.1 ns ramps (0.06 ns from 20% to 80%) the typical limits are
# 0.156 ns for a high pulse and 0.191 ns for a low one.

def lapclk(shapes, start_high=False):
    """LAPCLK from (start, width, rise, fall, peak) in ns, peak in VDD.

    A high pulse rises from 0 and a low pulse falls from VDD; width is
    taken at VDD/2 for full pulses, and a runt turns at its peak.
    """
    base = VDD if start_high else 0.0
    points = [(0.0, base)]
    for start, width, rise, fall, peak in shapes:
        top = VDD * peak
        if start_high:
            top = VDD - VDD * peak
        points += [(start - rise / 2, base), (start + rise / 2, base + (top - base))]
        points += [(start + width - fall / 2, base + (top - base)),
                   (start + width + fall / 2, base)]
    points.append((max(100.0, points[-1][0] + 10), base))
    points = np.array(points)
    t = np.round(points[:, 0] * 1e-9, 15)
    return t, points[:, 1]


def pulses(shapes, start_high=False):
    t, v = lapclk(shapes, start_high)
    return lapclk_pulses(t, v, VDD, 1e-9, 90e-9, LIMIT)


def test_clean_pulse_train():
    found = pulses([(10 + 8 * k, 4, 0.1, 0.1, 1.0) for k in range(5)])
    assert [p.level for p in found] == ["high", "low"] * 4 + ["high"]
    assert [p.width * 1e9 for p in found] == \
        pytest.approx([4, 4] * 4 + [4], abs=1e-6)
    assert not any(p.bad for p in found)
    assert found[0].minimum == pytest.approx(0.156e-9, rel=0.01)
    assert found[1].minimum == pytest.approx(0.191e-9, rel=0.01)


@pytest.mark.parametrize("width, bad", [(0.14, True), (0.28, False)])
def test_narrow_high_pulse(width, bad):
    found = pulses([(10, 4, 0.1, 0.1, 1.0), (20, width, 0.1, 0.1, 1.0)])
    assert [p.level for p in found] == ["high", "low", "high"]
    assert found[2].width == pytest.approx(width * 1e-9, abs=1e-15)
    assert [p.bad for p in found] == [False, False, bad]


def test_low_pulse_against_its_own_limit():
    # 0.17 ns passes as a high pulse but not as a low one
    high = pulses([(10, 0.17, 0.1, 0.1, 1.0)])
    low = pulses([(10, 0.17, 0.1, 0.1, 1.0)], start_high=True)
    assert [(p.level, p.bad) for p in high] == [("high", False)]
    assert [(p.level, p.bad) for p in low] == [("low", True)]


@pytest.mark.parametrize("rise, fall", [(0.1, 0.5), (0.5, 0.1)])
def test_slower_edge_sets_the_limit(rise, fall):
    # 0.3 ns from 20% to 80% on one edge raises the limit to 0.522 ns
    found = pulses([(10, 0.45, rise, fall, 1.0), (20, 1.0, rise, fall, 1.0)])
    assert [p.minimum * 1e9 for p in found[::2]] == \
        pytest.approx([0.522] * 2, rel=0.01)
    assert [p.bad for p in found] == [True, False, False]
    fast = pulses([(10, 0.45, 0.1, 0.1, 1.0)])
    assert not fast[0].bad


@pytest.mark.parametrize("peak, bad", [(0.15, []), (0.3, [True]),
                                       (0.75, [True]), (0.85, [False])])
def test_runt(peak, bad):
    for start_high in [False, True]:
        found = pulses([(10, 2, 0.2, 0.2, peak)], start_high)
        assert [p.bad for p in found] == bad
        assert [p.runt for p in found] == [b and peak < 0.8 for b in bad]


def test_pulses_outside_the_low_phase_are_left_out():
    t, v = lapclk([(0.5, 0.1, 0.1, 0.1, 0.5), (10, 4, 0.1, 0.1, 1.0),
                   (95, 0.1, 0.1, 0.1, 1.0)])
    found = lapclk_pulses(t, v, VDD, 1e-9, 90e-9, LIMIT)
    assert [(p.level, p.bad) for p in found] == [("high", False),
                                                 ("low", False)]


def test_bad_pulse_is_an_error_of_its_cycle():
    # A 0.1 ns LAPCLK pulse inside the second cycle only
    record = bench([COLLAPSE_1, COLLAPSE_0])
    t = record["time"]
    shape_t, shape_v = lapclk([(1620, 0.1, 0.1, 0.1, 1.0)])
    t2 = np.union1d(t, shape_t[1:-1])
    record = {name: np.interp(t2, t, values) for name, values in record.items()}
    inside = (t2 > 1600e-9) & (t2 < 1650e-9)
    record["v(lapclk)"][inside] = np.interp(t2[inside], shape_t, shape_v)
    cycles = evaluate(record, VDD, VDDD, THRESH, LIMIT)
    assert [c.lapclk_bad for c in cycles] == [0, 1]
    assert [c.error for c in cycles] == [False, True]
    figures = summary(cycles, 0.0)
    assert figures["lapclk_bad_pulses"] == 1
    assert figures["lapclk_narrowest_ns"] == pytest.approx(0.1, abs=1e-6)


def test_lapclk_without_a_column_fails():
    record = bench([COLLAPSE_1])
    del record["v(lapclk)"]
    with pytest.raises(WaveformError, match=r"missing column v\(lapclk\)"):
        evaluate(record, VDD, VDDD, THRESH, LIMIT)


# ----------------------------------------------------------------------------
# Launch, halt and per-cycle thresholds
# ----------------------------------------------------------------------------

def test_cycle_that_never_launches_is_an_error():
    cycles = evaluate(bench([COLLAPSE_1, NEVER]), VDD, VDDD, THRESH, LIMIT)
    never = cycles[1]
    assert never.count_ref == (0,) and never.overflow_ref == (True,)
    assert (never.resp, never.overflow, never.count) == (1, True, 0)
    assert never.reset_at_fall and not never.launched
    assert never.error and not cycles[0].error
    assert summary(cycles, 0.0)["launch_faults"] == 1


@pytest.mark.parametrize("start, launched", [(24, True), (26, False)])
def test_launch_within_one_lap(start, launched):
    # STUCK moved later: n0 falls at start ns and n1 rises 1 ns after it
    late = changed(STUCK, toggles={0: [start + 8 * k for k in range(4)]},
                   lapclk=[start + 9, start + 25])
    cycle, = evaluate(bench([late]), VDD, VDDD, THRESH, LIMIT)
    assert cycle.launched == launched
    assert cycle.error == (not launched)


def test_ring_out_of_reset_as_clk_falls_is_an_error():
    # n3 high across the second CLK fall, as if the reset had not reached it
    record = bench([COLLAPSE_1, COLLAPSE_0])
    t = record["time"]
    around = (t > 1495e-9) & (t < 1503e-9)
    record["v(n3)"] = np.where(around, VDD, record["v(n3)"])
    cycles = evaluate(record, VDD, VDDD, THRESH, LIMIT)
    assert [c.reset_at_fall for c in cycles] == [True, False]
    assert [c.launched for c in cycles] == [True, True]
    assert [c.error for c in cycles] == [False, True]


def test_halt_that_leaves_the_ring_running_is_an_error():
    # One lap fewer than OVERFLOW's forced reset: n0 and n1 end inverted
    running = changed(OVERFLOW, toggles={0: [2] + [10 + 8 * k for k in range(10)]},
                      lapclk=[11, 27, 43, 59, 75], resp=0)
    cycles = evaluate(bench([OVERFLOW, running]), VDD, VDDD, THRESH, LIMIT)
    assert [c.count_ref for c in cycles] == [(5,), (5,)]
    assert [c.halt_missed for c in cycles] == [False, True]
    assert [c.error for c in cycles] == [False, True]


def test_thresholds_per_cycle():
    record = bench([HALT_0, COLLAPSE_1])
    cycles = evaluate(record, VDD, VDDD, [0, 4], LIMIT)
    assert [c.thresh for c in cycles] == [0, 4]
    assert [c.halted for c in cycles] == [True, False]
    assert [c.error for c in cycles] == [False, False]
    assert cycles[0].smp_to_rst_ns is None

    # COLLAPSE_1 takes 3 laps, over a threshold of 2, and the order counts
    assert [c.error for c in evaluate(record, VDD, VDDD, [0, 2], LIMIT)] == [False, True]
    assert [c.error for c in evaluate(record, VDD, VDDD, [4, 0], LIMIT)] == [False, True]
    with pytest.raises(WaveformError, match="2 thresholds given for 3"):
        evaluate(bench([HALT_0, COLLAPSE_1, COLLAPSE_0]), VDD, VDDD, [0, 4], LIMIT)


def test_leading_cycle_counts_in_errors_only():
    record = bench([HALT_0, COLLAPSE_1, COLLAPSE_0])
    cycles = evaluate(record, VDD, VDDD, [0, 4, 4], LIMIT)
    figures = summary(cycles, 0.0, leading=1)
    assert (figures["cycles"], figures["accepted"], figures["collapsed"]) == (3, 2, 2)
    assert figures["laps_ref"] == pytest.approx(2.5)

    wrong = evaluate(bench([changed(HALT_0, count=2), COLLAPSE_1]), VDD, VDDD, [0, 4], LIMIT)
    assert summary(wrong, 0.0, leading=1)["errors"] == 1
    with pytest.raises(WaveformError):
        summary(cycles[:1], 0.0, leading=1)


# ----------------------------------------------------------------------------
# Model against the transistors
# ----------------------------------------------------------------------------

def test_count_agreement():
    # +20%, -10% and +25%: the worst is the largest magnitude, the bias the
    # signed mean, both against the transistors' count
    pairs = [(12, 10), (9, 10), (10, 8)]
    for order in [pairs, pairs[::-1]]:
        figures = count_agreement(order)
        assert figures["count_error_pct"] == pytest.approx(25)
        assert figures["count_bias_pct"] == pytest.approx(35 / 3)

    # A model that runs short gives a negative bias
    figures = count_agreement([(8, 10), (11, 10)])
    assert figures["count_error_pct"] == pytest.approx(20)
    assert figures["count_bias_pct"] == pytest.approx(-5)

    # Model and transistors swapped change both figures
    assert count_agreement([(10, 12)])["count_bias_pct"] == pytest.approx(-100 / 6)


@pytest.mark.parametrize("pairs", [[], [(3, 0)]])
def test_count_agreement_without_a_count_fails(pairs):
    with pytest.raises(WaveformError):
        count_agreement(pairs)


# ----------------------------------------------------------------------------
# Path draws and the die file
# ----------------------------------------------------------------------------

def roles(found):
    return {role: [device.name for device in devices] for role, devices in found.items()}


def test_path_devices_of_an_extracted_array():
    devices = puf_bench.array_devices(CASES / "puf_array_extracted.spice")
    assert len(devices) == 28
    assert roles(puf_bench.path_devices(devices, 0, 5)) == {
        "footer": ["x0", "x1"], "switch": ["x2"], "pmos": ["x3"],
        "leaf_n": ["x4"], "leaf_p": ["x5"], "mid_n": ["x6"], "mid_p": ["x7"],
        "root_n": ["x8"], "root_p": ["x9"]}
    assert roles(puf_bench.path_devices(devices, 4, 2)) == {
        "footer": ["x16", "x17"], "switch": ["x18"], "pmos": ["x19"],
        "leaf_n": ["x20"], "leaf_p": ["x21"], "mid_n": ["x22"], "mid_p": ["x23"],
        "root_n": ["x24"], "root_p": ["x25"]}

    # Cell 4 shares the middle and root gates of cell 5
    neighbour = roles(puf_bench.path_devices(devices, 0, 4))
    assert neighbour["leaf_n"] == ["x14"] and neighbour["root_p"] == ["x9"]


def test_path_devices_that_are_missing_or_doubled_fail(tmp_path):
    devices = puf_bench.array_devices(CASES / "puf_array_extracted.spice")
    with pytest.raises(puf_bench.BenchError, match="0 devices for the footer"):
        puf_bench.path_devices(devices, 0, 6)

    text = (CASES / "puf_array_extracted.spice").read_text()
    doubled = tmp_path / "doubled.spice"
    doubled.write_text(text.replace(".ends", "X99 xs0_o5 n7 xs0_xc5_foot vssa sg13_lv_nmos "
                                            "w=0.5u l=0.13u\n.ends"))
    with pytest.raises(puf_bench.BenchError, match="2 devices for the switch"):
        puf_bench.path_devices(puf_bench.array_devices(doubled), 0, 5)

    unknown = tmp_path / "unknown.spice"
    unknown.write_text(text.replace(".ends", "X98 n0 n1 vdda vssa mystery_cell\n.ends"))
    with pytest.raises(puf_bench.BenchError, match="not defined"):
        puf_bench.array_devices(unknown)


@pytest.fixture
def schematic_array(tmp_path):
    names = ["delay_array", "ring_stage", "delay_cell", "tg_mux8", "select_driver",
             "delay_dummy"]
    path = tmp_path / "array.spice"
    path.write_text("".join((ROOT / "spice" / f"{name}.sp").read_text() for name in names))
    return puf_bench.array_devices(path)


def test_path_devices_of_the_schematic(schematic_array):
    assert roles(puf_bench.path_devices(schematic_array, 2, 6)) == {
        "footer": ["xs2.xc6.xmf"], "switch": ["xs2.xc6.xmn"], "pmos": ["xs2.xc6.xmp"],
        "leaf_n": ["xs2.xmux.xl6.xn"], "leaf_p": ["xs2.xmux.xl6.xp"],
        "mid_n": ["xs2.xmux.xm3.xn"], "mid_p": ["xs2.xmux.xm3.xp"],
        "root_n": ["xs2.xmux.xr1.xn"], "root_p": ["xs2.xmux.xr1.xp"]}
    footer, = puf_bench.path_devices(schematic_array, 2, 6)["footer"]
    assert (footer.w, footer.l) == pytest.approx((2.4e-6, 0.2e-6))
    for stage in range(8):
        for cell in range(8):
            puf_bench.path_devices(schematic_array, stage, cell)


def test_draws_of_fingers_combine():
    devices = {device.name: device for device in
               puf_bench.array_devices(CASES / "puf_array_extracted.spice")}
    fingers = [devices["x0"], devices["x1"]]
    probes = [device.probe(term) for device in fingers + [devices["x3"]]
              for term in puf_bench.TERMS]
    draws = puf_bench.read_draws((CASES / "puf_draws.txt").read_text(), probes)

    # Every term is the mean over the fingers
    footer = puf_bench.combine(fingers, draws)
    assert footer["delvto"] == pytest.approx(-1e-3)
    assert footer["factuo"] == pytest.approx(8e-3)
    assert footer["w"] == pytest.approx(0.5e-9, abs=1e-15)
    assert footer["l"] == pytest.approx(1e-10, abs=1e-16)
    pmos = puf_bench.combine([devices["x3"]], draws)
    assert [pmos[term] for term in puf_bench.TERMS] == \
        pytest.approx([5.5e-3, -3e-3, 4e-9, -1e-9], rel=1e-6)


def test_draws_missing_repeated_or_garbled_fail():
    log = (CASES / "puf_draws.txt").read_text()
    probe = "@n.xdut.xarray.x0.nsg13_lv_nmos[delvto]"
    with pytest.raises(puf_bench.BenchError, match="0 times"):
        puf_bench.read_draws(log, ["@n.xdut.xarray.x2.nsg13_lv_nmos[delvto]"])
    with pytest.raises(puf_bench.BenchError, match="2 times"):
        puf_bench.read_draws(log + probe + " = 1e-3\n", [probe])
    with pytest.raises(puf_bench.BenchError, match="not a number"):
        puf_bench.read_draws(log.replace("2.000000e-03", "2.0x0e-03"), [probe])


def test_die_file(schematic_array):
    # Every term of every device drawn 1e-3 above its nominal, factuo as
    # 1 + 1e-3, so that each line shows how its term was combined
    word = 0xa5c3e1
    paths = puf_bench.challenge_paths(schematic_array, word)
    draws = {}
    for stage in paths.values():
        for fingers in stage.values():
            for device in fingers:
                nominal = {"delvto": 0, "factuo": 1, "w": device.w, "l": device.l}
                draws.update({device.probe(term): nominal[term] + 1e-3
                              for term in puf_bench.TERMS})
    lines = puf_bench.die_text(word, paths, draws).splitlines()
    assert len(lines) == 8 * 9 * 4
    assert lines[:4] == ["x_0_1_footer_delvto = 1.000000e-03",
                         "x_0_1_footer_factuo = 1.000000e-03",
                         "x_0_1_footer_w = 1.000000e-03",
                         "x_0_1_footer_l = 1.000000e-03"]
    cells = {int(match[1]): int(match[2]) for match in
             (re.match(r"x_(\d)_(\d)_", line) for line in lines)}
    assert cells == {stage: word >> 3 * stage & 7 for stage in range(8)}
    assert lines[-1] == "x_7_5_root_p_l = 1.000000e-03"


# ----------------------------------------------------------------------------
# Cycles of a run
# ----------------------------------------------------------------------------

def level_at(source, when):
    """Level of a bench pin source, DC or pwl, at a time."""
    found = re.search(r"pwl\((.*)\)", source)
    if not found:
        return float(source.split()[-1])
    numbers = [float(word) for word in found.group(1).split()]
    return float(np.interp(when, numbers[0::2], numbers[1::2]))


def test_plan_holds_each_challenge_through_its_cycle():
    words = [0xa5c3e1, 0x3b7f02, 0xd41896, 0x6e2ab5]
    plan = puf_bench.Plan.of(words)
    assert plan.words == [0x5a3c1e] + words
    assert plan.thresholds == [0, 16, 16, 16, 16]
    falls = plan.falls
    assert np.diff(falls) == pytest.approx([1e-6] * 4)
    start, end = plan.power_window
    assert end - start == pytest.approx(4e-6)
    assert start < falls[1] - 0.05e-6 and end > falls[-1] + 0.5e-6
    assert plan.stop >= falls[-1] + 0.5e-6 + 250e-9

    for bit in [0, 5, 23]:
        levels = [word >> bit & 1 for word in plan.words]
        source = puf_bench.pin_source(f"chal{bit}", levels, falls, 1.2)
        for level, fall in zip(levels, falls):
            for when in [fall - 50e-9, fall, fall + 0.5e-6, fall + 0.5e-6 + 250e-9]:
                assert level_at(source, when) == pytest.approx(1.2 * level)
    assert puf_bench.pin_source("thresh5", [0] * 5, falls, 1.2).endswith(" 0")


# ----------------------------------------------------------------------------
# Newton iterations of the runs
# ----------------------------------------------------------------------------

def test_newton_iterations_of_a_log():
    assert ngspice_run.newton_iterations((CASES / "puf_draws.txt").read_text()) == 7785
    two = "Total iterations = 1137\nreset\nTotal iterations = 205\n"
    assert ngspice_run.newton_iterations(two) == 1342
    assert ngspice_run.newton_iterations("Transient timepoints = 568\n") is None
    assert ngspice_run.newton_iterations("Total iterations = many\n") is None


def test_iteration_total_of_a_tree(tmp_path):
    runs = {"puf/tt/ngspice.log": "Circuit: * a\nTotal iterations = 100\n",
            "puf/tt/ngspice_try1.log": "Circuit: * a\ntimestep too small\n",
            "startup/run.log": "Circuit: * b\nTotal iterations = 20\nTotal iterations = 3\n",
            "startup/run.sp": "* b\n",
            "model/stage_fit.log": "Circuit: * c\nTotal iterations = 4000\n",
            "puf/tt/command.log": "newton_iterations = 100\n",
            "puf/tt/iverilog.log": "compiled\n",
            "old/ngspice.log": "Circuit: * d\nTotal iterations = 999\n"}
    for name, text in runs.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    os.utime(tmp_path / "old/ngspice.log", (1e9, 1e9))

    total, uncounted = ngspice_run.iteration_total(tmp_path, newer_than=1.5e9)
    assert total == 4123
    assert [path.relative_to(tmp_path).as_posix() for path in uncounted] == \
        ["puf/tt/ngspice_try1.log"]
    assert ngspice_run.iteration_total(tmp_path)[0] == 5122


# ----------------------------------------------------------------------------
# Co-simulated counter with tap edges a few ps apart
# ----------------------------------------------------------------------------

COUNTER_PERIOD = 40e-9
COUNTER_SMP    = 15e-9      # after the start of a cycle
COUNTER_READ   = 10e-9      # after SMP


def counter_cycles(path=CASES / "puf_cosim_cycles.txt"):
    rows = [line.split("#")[0].split() for line in path.read_text().splitlines()]
    return [(int(laps), float(tap0) * 1e-12, float(spread) * 1e-12)
            for laps, tap0, spread in (row for row in rows if row)]


def counter_expected(cycles, thresh=16):
    """RESP, OVERFLOW and COUNT of each cycle: the taps alternate from n0 = 0."""
    return [((k + 1) % 2, int(laps > thresh), min(laps, thresh + 1))
            for k, (laps, _, _) in enumerate(cycles)]


def pwl_pin(name, start, times, high, edge):
    points, level = [(0.0, start)], start
    for when in times:
        points += [(when, level), (when + edge, 1 - level)]
        level = 1 - level
    return f"v{name} {name} 0 pwl(" + " ".join(f"{t:.6e} {v * high:g}" for t, v in points) + ")"


def counter_deck(image, cycles, **bridges):
    """The counter alone behind the bench's bridges, with a read of every cycle."""
    start = 20e-9
    smp = [start + k * COUNTER_PERIOD + COUNTER_SMP for k in range(len(cycles))]
    laps = [start + k * COUNTER_PERIOD + 2e-9 + 0.6e-9 * lap
            for k, (count, _, _) in enumerate(cycles) for lap in range(count)]
    pins = {"lapclk": (0, sorted(laps + [when + 0.3e-9 for when in laps])),
            "smp":    (0, sorted(smp + [when + 20e-9 for when in smp])),
            "clr":    (1, [10e-9] + sorted(when + delay for when in smp for delay in (0.7e-9, 6e-9))),
            "en":     (0, [2e-9])}
    lines = ["* Lap counter alone, tap edges a few ps apart"]
    for net in puf_bench.COUNTER_IN:
        if net in pins:
            lines.append(pwl_pin(net, *pins[net], VDD, 50e-12))
        elif net.startswith("thresh"):
            lines.append(f"v{net} {net} 0 {VDD if net == 'thresh4' else 0}")
        else:
            bit = int(net[4:])
            times = [when + tap0 + (spread if bit else 0)
                     for when, (_, tap0, spread) in zip(smp, cycles)]
            lines.append(pwl_pin(net, bit % 2, times, VDD, 10e-12))
    lines += puf_bench.cosim_bridges(image, VDD, puf_bench.COUNTER_IN, puf_bench.COUNTER_OUT,
                                     **bridges)
    lines += [".control", "set num_threads=1", "option method=gear trtol=1 reltol=8e-4",
              f"tran 0.2n {smp[-1] + 2 * COUNTER_READ:.4e} 0 20n"]
    for k, when in enumerate(smp):
        lines += [f"meas tran {name}{k} find v({name}) at={when + COUNTER_READ:.6e}"
                  for name in ["resp", "overflow"] + [f"count{b}" for b in range(9)]]
    lines += ["rusage totiter", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def counter_reads(folder, cycles, **bridges):
    """RESP, OVERFLOW and COUNT of every cycle, as read from the deck's log."""
    image = puf_bench.compile_counter(folder)
    (folder / "counter.sp").write_text(counter_deck(image, cycles, **bridges))
    done = subprocess.run(["ngspice", "-b", "counter.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]
    assert ngspice_run.newton_iterations(done.stdout) is not None

    def value(name):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", done.stdout, re.M)
        assert len(found) == 1, f"{name} printed {len(found)} times"
        return int(float(found[0]) > VDD / 2)

    return [(value(f"resp{k}"), value(f"overflow{k}"),
             sum(value(f"count{b}{k}") << b for b in range(9))) for k in range(len(cycles))]


def test_counter_keeps_outputs_of_tap_edges_ps_apart(tmp_path):
    cycles = counter_cycles()
    assert counter_reads(tmp_path, cycles) == counter_expected(cycles)


def test_counter_deck_shows_the_lost_output_without_the_latch(tmp_path):
    cycles = counter_cycles()
    expected = counter_expected(cycles)
    assert counter_reads(tmp_path, cycles, tap_open=None) != expected


def test_counter_cycles_garbled_fails(tmp_path):
    (tmp_path / "cycles.txt").write_text("3 80\n")
    with pytest.raises(ValueError):
        counter_cycles(tmp_path / "cycles.txt")


def test_die_file_is_read_by_the_model(schematic_array, tmp_path):
    word = 0xa5c3e1
    params = CASES / "model_tt.params"
    paths = puf_bench.challenge_paths(schematic_array, word)
    draws = {}
    for stage in paths.values():
        for fingers in stage.values():
            for device in fingers:
                draws.update({device.probe("delvto"): 0.0, device.probe("factuo"): 1.0,
                              device.probe("w"): device.w, device.probe("l"): device.l})
    zero = tmp_path / "zero.die"
    zero.write_text(puf_bench.die_text(word, paths, draws))
    empty = puf_bench.model_count(params, CASES / "model_die_none.die", word)
    assert puf_bench.model_count(params, zero, word) == empty

    # A footer 30 mV slower in stage 1 must reach the model by its name
    footer = paths[1]["footer"]
    draws.update({device.probe("delvto"): 0.03 for device in footer})
    slow = tmp_path / "slow.die"
    slow.write_text(puf_bench.die_text(word, paths, draws))
    assert "x_1_4_footer_delvto = 3.000000e-02" in slow.read_text()
    assert puf_bench.model_count(params, slow, word) != empty

    (tmp_path / "garbled.die").write_text("x_1_4_footer_delvto = fast\n")
    with pytest.raises(puf_bench.BenchError):
        puf_bench.model_count(params, tmp_path / "garbled.die", word)


# ----------------------------------------------------------------------------
# Bench figures when the agreement or a simulation fails
# ----------------------------------------------------------------------------

def cycle_of(count, thresh=16, resp=1):
    overflow = count > thresh
    return Cycle(t_fall=0.0, t_rise=1e-6, bits=RESET, resp_ref=(resp,), collapsed_ref=not overflow,
                 laps_ref=count, count_ref=(min(count, thresh + 1),), overflow_ref=(overflow,),
                 lapclk_count=count, lapclk_ref=min(count, thresh + 1), lapclk_bad=0,
                 lapclk_narrowest_ns=1.5, resp=resp, overflow=overflow,
                 count=min(count, thresh + 1), smp_to_rst_ns=1.0, collapse_ns=120.0,
                 thresh=thresh)


@pytest.fixture
def bench_at_tt(tmp_path, monkeypatch):
    """main() at tt with the transient and the array's paths stubbed out."""
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    for name, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": tmp_path / "none.spice",
                        "SIGNOFF_DIR": tmp_path / "run", "SIGNOFF_CORNER": "tt",
                        "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2",
                        "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("PUF_AGREEMENT", raising=False)
    monkeypatch.setattr(puf_bench.sys, "argv", ["puf.py"])
    monkeypatch.setattr(puf_bench, "array_devices", lambda netlist: [])
    monkeypatch.setattr(puf_bench, "challenge_paths", lambda devices, word: {})
    cycles = [cycle_of(1, thresh=0)] + [cycle_of(count) for count in (5, 8, 14, 4)]
    run = puf_bench.Run(cycles, 40.0, 0, (-0.007,), 16000, {})
    monkeypatch.setattr(puf_bench, "simulate", lambda *args, **options: run)
    return monkeypatch


def test_agreement_is_printed_at_tt_without_asking(bench_at_tt, capsys):
    bench_at_tt.setattr(puf_bench, "agreement", lambda *args: [(5, 5), (7, 8), (14, 14), (4, 4)])
    puf_bench.main()
    out = capsys.readouterr().out
    assert "count_error_pct = 12.5\n" in out
    assert "count_bias_pct = -3.125\n" in out


def test_failed_agreement_keeps_the_other_figures(bench_at_tt, capsys):
    def fails(*args):
        raise puf_bench.BenchError("the fit wrote no parameter file")

    bench_at_tt.setattr(puf_bench, "agreement", fails)
    puf_bench.main()
    captured = capsys.readouterr()
    assert "errors = 0\n" in captured.out and "flips = 0\n" in captured.out
    assert "accepted = 4\n" in captured.out and "newton_iterations = 0\n" in captured.out
    assert "count_" not in captured.out
    assert "no model agreement at tt" in captured.err
    assert "the fit wrote no parameter file" in captured.err


def test_failed_simulation_still_fails_the_bench(bench_at_tt):
    def stops(*args, **options):
        raise puf_bench.ngspice_run.NgspiceError("ngspice failed")

    bench_at_tt.setattr(puf_bench, "simulate", stops)
    with pytest.raises(puf_bench.ngspice_run.NgspiceError):
        puf_bench.main()
