# ============================================================================
# test_measure_ring.py   Ring widths, skew, drift and collapse
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.ring import NODES, analyse, main
from measure.waveform import WaveformError

ROOT     = Path(__file__).resolve().parents[1]
VDD      = 1.2
RELEASE  = 2e-9
LAUNCH   = 0.3e-9       # release to the first passage of edge A at n0
RAMP     = 0.02e-9
RESET    = (1, 0, 1, 0, 0, 1, 0, 1)


# ----------------------------------------------------------------------------
# Synthetic ring
# ----------------------------------------------------------------------------

def ring(delay_a, delay_b, lag, end, stop=None):
    """Node voltages for edge A launched at n0 and edge B at n4, lag later.

    Delays are per stage, all times in ns; no edge passes after stop.
    """
    stop = end - 0.5 if stop is None else stop
    toggles = [[] for _ in NODES]
    for step in range(int(end / min(delay_a, delay_b)) + 1):
        passes_a = RELEASE * 1e9 + LAUNCH * 1e9 + step * delay_a
        passes_b = RELEASE * 1e9 + LAUNCH * 1e9 + lag + step * delay_b
        if passes_a < stop:
            toggles[step % 8].append(passes_a)
        if passes_b < stop:
            toggles[(4 + step) % 8].append(passes_b)

    # A pre-release glitch on n0 that must be ignored
    toggles[0] += [0.5, 1.0]

    breakpoints = []
    for node, times in enumerate(toggles):
        times = np.sort(times) * 1e-9
        level = RESET[node]
        points = [(0.0, level * VDD)]
        for when in times:
            points += [(when - RAMP / 2, level * VDD),
                       (when + RAMP / 2, (1 - level) * VDD)]
            level = 1 - level
        points.append((end * 1e-9, level * VDD))
        # Round to 1 fs so that the written table keeps time increasing
        points = np.array(points)
        points[:, 0] = np.round(points[:, 0], 15)
        breakpoints.append(points)

    t = np.unique(np.concatenate([p[:, 0] for p in breakpoints]))
    nodes = [np.interp(t, p[:, 0], p[:, 1]) for p in breakpoints]
    return t, nodes


def write(path, t, nodes):
    table = np.column_stack([t] + nodes)
    np.savetxt(path, table, fmt="%.15e", header=" ".join(["time"] + NODES),
               comments="")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_narrowing_ab_pulse():
    # w_AB = 4.16 - 0.01 (k + 8 lap) ns, narrowest at n7
    # w_BA = 3.84 + 0.01 (k + 8 lap) ns, narrowest at n0
    t, nodes = ring(1.0, 0.99, 0.2, end=170)
    result = analyse(t, nodes, VDD, RELEASE)
    assert result.period_ns == pytest.approx(8.0, abs=1e-6)
    assert result.launch_skew_signed_ns == pytest.approx(0.25, abs=1e-6)
    assert result.launch_skew_ns == pytest.approx(0.25, abs=1e-6)
    assert result.drift_ns_per_lap == pytest.approx(-0.08, abs=1e-6)
    assert result.laps == 20
    assert not result.collapsed

    assert result.width_ab[0][0] * 1e9 == pytest.approx(4.16, abs=1e-6)
    assert result.width_ab[7][1] * 1e9 == pytest.approx(4.01, abs=1e-6)
    assert result.width_ba[3][0] * 1e9 == pytest.approx(3.87, abs=1e-6)
    assert result.edge_a[4][0] * 1e9 == pytest.approx(2.3 + 4.0, abs=1e-6)
    assert result.edge_b[4][0] * 1e9 == pytest.approx(2.5 + 8 * 0.99,
                                                      abs=1e-6)


def test_widening_ab_pulse():
    # w_AB = 4.24 + 0.01 (k + 8 lap) ns, narrowest at n0
    # w_BA = 3.76 - 0.01 (k + 8 lap) ns, narrowest at n7
    t, nodes = ring(1.0, 1.01, 0.2, end=170)
    result = analyse(t, nodes, VDD, RELEASE)
    assert result.launch_skew_signed_ns == pytest.approx(0.55, abs=1e-6)
    assert result.drift_ns_per_lap == pytest.approx(0.08, abs=1e-6)


