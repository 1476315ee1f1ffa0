# ============================================================================
# test_routed_netlist.py Pin order and names of the routed netlist
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from test_lap_counter import LAP_COUNTER_PINS, spice_lines

REPO = Path(__file__).resolve().parents[1]
SCRIPT = REPO / "scripts" / "routed_netlist.py"
CASE = REPO / "tests" / "cases" / "routed_counter.cdl"

PINS = LAP_COUNTER_PINS


def rename(text, tmp_path):
    source = tmp_path / "routed.cdl"
    source.write_text(text)
    output = tmp_path / "lap_counter.sp"
    done = subprocess.run([sys.executable, str(SCRIPT), str(source), "-o", str(output)],
                          capture_output=True, text=True)
    return done, output


def test_macro_pin_order_and_names(tmp_path):
    done, output = rename(CASE.read_text(), tmp_path)
    assert done.returncode == 0, done.stderr
    lines = spice_lines(output)
    assert lines[0].split() == [".subckt", "lap_counter"] + PINS
    assert lines[-1] == ".ends lap_counter"
    instances = {line.split()[0]: line.split()[1:] for line in lines[1:-1]}
    assert instances["Xclkbuf_0_lapclk"] == ["clknet_0_lapclk", "lapclk", "vddd", "vssd",
                                             "sg13g2_buf_4"]
    assert instances["Xinput12"] == ["net11", "thresh0", "vddd", "vssd", "sg13g2_buf_1"]
    assert instances["Xlap_gray\\[0\\]$_DFFE_PN0N_"] == [
        "lap_gray\\[0\\]", "clknet_0_lapclk", "_001_", "lap_run", "vddd", "vssd",
        "sg13g2_dfrbpq_1"]
    assert instances["Xoutput30"][0] == "halt"
    assert len(instances) == 5


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace(" taps[7]", ""), "lacks taps7"),
    (lambda text: text.replace(" VSS\n", " VSS scan_in\n", 1), "has scan_in"),
    (lambda text: text.replace("taps[5]", "taps[1]"), "one macro name"),
    (lambda text: text.replace("net61", "count3"), "inner net count3"),
    (lambda text: text.replace(".SUBCKT lap_counter", ".SUBCKT lap_counter_top"), "not lap_counter"),
    (lambda text: text + ".SUBCKT spare A VDD VSS\n.ENDS spare\n", "one .subckt"),
    (lambda text: text.replace(".ENDS lap_counter\n", ""), "no single .ends"),
    (lambda text: text.replace("Xinput12", "Rinput12"), "not a cell instance"),
    (lambda text: text.replace("thresh[8]", "thresh<8>"), "cannot name pin"),
], ids=["missing-pin", "extra-pin", "merged-pins", "inner-clash", "other-top", "two-subckts",
        "no-ends", "not-a-cell", "bad-bus"])
def test_bad_netlist_fails(tmp_path, damage, message):
    text = damage(CASE.read_text())
    assert text != CASE.read_text()
    done, output = rename(text, tmp_path)
    assert done.returncode != 0
    assert message in done.stderr
    assert not output.exists()


def test_missing_netlist_fails(tmp_path):
    output = tmp_path / "lap_counter.sp"
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "missing.cdl"), "-o",
                           str(output)], capture_output=True, text=True)
    assert done.returncode != 0
    assert "cannot read" in done.stderr
    assert not output.exists()
