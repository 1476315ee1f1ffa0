# ============================================================================
# test_model_fit.py      Sensitivities, tables, shares and parameter files
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from model import decks, fit
from model.decks import ROLES, TERMS

CASES = Path(__file__).resolve().parent / "cases"

# A synthetic stage: footer and previous footer dominate, the rest is small
TRUE = {}
for _role in ROLES:
    for _term in TERMS:
        TRUE["fall", _role, _term] = 0.0
        TRUE["rise", _role, _term] = 0.0
TRUE["fall", "footer", "delvto"] = 30e-9        # s per V
TRUE["rise", "footer", "delvto"] = -0.1e-9
TRUE["fall", "footer", "l"] = -0.016            # s per m
TRUE["fall", "switch", "delvto"] = 2.3e-9
TRUE["rise", "switch", "delvto"] = -0.5e-9
TRUE["rise", "pmos", "delvto"] = 4.2e-9
TRUE["rise", "previous", "delvto"] = 8.3e-9
SIGMA = {(role, term): {"delvto": 6e-3, "factuo": 7e-3, "w": 3e-9, "l": 1.5e-9}[term]
         for role in ROLES for term in TERMS}


def synthetic_runs(nominal_fall=2.3e-9, nominal_rise=1.4e-9):
    steps = [(role, term, SIGMA[role, term]) for role in ROLES for term in TERMS]
    tf = [nominal_fall] + [nominal_fall + TRUE["fall", r, t] * s for r, t, s in steps]
    tr = [nominal_rise] + [nominal_rise + TRUE["rise", r, t] * s for r, t, s in steps]
    return np.array(tf), np.array(tr), steps


def synthetic_draws(count=120, noise=10e-12, seed=5):
    generator = np.random.default_rng(seed)
    terms = {role: {term: generator.standard_normal(count) * SIGMA[role, term]
                    for term in TERMS} for role in ROLES}
    measured = {}
    for direction, base in [("fall", 2.3e-9), ("rise", 1.4e-9)]:
        measured[direction] = base + fit.predicted(TRUE, terms, direction) + \
            generator.standard_normal(count) * noise
    return measured, terms


FLAT_GRID = np.array([1e-9, 2e-9, 4e-9, 8e-9, 16e-9, 30e-9])
FLAT = {"fall": np.full(6, 2.3e-9), "rise": np.full(6, 1.4e-9)}


# ----------------------------------------------------------------------------
# Sensitivities and the linear model
# ----------------------------------------------------------------------------

def test_sensitivities_recover_the_synthetic_stage():
    tf, tr, steps = synthetic_runs()
    found = fit.sensitivities(tf, tr, steps)
    for key, value in TRUE.items():
        assert found[key] == pytest.approx(value, rel=1e-6, abs=1e-9 * abs(value) + 1e-30)


def test_sensitivities_keep_the_sign_and_scale():
    tf, tr, steps = synthetic_runs()
    found = fit.sensitivities(tf, tr, steps)
    assert found["rise", "previous", "delvto"] > 0
    assert found["rise", "footer", "delvto"] < 0
    assert found["fall", "footer", "delvto"] / TRUE["fall", "footer", "delvto"] == \
        pytest.approx(1, abs=0.01)


def test_zero_step_fails():
    tf, tr, steps = synthetic_runs()
    steps[3] = (steps[3][0], steps[3][1], 0.0)
    with pytest.raises(fit.FitError):
        fit.sensitivities(tf, tr, steps)


def test_asymmetry_of_a_line_and_of_a_bend():
    assert fit.asymmetry(2.0, 2.2, 1.8) == pytest.approx(0)
    assert fit.asymmetry(2.0, 2.2, 1.9) == pytest.approx((0.2 - 0.1) / 0.3)


def test_model_check_explains_the_synthetic_draws():
    measured, terms = synthetic_draws()
    gaps = {"fall": np.full(120, np.inf), "rise": np.full(120, np.inf)}
    result = fit.model_check(measured, gaps, terms, TRUE, FLAT_GRID, FLAT)
    assert result["explained_fall"] > 0.98
    assert result["residual_fall"] == pytest.approx(10e-12, rel=0.2)
    assert result["residual_skew"] == pytest.approx(np.sqrt(2) * 10e-12, rel=0.2)


