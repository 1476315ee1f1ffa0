# ============================================================================
# test_stage_bench.py    Delays, shares and sign changes of the stage bench
# ============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("stage_bench", ROOT / "benches" / "stage.py")
stage = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stage)


def orthogonal(count=60, seed=3):
    """Two zero-mean columns of unit variance with no sample correlation."""
    draws = np.random.default_rng(seed).standard_normal((count, 2))
    draws -= draws.mean(axis=0)
    first = draws[:, 0] / draws[:, 0].std()
    second = draws[:, 1] - first * (first @ draws[:, 1]) / (first @ first)
    return first, second / second.std()


# ----------------------------------------------------------------------------
# Shares
# ----------------------------------------------------------------------------

def test_share_of_an_exact_line_is_one():
    footer, _ = orthogonal()
    assert stage.share(-3e-9 * footer + 2e-9, footer) == pytest.approx(1.0)


def test_share_of_half_the_variance():
    footer, other = orthogonal()
    result = stage.share(footer + other, footer)
    assert result == pytest.approx(1 - 0.5 * 59 / 58, abs=1e-9)


def test_share_of_a_quarter_of_the_variance():
    footer, other = orthogonal()
    result = stage.share(footer + np.sqrt(3) * other, footer)
    assert result == pytest.approx(1 - 0.75 * 59 / 58, abs=1e-9)


def test_share_of_two_columns():
    footer, previous = orthogonal()
    assert stage.share(footer - previous, footer) == pytest.approx(1 - 0.5 * 59 / 58)
    assert stage.share(footer - previous, footer, previous) == pytest.approx(1.0)


def test_share_needs_draws_that_vary():
    footer, _ = orthogonal()
    with pytest.raises(stage.BenchError):
        stage.share(np.ones(60), footer)
    with pytest.raises(stage.BenchError):
        stage.share(footer[:3], footer[:3])


def test_figures_of_synthetic_draws():
    footer, other = orthogonal()
    rows = np.zeros((60, 12))
    rows[:, 0] = 2.4e-9 - 20e-9 * footer * 5e-3           # tf, 100 ps a sigma
    rows[:, 1] = 1.2e-9 + 100e-12 * other                 # tr, as much again
    rows[:, 2] = 5e-3 * footer
    rows[:, 3] = 5e-3 * other
    result = stage.figures(rows)
    assert result["tf_ns"] == pytest.approx(2.4)
    assert result["tr_ns"] == pytest.approx(1.2)
    assert result["skew_sigma_ns"] == pytest.approx(np.sqrt(2) * 0.1 * np.sqrt(60 / 59))
    assert result["footer_share"] == pytest.approx(1 - 0.5 * 59 / 58)
    assert result["footer_share_both"] == pytest.approx(1.0)
    assert result["tg_share"] == pytest.approx(0.0, abs=1e-6)


def test_dt_sigma_counts_the_neighbours():
    # Each skew shares one draw with the stage before it, skew = u_k - u_(k-1),
    # so the alternating sum of a ring adds 2 u_k and dT has 32 sigma^2.
    rng = np.random.default_rng(7)
    length = stage.LENGTH - 2
    u = rng.normal(0, 10e-12, (stage.CHAINS, length + 1))
    skew = (u[:, 1:] - u[:, :-1]).reshape(-1)
    footer, other = orthogonal()
    rows = np.zeros((stage.CHAINS * length, 12))
    rows[:, 0] = 2.4e-9 + skew
    rows[:, 1] = 1.2e-9
    rows[:, 2] = footer
    rows[:, 3] = other
    result = stage.figures(rows)
    assert result["dt_sigma_ns"] == pytest.approx(np.sqrt(32) * 0.01, rel=0.3)
    assert result["skew_sigma_ns"] == pytest.approx(np.sqrt(2) * 0.01, rel=0.3)


# ----------------------------------------------------------------------------
# Delays
# ----------------------------------------------------------------------------

