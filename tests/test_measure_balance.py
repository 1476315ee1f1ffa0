# ============================================================================
# test_measure_balance.py  Stage skews and systematic dT of the array
# ============================================================================

import numpy as np
import pytest

from measure.balance import STAGES, edge_offset, figures, stage_skews, systematic_dt
from measure.waveform import WaveformError

VDD     = 1.2
RELEASE = 2e-9
RAMP    = 0.05e-9
STEP    = 0.01e-9
RESET   = (1, 0, 1, 0, 0, 1, 0, 1)


# ----------------------------------------------------------------------------
# Synthetic ring
# ----------------------------------------------------------------------------

def walks(tf, tr, lag, laps):
    """Toggle times of every node, and those of n0 by each edge.

    Edge A leaves n0 falling at the release, so it falls at even nodes and
    rises at odd ones; edge B leaves n4 rising lag later and does the
    opposite. Stage k falls after tf[k] and rises after tr[k].
    """
    toggles = [[] for _ in range(STAGES)]
    at_n0 = {}
    for name, start, node, falls_even in (("a", RELEASE, 0, True), ("b", RELEASE + lag, 4, False)):
        t = start
        at_n0[name] = []
        for step in range(laps * STAGES + 1):
            k = (node + step) % STAGES
            falls = (k % 2 == 0) == falls_even
            if step:
                t += tf[k] if falls else tr[k]
            toggles[k].append(t)
            if k == 0:
                at_n0[name].append(t)
    return toggles, at_n0


def waveform(toggles):
    end = max(max(times) for times in toggles) + 1e-9
    time = np.arange(0, end, STEP)
    nodes = []
    for k, times in enumerate(toggles):
        level = np.full(time.size, float(RESET[k]))
        state = RESET[k]
        for t in sorted(times):
            state = 1 - state
            ramp = np.clip((time - t) / RAMP + 0.5, 0, 1)
            level = np.where(time >= t - RAMP / 2, ramp if state else 1 - ramp, level)
        nodes.append(level * VDD)
    return time, nodes


def delays(seed=1):
    rng = np.random.default_rng(seed)
    return rng.uniform(2.4e-9, 2.6e-9, STAGES), rng.uniform(1.2e-9, 1.4e-9, STAGES)


# ----------------------------------------------------------------------------
# Skews of one run
# ----------------------------------------------------------------------------

def test_stage_skews_recover_each_stage():
    tf, tr = delays()
    toggles, _ = walks(tf, tr, lag=0.4e-9, laps=3)
    time, nodes = waveform(toggles)
    skews = stage_skews(time, nodes, VDD, RELEASE)
    assert skews == pytest.approx(tf - tr, abs=1e-13)


def test_stage_skews_follow_one_slow_stage():
    tf, tr = delays()
    tf[3] += 0.2e-9
    toggles, _ = walks(tf, tr, lag=0.4e-9, laps=3)
    time, nodes = waveform(toggles)
    skews = stage_skews(time, nodes, VDD, RELEASE)
    assert skews[3] == pytest.approx(tf[3] - tr[3], abs=1e-13)


def test_stage_skews_need_a_second_passage():
    tf, tr = delays()
    toggles, _ = walks(tf, tr, lag=0.4e-9, laps=1)
    time, nodes = waveform(toggles)
    with pytest.raises(WaveformError):
        stage_skews(time, nodes, VDD, RELEASE, passage=2)


def test_stage_skews_need_eight_nodes():
    tf, tr = delays()
    toggles, _ = walks(tf, tr, lag=0.4e-9, laps=3)
    time, nodes = waveform(toggles)
    with pytest.raises(WaveformError):
        stage_skews(time, nodes[:7], VDD, RELEASE)


# ----------------------------------------------------------------------------
# Place of edge B
# ----------------------------------------------------------------------------

def test_edge_offset_is_lag_less_half_a_lap():
    tf, tr = delays(seed=2)
    toggles, at_n0 = walks(tf, tr, lag=0.7e-9, laps=3)
    time, nodes = waveform(toggles)
    lap, offset = edge_offset(time, nodes[0], VDD, RELEASE)

    a, b = at_n0["a"], at_n0["b"]
    expected_lap = a[2] - a[1]
    rise = next(t for t in b if a[1] < t < a[2])
    assert lap == pytest.approx(expected_lap, abs=1e-13)
    assert offset == pytest.approx(rise - a[1] - expected_lap / 2, abs=1e-13)


def test_edge_offset_moves_with_the_lag():
    tf, tr = delays(seed=2)
    offsets = []
    for lag in (0.2e-9, 0.9e-9):
        time, nodes = waveform(walks(tf, tr, lag=lag, laps=3)[0])
        offsets.append(edge_offset(time, nodes[0], VDD, RELEASE)[1])
    assert offsets[1] - offsets[0] == pytest.approx(0.7e-9, abs=1e-13)


def test_edge_offset_needs_three_passages():
    tf, tr = delays()
    time, nodes = waveform(walks(tf, tr, lag=0.4e-9, laps=1)[0])
    with pytest.raises(WaveformError):
        edge_offset(time, nodes[0], VDD, RELEASE, passage=1)


# ----------------------------------------------------------------------------
# Figures over all challenges
# ----------------------------------------------------------------------------

def test_systematic_dt_takes_the_extremes_of_every_stage():
    skews = np.zeros((STAGES, 8))
    skews[0, 3] = 5e-12             # even stage, adds
    skews[1, 2] = -7e-12            # odd stage, subtracts
    skews[6, 5] = -2e-12
    assert systematic_dt(skews) == pytest.approx(12e-12)


def test_systematic_dt_of_a_common_pattern_is_four_spans():
    pattern = np.linspace(-5e-12, 5e-12, 8)
    skews = np.tile(pattern, (STAGES, 1)) + 1.3e-9
    assert systematic_dt(skews) == pytest.approx(4 * 10e-12)


def test_systematic_dt_sees_an_odd_offset():
    skews = np.full((STAGES, 8), 1.3e-9)
    skews[1::2] += 10e-12
    assert systematic_dt(skews) == pytest.approx(40e-12)
    assert figures(skews)["dt_all_zero_ps"] == pytest.approx(-40)


def test_systematic_dt_needs_eight_stages():
    with pytest.raises(WaveformError):
        systematic_dt(np.zeros((7, 8)))


def test_figures_in_ps():
    skews = np.full((STAGES, 8), 1.3e-9)
    skews[2, 4] += 3e-12
    result = figures(skews)
    assert result["skew_mean_ps"] == pytest.approx(1300 + 3 / 64)
    assert result["position_spread_ps"] == pytest.approx(3)
    assert result["stage_spread_ps"] == pytest.approx(3 / 8)
    assert result["dt_sys_ps"] == pytest.approx(3)
