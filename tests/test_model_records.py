# ============================================================================
# test_model_records.py          Model race, records and bound tests
# ============================================================================

import math
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"
RECORDS = REPO / "build" / "model" / "ocpuf_records"
CONSTANT = CASES / "model_constant.params"
TT = CASES / "model_tt.params"
COLD = CASES / "model_ss_cold.params"
CHALLENGE = "a5c3e1"


def run(command, **options):
    return subprocess.run([str(part) for part in command], cwd=REPO, capture_output=True,
                          text=True, timeout=600, **options)


def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name.strip()] = value.strip()
    return values


def records(*arguments):
    result = run([RECORDS, *arguments])
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


def single(die, thresh=100, params=CONSTANT):
    return records(f"+corner={params}", f"+die={CASES / die}", f"+challenge={CHALLENGE}",
                   f"+thresh={thresh}", "+nojitter")


def tally(tmp_path, rows):
    path = tmp_path / "tally.txt"
    path.write_text("".join(f"{pairs} {flips}\n" for pairs, flips in rows))
    return records(f"+tally={path}")


@pytest.fixture(scope="session", autouse=True)
def built():
    result = run(["make", "model"])
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    assert RECORDS.exists()


# ----------------------------------------------------------------------------
# Race on constant delays
# ----------------------------------------------------------------------------

# tf = 2.9 and tr = 1.2 ns at every gap, A crosses n0 at 3.0 ns and B crosses
# n4 at 2.15 ns, so both narrow pulses start at (3 tf + 5 tr) / 2 = 7.35 ns.
# Stage 1 of challenge a5c3e1 (cell 4) falls 0.5 ns late, which delays B at
# every fall of n1. The low pulse that B leads at the odd nodes shrinks by
# 0.5 ns a lap: 7.35 - 0.5 (m + 1) at n1, where A arrives at 20.6 + 16.4 m.
# It first drops below pass_low (2.2 ns) at m = 10, width 1.85 ns, when A
# reaches n1 at 184.6 ns. B fell at n1 at 13.75 + 16.9 i, 11 times by then.
# A rising at n1 leaves n1 high, so n0 rests low.
def test_constant_ring_collapses_on_the_low_pulse():
    values = single("model_die_stage1.die")
    assert values["count"] == "11"
    assert values["resp"] == "0"
    assert values["overflow"] == "0"
    assert float(values["collapse_ns"]) == pytest.approx(184.6, abs=1e-3)
    assert values["collapse_stage"] == "2"


# Stage 2 (cell 7) falls 0.5 ns late, which delays A instead. The pulse that
# A leads at the even nodes is 6.85 - 0.5 i at n2, where B arrives at
# 14.45 + 16.4 i. It drops to 1.85 ns at i = 10, when B reaches n2 at
# 178.45 ns and the pulse dies in stage 3. B fell at n1 at 13.25 + 16.4 i,
# 11 times. B rising at n2 leaves n0 high.
def test_pulse_led_by_the_other_edge_dies_in_stage_3():
    values = single("model_die_stage2.die")
    assert values["count"] == "11"
    assert values["resp"] == "1"
    assert values["overflow"] == "0"
    assert float(values["collapse_ns"]) == pytest.approx(178.45, abs=1e-3)
    assert values["collapse_stage"] == "3"


# With pass_low at 0.5 ns and pass_high at 4.0 ns the high pulse dies first.
# The high pulse that B leads at n2 is 8.55 - 0.5 i, with A arriving at
# 23.5 + 16.4 i. It is 3.55 ns at i = 10, when A reaches n2 at 187.5 ns.
def test_high_pulse_dies_against_pass_high(tmp_path):
    text = CONSTANT.read_text()
    text = text.replace("pass_high_ns     = 2.5", "pass_high_ns     = 4.0")
    text = text.replace("pass_low_ns      = 2.2", "pass_low_ns      = 0.5")
    params = tmp_path / "high.params"
    params.write_text(text)
    values = single("model_die_stage1.die", params=params)
    assert values["count"] == "11"
    assert values["resp"] == "0"
    assert float(values["collapse_ns"]) == pytest.approx(187.5, abs=1e-3)
    assert values["collapse_stage"] == "3"