def test_delays_of_a_falling_and_a_rising_stage():
    edges = {"r0_1": 10e-9, "f0_1": 20e-9, "f0_2": 12.5e-9, "r0_2": 21e-9}
    tf, tr = stage.delays(edges, 0, 2)
    assert tf == pytest.approx(2.5e-9)
    assert tr == pytest.approx(1.0e-9)


def test_delays_refuse_an_output_before_its_input():
    edges = {"r0_1": 10e-9, "f0_1": 20e-9, "f0_2": 9e-9, "r0_2": 21e-9}
    with pytest.raises(stage.BenchError):
        stage.delays(edges, 0, 2)
    swapped = {"r0_1": 20e-9, "f0_1": 10e-9, "f0_2": 12.5e-9, "r0_2": 21e-9}
    with pytest.raises(stage.BenchError):
        stage.delays(swapped, 0, 2)


# ----------------------------------------------------------------------------
# Sign changes
# ----------------------------------------------------------------------------

def test_sign_changes_counts_flipped_pairs_in_both_orders():
    typical = np.array([1.0, 2.0, 3.0, 1.0, 5.0, 4.0])
    corner = np.array([1.0, 2.0, 1.0, 3.0, 5.0, 4.5])
    couples = [(0, 1), (2, 3), (4, 5)]
    assert stage.sign_changes(corner, typical, couples) == 1
    assert stage.sign_changes(typical, corner, couples) == 1
    flipped = np.array([2.0, 1.0, 1.0, 3.0, 4.0, 5.0])
    assert stage.sign_changes(flipped, typical, couples) == 3


def test_sign_changes_refuse_ties_and_other_draws():
    typical = np.array([1.0, 2.0, 3.0, 1.0])
    with pytest.raises(stage.BenchError):
        stage.sign_changes(np.array([1.0, 1.0, 3.0, 1.0]), typical, [(0, 1), (2, 3)])
    with pytest.raises(stage.BenchError):
        stage.sign_changes(np.array([1.0, 2.0, 3.0]), typical, [(0, 1)])


def test_pairs_are_disjoint_and_cross_chains():
    couples = stage.pairs()
    used = [row for couple in couples for row in couple]
    assert len(used) == len(set(used)) == len(stage.measured())
    rows = stage.measured()
    assert all(rows[a][0] != rows[b][0] for a, b in couples)


# ----------------------------------------------------------------------------
# Log and header
# ----------------------------------------------------------------------------

def test_values_read_the_log():
    log = (CASES / "stage_log.txt").read_text()
    probe = "@n.xs0_2.xc0.xmf.nsg13_lv_nmos[delvto]"
    found = stage.values(log, ["r0_1", "f0_1", probe])
    assert found["r0_1"] == pytest.approx(12.15457e-9)
    assert found["f0_1"] == pytest.approx(5.665911e-9)
    assert found[probe] == pytest.approx(-3.1e-3)


def test_values_refuse_missing_repeated_and_garbled_lines():
    log = (CASES / "stage_log.txt").read_text()
    with pytest.raises(stage.BenchError):
        stage.values(log, ["r0_2"])
    with pytest.raises(stage.BenchError):
        stage.values(log + "r0_1 = 1.3e-08\n", ["r0_1"])
    with pytest.raises(stage.BenchError):
        stage.values(log.replace("1.215457e-08", "1.2154x7e-08"), ["r0_1"])


def test_typical_header_keeps_seed_and_mismatch():
    text = stage.typical_header((CASES / "stage_header_ss_cold.spice").read_text())
    assert "mos_tt_mismatch" in text and "mos_ss" not in text
    assert "res_typ_mismatch" in text and "cap_typ_mismatch" in text
    assert "dio_tt" in text
    assert ".option seed=1 method=gear" in text
    assert ".temp 27" in text and ".param vdd=1.2" in text


def test_typical_header_refuses_a_header_without_corner_lines():
    text = (CASES / "stage_header_ss_cold.spice").read_text()
    with pytest.raises(stage.HeaderError):
        stage.typical_header(text.replace("mos_ss_mismatch", "mos_ss"))
    with pytest.raises(stage.HeaderError):
        stage.typical_header(text.replace(".option seed=1 method=gear", ".option method=gear"))
