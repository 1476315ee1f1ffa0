# ============================================================================
# test_datasheet_figures.py      Readers of the datasheet figures
# ============================================================================

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import datasheet_figures as figures   # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------------
# Ring runs
# ----------------------------------------------------------------------------

def test_period_points_read_header_and_log():
    points = figures.period_points(CASES / "figures_ring")
    assert points == [("ss_cold_bcs_vdd_1.08", -40.0, 1.08, 21.25),
                      ("tt_vdd_1.32", 27.0, 1.32, 13.4)]


def test_corner_takes_the_longest_name():
    assert figures.corner_of("ss_cold_bcs_vdd_1.08") == "ss_cold_bcs"
    assert figures.corner_of("ss_cold_vdd_1.32") == "ss_cold"
    assert figures.corner_of("ff_hot_wcs_sample_1") == "ff_hot_wcs"
    with pytest.raises(figures.FigureError, match="no known corner"):
        figures.corner_of("nokit_vdd_1.2")


def test_period_missing_or_twice_fails(tmp_path):
    run = tmp_path / "tt_vdd_1.08"
    shutil.copytree(CASES / "figures_ring" / "tt_vdd_1.32", run)
    (run / "command.log").write_text("laps = 9\n")
    with pytest.raises(figures.FigureError, match="period_ns printed 0 times"):
        figures.period_points(tmp_path)
    (run / "command.log").write_text("period_ns = 13.4\nperiod_ns = 13.5\n")
    with pytest.raises(figures.FigureError, match="printed 2 times"):
        figures.period_points(tmp_path)


def test_header_without_temperature_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=1.2\n")
    with pytest.raises(figures.FigureError, match="one .temp"):
        figures.operating_point(header)


def test_empty_ring_folder_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="no run"):
        figures.period_points(tmp_path)


# ----------------------------------------------------------------------------
# Puf logs
# ----------------------------------------------------------------------------

def test_agreement_counts():
    counts = figures.agreement_counts(CASES / "figures_puf_tt.txt")
    assert counts == [("a5c3e1", 11, 14), ("3b7f02", 10, 11), ("6e2ab5", 7, 8)]


def test_garbled_count_line_fails():
    with pytest.raises(figures.FigureError, match="garbled count line"):
        figures.agreement_counts(CASES / "figures_puf_garbled.txt")


def test_counts_must_match_the_accepted(tmp_path):
    log = tmp_path / "command.log"
    text = (CASES / "figures_puf_tt.txt").read_text()
    log.write_text(text.replace("accepted = 3", "accepted = 4", 1))
    with pytest.raises(figures.FigureError, match="3 count lines for 4 accepted"):
        figures.agreement_counts(log)
    log.write_text("cycles = 5\naccepted = 0\n")
    with pytest.raises(figures.FigureError, match="no model and transistor counts"):
        figures.agreement_counts(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(figures.FigureError, match="cannot read"):
        figures.agreement_counts(tmp_path / "command.log")


# ----------------------------------------------------------------------------
# Records histogram
# ----------------------------------------------------------------------------

def test_histogram():
    path = CASES / "figures_histogram.txt"
    collapsed, running = figures.histogram(path.read_text(), path)
    assert collapsed == {3: 2, 7: 150, 18: 47}
    assert running == {34: 1}


def test_histogram_garbled_or_short_fails():
    text = (CASES / "figures_histogram.txt").read_text()
    with pytest.raises(figures.FigureError, match="garbled histogram line"):
        figures.histogram(text.replace("enroll_collapsed 7 = 150", "enroll_collapsed 7 150"), "x")
    with pytest.raises(figures.FigureError, match="holds 199 of 200"):
        figures.histogram(text.replace("enroll_collapsed 3 = 2", "enroll_collapsed 3 = 1"), "x")
    with pytest.raises(figures.FigureError, match="enroll_evaluations printed 0 times"):
        figures.histogram(text.replace("enroll_evaluations = 200", ""), "x")


# ----------------------------------------------------------------------------
# Term table
# ----------------------------------------------------------------------------

def test_term_groups():
    shares = figures.term_groups(CASES / "figures_terms.txt")
    assert shares["footer threshold"] == pytest.approx(0.78)
    assert shares["footer, other"] == pytest.approx(0.03)
    assert shares["previous footer"] == pytest.approx(0.055)
    assert shares["switch"] == pytest.approx(0.06)
    assert shares["PMOS"] == pytest.approx(0.04)
    assert shares["select tree"] == pytest.approx(0.003)
    assert shares["residual"] == pytest.approx(0.032)


def test_term_table_unknown_role_or_short_sum_fails(tmp_path):
    text = (CASES / "figures_terms.txt").read_text()
    path = tmp_path / "term_table.txt"
    path.write_text(text.replace("pmos ", "nokit", 1))
    with pytest.raises(figures.FigureError, match="unknown role nokit"):
        figures.term_groups(path)
    path.write_text(text.replace("0.06000     0.04000", "0.16000     0.04000"))
    with pytest.raises(figures.FigureError, match="add up to 1.1"):
        figures.term_groups(path)
    path.write_text(text + "footer delvto 0.1\n")
    with pytest.raises(figures.FigureError, match="unreadable line"):
        figures.term_groups(path)


# ----------------------------------------------------------------------------
# Collapse cycle
# ----------------------------------------------------------------------------

def cycle_record(count, overflow):
    """A halt cycle and one challenge: CLK falls at 100 and 300 ns.

    In the challenge n1 falls at 310, 330 and 350 ns, n0 stops at 355 ns
    and the ring rests alternating. COUNT and OVERFLOW are read 250 ns after
    CLK rises at 400 ns.
    """
    vdd = 1.2
    t = np.arange(0.0, 700e-9, 0.1e-9)
    clk = np.where((t > 100e-9) & (t < 200e-9) | (t > 300e-9) & (t < 400e-9), 0.0, vdd)
    record = {"time": t, "v(clk)": clk}
    n1 = np.full_like(t, vdd)
    for fall in (310e-9, 330e-9):
        n1[(t > fall) & (t < fall + 10e-9)] = 0.0
    n1[t > 350e-9] = 0.0
    n0 = np.where((t > 305e-9) & (t < 355e-9), 0.0, vdd)
    for k in range(8):
        record[f"v(xdut.n{k})"] = np.full_like(t, vdd * (1 - k % 2))
    record["v(xdut.n0)"] = n0
    record["v(xdut.n1)"] = n1
    for k in range(9):
        record[f"v(count{k})"] = np.full_like(t, vdd * ((count >> k) & 1))
    record["v(resp)"] = np.full_like(t, vdd)
    record["v(overflow)"] = np.full_like(t, vdd * overflow)
    return record, vdd


def test_collapse_cycle_known_answer():
    record, vdd = cycle_record(3, 0)
    cycles = figures.collapse_cycles(record, vdd, vdd)
    assert len(cycles) == 1
    t_fall, t_rise, collapse, laps, count, resp = cycles[0]
    assert t_fall == pytest.approx(300e-9, abs=0.2e-9)
    assert t_rise == pytest.approx(400e-9, abs=0.2e-9)
    assert collapse == pytest.approx(55.0, abs=0.2)
    assert laps == 3
    assert count == 3
    assert resp == 1


def test_rejected_cycle_is_left_out():
    record, vdd = cycle_record(17, 1)
    with pytest.raises(figures.FigureError, match="no cycle of the record was accepted"):
        figures.collapse_cycles(record, vdd, vdd)