@pytest.mark.parametrize("lag, signed", [(0.2, 0.4), (-0.2, -0.4)])
def test_skew_sign_follows_the_later_edge(lag, signed):
    t, nodes = ring(1.0, 1.0, lag, end=100)
    result = analyse(t, nodes, VDD, RELEASE)
    assert result.launch_skew_signed_ns == pytest.approx(signed, abs=1e-6)
    assert result.launch_skew_ns == pytest.approx(0.4, abs=1e-6)
    assert result.drift_ns_per_lap == pytest.approx(0.0, abs=1e-6)


def test_collapse():
    # Edges stop after 12 laps of a 200 ns record
    t, nodes = ring(1.0, 0.99, 0.2, end=200, stop=2.3 + 96.5)
    result = analyse(t, nodes, VDD, RELEASE)
    assert result.laps == 12
    assert result.collapsed

    t, nodes = ring(1.0, 0.99, 0.2, end=170)
    assert analyse(t, nodes, VDD, RELEASE, min_laps=21).collapsed
    assert not analyse(t, nodes, VDD, RELEASE, min_laps=20).collapsed


def test_too_short_a_record_fails():
    t, nodes = ring(1.0, 1.0, 0.2, end=19)
    with pytest.raises(WaveformError, match="two complete laps"):
        analyse(t, nodes, VDD, RELEASE)
    with pytest.raises(WaveformError, match="outside"):
        analyse(t, nodes, VDD, 20e-9)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_cli_defaults_from_environment(tmp_path, monkeypatch, capsys):
    t, nodes = ring(1.0, 0.99, 0.2, end=170)
    write(tmp_path / "ring.txt", t, nodes)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert main(["--release", "2n"]) == 0
    figures = dict(line.split(" = ") for line in
                   capsys.readouterr().out.splitlines())
    assert list(figures) == ["period_ns", "launch_skew_ns",
                             "launch_skew_signed_ns", "drift_ns_per_lap",
                             "laps", "collapsed"]
    assert float(figures["period_ns"]) == pytest.approx(8.0, abs=1e-5)
    assert figures["laps"] == "20"
    assert figures["collapsed"] == "0"


def test_cli_release_counts_from_the_first_row(tmp_path, capsys):
    # The same ring recorded from 3 us on, as a bench that settles its bias
    # first writes it
    t, nodes = ring(1.0, 0.99, 0.2, end=170)
    write(tmp_path / "ring.txt", t + 3e-6, nodes)
    assert main([str(tmp_path / "ring.txt"), "--vdd", "1.2",
                 "--release", "2n"]) == 0
    figures = dict(line.split(" = ") for line in
                   capsys.readouterr().out.splitlines())
    assert float(figures["launch_skew_signed_ns"]) == pytest.approx(0.25,
                                                                    abs=1e-5)
    assert figures["laps"] == "20"

    assert main([str(tmp_path / "ring.txt"), "--vdd", "1.2",
                 "--release", "3.002u"]) == 1
    assert "outside the record" in capsys.readouterr().err


def test_cli_fails_on_bad_input(tmp_path, monkeypatch, capsys):
    t, nodes = ring(1.0, 0.99, 0.2, end=170)
    path = tmp_path / "ring.txt"
    write(path, t, nodes)
    text = path.read_text().replace("v(n5)", "v(n9)")
    path.write_text(text)
    assert main([str(path), "--vdd", "1.2", "--release", "2n"]) == 1
    assert "missing column v(n5)" in capsys.readouterr().err

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(["--vdd", "1.2", "--release", "2n"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_cli_exit_code(tmp_path):
    path = tmp_path / "ring.txt"
    path.write_text("")
    run = subprocess.run([sys.executable, "-m", "measure.ring", str(path),
                          "--vdd", "1.2", "--release", "2n"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "empty file" in run.stderr
    assert run.stdout == ""
