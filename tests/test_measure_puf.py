# ============================================================================
# test_measure_puf.py    Cycle checks, power and flips of the macro
# ============================================================================

import numpy as np
import pytest

from measure.liberty import PulseLimit
from measure.puf import (COLUMNS, COUNT, NODES, evaluate, flips,
                         lapclk_pulses, load, power_uw, report, summary)
from measure.waveform import WaveformError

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
    golden = [(1, True), (0, True), (1, False), (0, True), (1, True)]
    corner = [(0, True), (0, True), (0, True), (1, False), (1, True)]
    assert flips(golden, corner) == 1
    assert flips(corner, golden) == 1
    with pytest.raises(WaveformError):
        flips(golden, corner[:-1])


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