def test_model_check_sees_a_swapped_sign_and_a_factor_of_two():
    measured, terms = synthetic_draws()
    gaps = {"fall": np.full(120, np.inf), "rise": np.full(120, np.inf)}
    for factor in [-1, 2]:
        wrong = dict(TRUE)
        wrong["fall", "footer", "delvto"] *= factor
        result = fit.model_check(measured, gaps, terms, wrong, FLAT_GRID, FLAT)
        assert result["explained_fall"] < 0.5
        assert result["residual_fall"] > 50e-12


def test_model_check_takes_the_gap_out_before_comparing():
    measured, terms = synthetic_draws(noise=0)
    grid = np.array([1e-9, 2e-9, 3e-9, 5e-9, 8e-9, 20e-9])
    slow = {"fall": np.array([3.0, 2.8, 2.6, 2.4, 2.3, 2.3]) * 1e-9, "rise": FLAT["rise"]}
    gaps = {"fall": np.where(np.arange(120) % 2, 2e-9, np.inf), "rise": np.full(120, np.inf)}
    measured["fall"] = measured["fall"] + np.where(np.arange(120) % 2, 0.5e-9, 0)
    result = fit.model_check(measured, gaps, terms, TRUE, grid, slow)
    assert result["residual_fall"] < 1e-13


# Sensitivity chain at ss_cold: a 6.5 ns source reached the measured stage
# as 5.76 ns (in_rise 6.1868 ns, in_fall 11.9443 ns) against a tf of
# 3.1232 ns, and the chain's tr was 2.155 ns against 2.444 ns rested
SS_COLD_TF     = 3.1232e-9
SS_COLD_LOSS   = 6.5e-9 - (11.9443e-9 - 6.1868e-9)
SS_COLD_RESTED = {"fall": 3.127e-9, "rise": 2.444e-9}


def test_sensitivity_source_rests_the_input_at_ss_cold():
    assert decks.SENSE_WIDTH - SS_COLD_LOSS >= decks.RESTED_GAP * SS_COLD_TF


def test_rested_passes_a_long_input_pulse():
    gap = decks.rested([4.5405e-9, 4.5404e-9], [10.6961e-9, 10.6897e-9], 2.2489e-9, "tt")
    assert gap[0] == pytest.approx(6.1556e-9, rel=1e-4)


@pytest.mark.parametrize("in_rise, in_fall, tf", [
    ([6.1868e-9], [11.9443e-9], SS_COLD_TF),                # the ss_cold chain
    ([4.5405e-9, 4.5405e-9], [10.6961e-9, 8e-9], 2.2489e-9),  # one short run
    ([10.6961e-9], [4.5405e-9], 2.2489e-9),                 # edges swapped
    ([4.5405e-9], [np.nan], 2.2489e-9),
    ([4.5405e-9], [10.6961e-9], 0.0),
])
def test_rested_fails_a_short_or_garbled_input_pulse(in_rise, in_fall, tf):
    with pytest.raises(decks.SimulationError):
        decks.rested(in_rise, in_fall, tf, "case")


def test_rested_delays_catch_a_rise_after_a_short_gap():
    grid = np.array([2e-9, 4e-9, 6e-9, 8e-9, 12e-9])
    tables = {"fall": np.array([1.2, 2.4, 3.0, 3.11, SS_COLD_RESTED["fall"] * 1e9]) * 1e-9,
              "rise": np.array([1.4, 1.8, 2.3, 2.45, SS_COLD_RESTED["rise"] * 1e9]) * 1e-9}
    fit.rested_delays(3.131e-9, 2.428e-9, grid, tables)
    for tf, tr in [(3.123e-9, 2.155e-9), (2.428e-9, 3.131e-9), (3.131e-9, np.nan),
                   (2 * 3.131e-9, 2.428e-9)]:
        with pytest.raises(fit.FitError):
            fit.rested_delays(tf, tr, grid, tables)


# ----------------------------------------------------------------------------
# Delay table and the narrowest pulse
# ----------------------------------------------------------------------------