# With both pass widths at 0.01 ns the pass test never fires. The low pulse
# at n1 is 7.35 - 0.5 (m + 1), 0.35 ns at m = 13 and -0.15 ns at m = 14: A,
# which crossed n0 at 20.6 + 16.4 m - 1.2 = 249.0 ns, would reach n1 before
# B, which leads. The pulse died in stage 1, so the ring rests after A's fall
# at n0 with n0 low, and B fell at n1 14 times (13.75 + 16.9 i).
def test_trailing_edge_that_overtakes_collapses(tmp_path):
    text = CONSTANT.read_text()
    text = text.replace("pass_high_ns     = 2.5", "pass_high_ns     = 0.01")
    text = text.replace("pass_low_ns      = 2.2", "pass_low_ns      = 0.01")
    params = tmp_path / "narrow.params"
    params.write_text(text)
    values = single("model_die_stage1.die", params=params)
    assert values["count"] == "14"
    assert values["resp"] == "0"
    assert values["overflow"] == "0"
    assert float(values["collapse_ns"]) == pytest.approx(249.0, abs=1e-3)
    assert values["collapse_stage"] == "1"


# A trailing edge's delay at mid-rail may be negative after a narrow pulse.
# The table's first point only acts on gaps that the pass test kills here,
# so the race is the same as with positive delays.
def test_negative_trailing_delay_is_accepted(tmp_path):
    params = tmp_path / "negative.params"
    params.write_text(CONSTANT.read_text().replace("rise_ns[0]       = 1.2",
                                                   "rise_ns[0]       = -0.5"))
    values = single("model_die_stage1.die", params=params)
    assert values["count"] == "11"
    assert float(values["collapse_ns"]) == pytest.approx(184.6, abs=1e-3)


# The previous stage's footer acts through the input slope: with
# sens_rise_previous_delvto at 10 ns/V, the draw that slows stage 1's fall
# by 0.5 ns also slows stage 2's rise by 0.5 ns, both on B. The pulse at n1
# is then 6.85 - m with A arriving at 20.6 + 16.4 m, 1.85 ns at m = 5
# (102.6 ns), after B fell at n1 at 13.75 + 17.4 i, 6 times.
def test_previous_footer_slows_the_next_rise(tmp_path):
    text = CONSTANT.read_text()
    old = "sens_rise_previous_delvto    = 0\n"
    assert old in text
    params = tmp_path / "previous.params"
    params.write_text(text.replace(old, "sens_rise_previous_delvto    = 10\n"))
    values = single("model_die_stage1.die", params=params)
    assert values["count"] == "6"
    assert values["resp"] == "0"
    assert float(values["collapse_ns"]) == pytest.approx(102.6, abs=1e-3)


# A position offset of 0.4 ns on the rise of stage 4's cell (index 36)
# moves B's launch to 2.55 ns and slows B by 0.4 ns a lap. The pulse at n5
# is 6.95 - 0.4 j with A arriving at 12.4 + 16.4 j, 2.15 ns at j = 12
# (209.2 ns), after B fell at n1 at 13.65 + 16.8 i, 12 times.
def test_launch_moves_with_its_own_stage(tmp_path):
    text = CONSTANT.read_text()
    old = "position_rise_ns[36]  = 0\n"
    assert old in text
    params = tmp_path / "launch.params"
    params.write_text(text.replace(old, "position_rise_ns[36]  = 0.4\n"))
    values = single("model_die_none.die", params=params)
    assert values["count"] == "12"
    assert values["resp"] == "0"
    assert float(values["collapse_ns"]) == pytest.approx(209.2, abs=1e-3)
    assert values["collapse_stage"] == "6"


# Without mismatch both pulses stay at 7.35 ns. B falls at n1 at
# 13.25 + 16.4 i, 30 times before CLK rises at 500 ns.
def test_ring_without_mismatch_runs_until_clk_rises():
    values = single("model_die_none.die", thresh=100)
    assert values["count"] == "30"
    assert values["overflow"] == "1"
    assert values["collapse_ns"] == "nan"


# ----------------------------------------------------------------------------
# THRESH and the halt
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("thresh, count, overflow", [
    (4, "5", "1"),
    (10, "11", "1"),
    (11, "11", "0"),
    (16, "11", "0"),
])
def test_halt_above_thresh(thresh, count, overflow):
    values = single("model_die_stage1.die", thresh=thresh)
    assert values["count"] == count
    assert values["overflow"] == overflow


def test_nominal_ring_halts_at_thresh_plus_one():
    values = single("model_die_none.die", thresh=16)
    assert values["count"] == "17"
    assert values["overflow"] == "1"


# ----------------------------------------------------------------------------
# Upper bound of the error rate
# ----------------------------------------------------------------------------

def test_bound_without_flips_is_three_over_n(tmp_path):
    values = tally(tmp_path, [(1000, 0)] * 3000)
    assert float(values["ber"]) == pytest.approx(1 - 0.05 ** (1 / 3e6), rel=1e-4)
    assert float(values["ber"]) == pytest.approx(3 / 3e6, rel=0.01)


# Exact binomial bounds, not their Poisson limits (0.2996 and 0.2372)
@pytest.mark.parametrize("pairs, flips, bound", [(10, 0, 0.25887), (20, 1, 0.21611)])
def test_bound_is_exact_binomial_on_few_pairs(tmp_path, pairs, flips, bound):
    values = tally(tmp_path, [(pairs, flips)])
    assert float(values["ber"]) == pytest.approx(bound, rel=1e-4)


# Five flips in five of 3000 dies of 1000 pairs are binomial (design effect
# 1, Poisson bound 10.513 / n). In one die the design effect is
# (3000 / 2999) sum (f_i - p n_i)^2 / (f (1 - p)) = 5.0, leaving one
# effective flip in 6e5 pairs (bound 4.7439 / 6e5).
def test_clustered_flips_give_a_larger_bound(tmp_path):
    spread = tally(tmp_path, [(1000, 1)] * 5 + [(1000, 0)] * 2995)
    clustered = tally(tmp_path, [(1000, 5)] + [(1000, 0)] * 2999)
    p = 5 / 3e6
    squares = (5 - 1000 * p) ** 2 + 2999 * (1000 * p) ** 2
    design_effect = 3000 / 2999 * squares / (5 * (1 - p))
    assert float(spread["design_effect"]) == pytest.approx(1.0)
    assert float(spread["ber"]) == pytest.approx(10.513 / 3e6, rel=1e-3)
    assert float(clustered["design_effect"]) == pytest.approx(design_effect, rel=1e-3)
    assert float(clustered["ber"]) == pytest.approx(4.7439 * design_effect / 3e6, rel=1e-3)
    assert float(clustered["ber"]) > 2 * float(spread["ber"])


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

# At tt against itself, without jitter, a die keeps its draws and residual,
# so no accepted pair can flip.
def test_same_die_at_the_same_corner_never_flips():
    values = records(f"+enroll={TT}", f"+corner={TT}", "+seed=3", "+pairs=5000", "+nojitter")
    assert values["flips"] == "0"
    assert int(values["accepted_pairs"]) >= 5000


# Jitter (4 ps a stage) moves some decisions at the threshold
def test_jitter_acts_on_the_records():
    arguments = [f"+enroll={TT}", f"+corner={TT}", "+seed=3", "+pairs=20000"]
    quiet = records(*arguments, "+nojitter")
    noisy = records(*arguments)
    assert (quiet["accepted_pairs"], quiet["pairs"]) != (noisy["accepted_pairs"], noisy["pairs"])


# A corner of another name draws its own residual, which moves some
# decisions at the threshold even without jitter.
def test_residual_is_drawn_afresh_at_another_corner(tmp_path):
    copy = tmp_path / "tt_copy.params"
    copy.write_text(TT.read_text().replace("corner                       = tt\n",
                                           "corner                       = tt_copy\n"))
    arguments = ["+seed=3", "+pairs=20000", "+nojitter"]
    same = records(f"+enroll={TT}", f"+corner={TT}", *arguments)
    other = records(f"+enroll={TT}", f"+corner={copy}", *arguments)
    assert same["flips"] == "0"
    assert (same["accepted_pairs"], same["pairs"]) != (other["accepted_pairs"], other["pairs"])