def test_delay_table_follows_a_known_curve():
    grid = np.array([1.5, 2, 2.5, 3, 4, 6, 10]) * 1e-9
    gaps = np.linspace(1.8e-9, 9e-9, 40)
    curve = lambda g: 2.8e-9 - 1.5e-9 * np.exp(-(g - 1.8e-9) / 0.9e-9)   # noqa: E731
    values, rms = fit.delay_table(gaps, curve(gaps), np.full(5, 2.8e-9), grid)
    assert rms < 20e-12
    assert fit.d0(grid, values, 3e-9) == pytest.approx(curve(3e-9), abs=40e-12)
    assert fit.d0(grid, values, np.inf) == pytest.approx(2.8e-9, abs=10e-12)
    # Flat below the smallest gap measured
    assert values[0] == pytest.approx(curve(1.8e-9), abs=40e-12)


def test_delay_table_keeps_the_output_after_the_previous_input_edge():
    # A trailing edge that shrinks the narrowest passing pulse by more than
    # the grid's smallest gap, as the rise did at ff_hot_wcs
    gaps = np.linspace(3.67e-9, 9e-9, 40)
    grid = np.array([0.6e-9, 1.5e-9, 2.0e-9, gaps[0], 3.75e-9, 5e-9, 10e-9])
    curve = lambda g: 0.6e-9 - 1.35e-9 * np.exp(-(g - 3.67e-9) / 0.4e-9)   # noqa: E731
    values, _ = fit.delay_table(gaps, curve(gaps), np.full(5, 0.6e-9), grid)
    assert np.all(values + grid > 0)
    # Flat below the smallest gap wherever that is causal
    assert values[2] == pytest.approx(values[3])


def test_threshold_splits_passed_from_swallowed():
    widths = np.array([3.5, 1.0, 2.8, 3.0, 2.0, 4.0])
    passed = widths > 2.9
    value, misfits = fit.threshold(widths, passed)
    assert value == pytest.approx(2.9)
    assert misfits == 0
    # Given in the other order
    value, _ = fit.threshold(widths[::-1], passed[::-1])
    assert value == pytest.approx(2.9)


def test_threshold_counts_an_overlap():
    widths = np.array([1.0, 1.9, 2.1, 2.2, 2.5])
    passed = np.array([False, True, False, True, True])
    value, misfits = fit.threshold(widths, passed)
    assert misfits == 1
    assert 1.45 <= value <= 2.15


def chain_rows():
    """Pulse events of a chain: a high pulse of 6 ns at node 1 passes node 2
    as a low pulse of 4.9 ns (tf 2.3 ns, tr 1.2 ns at that gap), which node
    3 swallows."""
    return [
        (0, 1, 1.0e-9, 8.0e-9, 1.2),
        (1, 1, 3.0e-9, 9.0e-9, 1.2),
        (2, -1, 5.3e-9, 10.2e-9, 0.0),
        (3, 1, np.nan, np.nan, 0.4),
    ]


def stretched(rows, factor, swallowed_at):
    """The same chain with every pulse factor times wider, passing node 3."""
    widened = [(index, polarity, lead, lead + factor * (trail - lead), extreme)
               for index, polarity, lead, trail, extreme in rows[:3]]
    return widened + [(3, 1, 7.5e-9, swallowed_at, 1.2)]


def test_gap_data_sorts_edges_by_direction():
    rows = chain_rows()
    narrow = [rows[0], (1, 1, 3e-9, 4e-9, 1.2), (2, -1, np.nan, np.nan, 0.9), rows[3]]
    data = fit.gap_data([rows, stretched(rows, 10, 60e-9), stretched(rows, 20, 110e-9),
                         narrow], 1, 3)
    assert data.gaps["rise"].tolist() == pytest.approx([6e-9, 60e-9, 120e-9])
    assert data.delays["rise"].tolist()[0] == pytest.approx(1.2e-9)
    assert data.gaps["fall"].tolist() == pytest.approx([49e-9, 98e-9])
    assert data.delays["fall"].tolist() == pytest.approx([60e-9 - 54.3e-9, 110e-9 - 103.3e-9])
    assert data.settled["fall"].tolist() == pytest.approx([2.3e-9] * 3)
    assert data.settled["rise"].tolist() == pytest.approx([2.2e-9] * 2)
    assert data.widths[1].tolist() == pytest.approx([6e-9, 60e-9, 120e-9, 1e-9])
    assert data.passed[1].tolist() == [True, True, True, False]
    assert data.passed[-1].tolist() == [False, True, True]


def test_monotone_pools_a_dip():
    assert fit.monotone(np.array([1.0, 3.0, 2.0, 4.0])).tolist() == [1.0, 2.5, 2.5, 4.0]
    assert fit.monotone(np.array([1.0, 2.0])).tolist() == [1.0, 2.0]


def test_gap_data_fails_without_a_swallowed_pulse():
    rows = chain_rows()
    rows[3] = (3, 1, 7.5e-9, 12e-9, 1.2)
    with pytest.raises(fit.FitError):
        fit.gap_data([rows], 1, 3)


# ----------------------------------------------------------------------------
# Shares and correlations
# ----------------------------------------------------------------------------

def test_shares_of_a_known_case():
    sens = {(d, r, t): 0.0 for d in fit.DIRECTIONS for r in ROLES for t in TERMS}
    sens["fall", "footer", "delvto"] = 2.0
    sens["rise", "pmos", "delvto"] = -1.0
    sigma = {key: 1.0 for key in SIGMA}
    stage = fit.shares(fit.skew_coefficients(sens), sigma, 0.0, 1.0)
    assert stage["footer", "delvto"] == pytest.approx(4 / 6)
    assert stage["pmos", "delvto"] == pytest.approx(1 / 6)
    assert stage["residual"] == pytest.approx(1 / 6)


def test_previous_footer_adds_to_the_ring():
    sens = {(d, r, t): 0.0 for d in fit.DIRECTIONS for r in ROLES for t in TERMS}
    sens["fall", "footer", "delvto"] = 3.0
    sens["rise", "previous", "delvto"] = 1.0
    sens["fall", "switch", "delvto"] = 1.0
    sigma = {key: 1.0 for key in SIGMA}
    ring = fit.ring_coefficients(sens)
    assert ring["footer", "delvto"] == pytest.approx(4.0)
    assert ("previous", "delvto") not in ring
    shares_stage = fit.shares(fit.skew_coefficients(sens), sigma, 0, 0)
    shares_ring = fit.shares(ring, sigma, 0, 0)
    assert shares_stage["footer", "delvto"] == pytest.approx(9 / 11)
    assert shares_ring["footer", "delvto"] == pytest.approx(16 / 17)


def test_model_correlation_of_known_cases():
    first = {("footer", "delvto"): 1.0, ("switch", "delvto"): 0.0}
    sigma = {("footer", "delvto"): 2.0, ("switch", "delvto"): 1.0}
    assert fit.model_correlation(first, first, sigma, [0], [0]) == pytest.approx(1)
    # Residual variance equal to the common part at both corners
    assert fit.model_correlation(first, first, sigma, [2.0], [2.0]) == pytest.approx(0.5)
    second = {("footer", "delvto"): 0.0, ("switch", "delvto"): 1.0}
    assert fit.model_correlation(first, second, sigma, [0], [0]) == pytest.approx(0)
    flipped = {("footer", "delvto"): -3.0, ("switch", "delvto"): 0.0}
    assert fit.model_correlation(first, flipped, sigma, [0], [0]) == pytest.approx(-1)


def test_fisher_interval():
    low, high = fit.fisher_interval(0.9, 120)
    half = 1.959964 / np.sqrt(117)
    assert low == pytest.approx(np.tanh(np.arctanh(0.9) - half))
    assert high == pytest.approx(np.tanh(np.arctanh(0.9) + half))
    with pytest.raises(fit.FitError):
        fit.fisher_interval(0.9, 3)


def test_ring_windows_alternate_signs():
    skew = np.arange(20, dtype=float)
    windows = fit.ring_windows(skew, 2)
    assert windows.shape == (2, 3)
    assert windows[0, 0] == pytest.approx(-4.0)
    with pytest.raises(fit.FitError):
        fit.ring_windows(np.arange(14.0), 2)