def test_records_are_reproducible_from_the_seed():
    arguments = [f"+enroll={TT}", f"+corner={COLD}", "+pairs=20000", "+challenges=256"]
    first = records(*arguments, "+seed=5")
    again = records(*arguments, "+seed=5")
    other = records(*arguments, "+seed=6")
    for name in ("flips", "accepted_pairs", "pairs", "evaluations"):
        assert first[name] == again[name]
    assert (first["accepted_pairs"], first["pairs"]) != (other["accepted_pairs"], other["pairs"])
    assert 0 < float(first["discard_pct"]) < 100


def test_uniqueness_figures_are_fractions():
    values = records(f"+corner={TT}", "+seed=2", "+dies=4", "+challenges=256")
    assert 0.3 < float(values["inter_hd"]) < 0.7
    assert 0.3 < float(values["ones"]) < 0.7
    assert values["evaluations"] == str(4 * 256)



# Without jitter the corner repeats the enrollment exactly, so the collapsed
# runs at or below THRESH are the accepted pairs and the rest are halted at
# THRESH + 1. The other lines are those of a run without +histogram.
def test_histogram_counts_every_enrollment():
    arguments = [RECORDS, f"+enroll={TT}", f"+corner={TT}", "+seed=3", "+pairs=5000",
                 "+nojitter", "+thresh=8"]
    plain = run(arguments)
    counted = run(arguments + ["+histogram"])
    assert plain.returncode == 0 and counted.returncode == 0, counted.stdout + counted.stderr
    lines = [line for line in counted.stdout.splitlines() if not line.startswith("enroll_")]
    assert [line for line in lines if not line.startswith("cpu_s")] == \
        [line for line in plain.stdout.splitlines() if not line.startswith("cpu_s")]
    bins = {"collapsed": {}, "running": {}}
    for line in counted.stdout.splitlines():
        if line.startswith("enroll_") and not line.startswith("enroll_evaluations"):
            name, count, _, runs = line.split()
            bins[name[len("enroll_"):]][int(count)] = int(runs)
    values = figures(counted.stdout)
    assert sum(bins["collapsed"].values()) == int(values["accepted_pairs"])
    assert max(bins["collapsed"]) <= 8 and min(bins["collapsed"]) >= 1
    assert bins["running"] and set(bins["running"]) == {9}
    total = sum(bins["collapsed"].values()) + sum(bins["running"].values())
    assert total == int(values["pairs"]) == int(values["enroll_evaluations"])


def test_histogram_needs_pairs():
    assert "+histogram needs +pairs=N" in failing(f"+corner={TT}", "+dies=2", "+histogram")

# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def icarus_records(tmp_path_factory):
    image = tmp_path_factory.mktemp("icarus") / "records.vvp"
    result = run(["iverilog", "-g2012", "-o", image, "rtl/ocpuf_model.sv", "model/records.sv"])
    assert result.returncode == 0, result.stderr
    return image


@pytest.mark.parametrize("arguments", [
    [f"+corner={CONSTANT}", f"+die={CASES / 'model_die_stage1.die'}", f"+challenge={CHALLENGE}",
     "+thresh=16", "+nojitter"],
    [f"+corner={COLD}", "+seed=9", "+dies=2", "+challenges=48"],
])
def test_icarus_draws_the_same_numbers(icarus_records, arguments):
    icarus = run(["vvp", "-n", icarus_records, *arguments])
    assert icarus.returncode == 0, icarus.stdout + icarus.stderr
    expected = records(*arguments)
    expected.pop("cpu_s", None)
    assert figures(icarus.stdout) == expected


@pytest.mark.parametrize("bench", ["model_ports_tb.sv", "model_delay_tb.sv"])
def test_icarus_bench(tmp_path, bench):
    image = tmp_path / "bench.vvp"
    result = run(["iverilog", "-g2012", "-o", image, CASES / bench, "rtl/ocpuf_model.sv"])
    assert result.returncode == 0, result.stderr
    result = run(["vvp", "-n", image])
    assert result.returncode == 0, result.stdout + result.stderr
    assert "failures = 0" in result.stdout.splitlines(), result.stdout


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------