def test_ring_correlation_of_identical_and_unrelated_runs():
    generator = np.random.default_rng(2)
    skew = generator.standard_normal(120)
    r, low, high, count = fit.ring_correlation(skew, skew, 12)
    assert r == pytest.approx(1) and low == pytest.approx(1) and count == 36
    r, low, high, _ = fit.ring_correlation(skew, generator.standard_normal(120), 12)
    assert abs(r) < 0.5 and low < r < high


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def complete_values():
    values = {"corner": "ss_cold", "vdd": 1.08, "temp": -40,
              "gap_ns": np.array([2.0, 2.5, 3, 4, 6, 12]),
              "fall_ns": np.array([1.2, 1.9, 2.4, 2.7, 2.8, 2.81]),
              "rise_ns": np.array([0.7, 1.1, 1.4, 1.6, 1.66, 1.67]),
              "pass_high_ns": 3.3, "pass_low_ns": 1.9, "launch_a_ns": 2.9,
              "launch_b_ns": 2.3, "jitter_ns": 0.004, "residual_fall_ns": 0.02,
              "residual_rise_ns": 0.01}
    for role in ROLES:
        for term in TERMS:
            values[f"sigma_{role}_{term}"] = SIGMA[role, term]
            values[f"sens_fall_{role}_{term}"] = TRUE["fall", role, term] * 1e9
            values[f"sens_rise_{role}_{term}"] = TRUE["rise", role, term] * 1e9
    values["position_fall_ns"] = np.linspace(-0.01, 0.01, 64)
    values["position_rise_ns"] = np.linspace(0.005, -0.005, 64)
    return values


def test_parameter_file_round_trip(tmp_path):
    values = complete_values()
    path = tmp_path / "params_ss_cold.txt"
    fit.write_params(path, values, ["a comment"])
    table = fit.read_params(path)
    assert table["corner"] == "ss_cold"
    assert table["temp"] == -40
    assert table["sens_fall_footer_delvto"] == pytest.approx(30, rel=1e-5)
    assert table["sens_rise_previous_delvto"] == pytest.approx(8.3, rel=1e-5)
    assert table["position_rise_ns"] == pytest.approx(values["position_rise_ns"], abs=1e-8)
    assert table["gap_ns"].tolist() == pytest.approx(values["gap_ns"].tolist())


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.read_params(tmp_path / "absent.txt")


def test_garbled_parameter_line_fails():
    with pytest.raises(fit.FitError, match="not a number"):
        fit.read_params(CASES / "model_fit_garbled.params")


def test_missing_parameter_fails():
    with pytest.raises(fit.FitError, match="missing sens_rise_previous_l"):
        fit.read_params(CASES / "model_fit_missing.params")


@pytest.mark.parametrize("edit, message", [
    (lambda v: v.update(gap_ns=v["gap_ns"][::-1]), "does not increase"),
    (lambda v: v.update(position_fall_ns=v["position_fall_ns"][:63]), "63 entries"),
    (lambda v: v.update(rise_ns=v["rise_ns"][:5]), "6 or more"),
])
def test_inconsistent_arrays_fail(tmp_path, edit, message):
    values = complete_values()
    edit(values)
    path = tmp_path / "params.txt"
    fit.write_params(path, values)
    with pytest.raises(fit.FitError, match=message):
        fit.read_params(path)


def test_repeated_and_unparsed_lines_fail(tmp_path):
    path = tmp_path / "params.txt"
    fit.write_params(path, complete_values())
    text = path.read_text()
    path.write_text(text + "jitter_ns = 0.005\n")
    with pytest.raises(fit.FitError, match="given twice"):
        fit.read_params(path)
    path.write_text(text + "jitter_ns 0.005\n")
    with pytest.raises(fit.FitError, match="not a 'name = value' line"):
        fit.read_params(path)


# ----------------------------------------------------------------------------
# Headers and the cut stage
# ----------------------------------------------------------------------------

HEADER = """* tt sample 3
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.lib /kit/cornerRES.lib res_typ_mismatch
.option seed=3 method=gear
"""

# Stage 1 of an extracted array: one cell with a two-finger footer, its
# path through the tree, and wiring on its nets and its output node
ARRAY = """.subckt delay_array n0 n1 n2 n3 n4 n5 n6 n7 vbn c0 c1 c2 c3 c4 c5 ev0 ev1 vdda vssa
X1 xs1_xc0_foot vbn vssa vssa sg13_lv_nmos w=1.2u l=0.2u
X2 vssa vbn xs1_xc0_foot vssa sg13_lv_nmos w=1.2u l=0.2u
X3 xs1_o0 n0 xs1_xc0_foot vssa sg13_lv_nmos w=0.5u l=0.13u
X4 xs1_o0 n0 vdda vdda sg13_lv_pmos w=0.7u l=0.13u
X5 xs1_o0 xs1_sel0n xs1_xmux_l0 vssa sg13_lv_nmos w=0.5u l=0.13u
X6 xs1_xmux_l0 xs1_sel0p xs1_o0 vdda sg13_lv_pmos w=0.5u l=0.13u
X7 xs1_xmux_l0 xs1_b1n xs1_xmux_m0 vssa sg13_lv_nmos w=0.5u l=0.13u
X8 xs1_xmux_m0 xs1_b1 xs1_xmux_l0 vdda sg13_lv_pmos w=0.5u l=0.13u
X9 n1 xs1_b2n xs1_xmux_m0 vssa sg13_lv_nmos w=0.5u l=0.13u
X10 xs1_xmux_m0 xs1_b2 n1 vdda sg13_lv_pmos w=0.5u l=0.13u
X11 xs2_o0 n1 vdda vdda sg13_lv_pmos w=0.7u l=0.13u
C1 n1 vssa 7e-15
C2 n1 xs2_o0 0.1e-15
C3 xs1_xmux_l0 xs5_o3 0.2e-15
C4 xs1_o0 n0 0.09e-15
.ends delay_array
"""


def test_nominal_header_drops_the_mismatch_libraries():
    header = decks.nominal_header(HEADER)
    assert "_mismatch" not in header
    assert "mos_tt\n" in header and ".option seed=3" in header
    with pytest.raises(decks.SimulationError):
        decks.nominal_header(".lib /kit/cornerRES.lib res_typ\n")


def test_cut_stage_finds_every_role():
    stage = decks.extracted_stage(ARRAY, stage=1)
    assert [device.name for device in stage.roles["footer"]] == ["x1", "x2"]
    assert [device.name for device in stage.roles["previous"]] == ["x1", "x2"]
    assert stage.roles["root_p"][0].name == "x10"
    assert stage.devices == 10
    # The coupling to the next stage's cell output belongs to that stage
    assert "C2" not in stage.text
    assert "C3 xmux_l0 vssa" in stage.text and "C4 o0 in" in stage.text
    assert decks.role_sigma(stage.roles["footer"], decks.kit_sigmas(), "delvto") == \
        pytest.approx(0.0039 / np.sqrt(0.24) / np.sqrt(2))


def test_cut_stage_fails_on_a_schematic_array():
    schematic = ".subckt delay_array n0 n1 vbn vdda vssa\nxs0 n7 n0 vbn ring_stage\n.ends\n"
    with pytest.raises(decks.SimulationError, match="not the extracted array"):
        decks.extracted_stage(schematic, stage=1)
    missing = ARRAY.replace("X4 xs1_o0 n0 vdda", "X4 xs1_o0 n0 vssa")
    with pytest.raises(decks.SimulationError, match="no pmos"):
        decks.extracted_stage(missing, stage=1)


# ----------------------------------------------------------------------------
# Draws
# ----------------------------------------------------------------------------

def test_draw_gaps_put_the_trailing_fall_on_odd_input_nodes():
    widths = np.array([1e-9, 2e-9, 3e-9, 4e-9])
    gaps = fit.draw_gaps(2, 2, widths, first_input=2)
    # input nodes 2, 3 in each chain: the rise trails on node 2, the fall on 3
    assert np.array_equal(gaps["fall"], [np.inf, 2e-9, np.inf, 4e-9])
    assert np.array_equal(gaps["rise"], [1e-9, np.inf, 3e-9, np.inf])


def test_draw_gaps_count_from_the_first_measured_stage():
    widths = np.ones(decks.DRAW_CHAINS * (decks.DRAW_LENGTH - decks.DRAW_FIRST)) * 1e-9
    gaps = fit.draw_gaps(decks.DRAW_LENGTH - decks.DRAW_FIRST, decks.DRAW_CHAINS, widths,
                         decks.DRAW_FIRST - 1)
    stages = decks.draw_stages()
    assert len(stages) == len(widths)
    for (_, stage), fall in zip(stages, gaps["fall"]):
        assert np.isfinite(fall) == bool((stage - 1) % 2)


def test_draws_start_after_a_settling_stage():
    assert min(stage for _, stage in decks.draw_stages()) == 3
    assert len(decks.draw_stages()) == decks.DRAW_CHAINS * 10