def failing(*arguments):
    result = run([RECORDS, *arguments])
    assert result.returncode != 0, result.stdout
    return result.stdout + result.stderr


@pytest.mark.parametrize("old, new, message", [
    ("sens_rise_mid_p_w            = 0\n", "", "no sens_rise_mid_p_w"),
    ("position_fall_ns[63]", "position_fall_ns[64]", "needs an index below 64"),
    ("pass_high_ns     = 2.5", "pass_high_ns     = 2.5x", "pass_high_ns is not a number"),
    ("pass_low_ns      = 2.2", "pass_low_ns      2.2", "not a 'name = value' line"),
    ("jitter_ns        = 0.0", "jitter_ns        = 0.0 0.1", "not a 'name = value' line"),
    ("gap_ns[3]        = 8.0", "gap_ns[3]        = 3.0", "gap_ns[3] does not increase"),
    ("rise_ns[2]       = 1.2\n", "", "no rise_ns[2]"),
    ("rise_ns[5]       = 1.2\n", "", "rise_ns has 5 points, gap_ns has 6"),
    ("rise_ns[0]       = 1.2", "rise_ns[0]       = -1.0", "comes before the input's previous edge"),
    ("fall_ns[5]       = 2.9", "fall_ns[5]       = 0.0", "the settled delay, is not positive"),
    ("vdd              = 1.2", "vdd              = 1.2\nvdd              = 1.3", "vdd given twice"),
    ("temp             = 27", "tmp              = 27", "unknown name tmp"),
])
def test_garbled_parameter_file_fails(tmp_path, old, new, message):
    text = CONSTANT.read_text()
    assert old in text
    params = tmp_path / "bad.params"
    params.write_text(text.replace(old, new, 1))
    output = failing(f"+corner={params}", f"+die={CASES / 'model_die_none.die'}", f"+challenge={CHALLENGE}")
    assert message in output


def test_missing_parameter_file_fails(tmp_path):
    output = failing(f"+corner={tmp_path / 'absent.params'}", "+dies=2")
    assert "cannot open the parameter file" in output


@pytest.mark.parametrize("line, message", [
    ("x_1_4_footer_delvto = 0.05x", "is not a number"),
    ("x_9_4_footer_delvto = 0.05", "not a draw name"),
    ("x_1_4_previous_delvto = 0.05", "role previous"),
    ("x_1_4_footer_vth = 0.05", "unknown role or term"),
    ("x_1_4_mid_n_l = 1e-9\nx_1_5_mid_n_l = 2e-9", "shared gate"),
])
def test_garbled_die_file_fails(tmp_path, line, message):
    die = tmp_path / "bad.die"
    die.write_text(line + "\n")
    output = failing(f"+corner={CONSTANT}", f"+die={die}", f"+challenge={CHALLENGE}")
    assert message in output


def test_sigmas_must_agree_between_corners(tmp_path):
    params = tmp_path / "other.params"
    params.write_text(COLD.read_text().replace("sigma_switch_l               = 2e-09",
                                               "sigma_switch_l               = 3e-09"))
    output = failing(f"+enroll={TT}", f"+corner={params}", "+pairs=100")
    assert "sigma_switch_l differs" in output


@pytest.mark.parametrize("text, message", [
    ("1000 2 7\n", "garbled tally line"),
    ("1000 x\n", "garbled tally line"),
    ("10 12\n", "flips outside 0 to pairs"),
    ("", "no dies"),
])
def test_garbled_tally_fails(tmp_path, text, message):
    path = tmp_path / "tally.txt"
    path.write_text(text)
    assert message in failing(f"+tally={path}")


def test_bad_challenge_fails():
    output = failing(f"+corner={CONSTANT}", f"+die={CASES / 'model_die_none.die'}", "+challenge=a5c3g1")
    assert "not a 24-bit hexadecimal challenge" in output
