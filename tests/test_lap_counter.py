# ============================================================================
# test_lap_counter.py          Lap counter netlist and testbench tests
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
STDCELL = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"

LAP_COUNTER_PINS = (
    ["lapclk", "smp", "clr", "en"]
    + [f"thresh{k}" for k in range(9)]
    + [f"taps{k}" for k in range(8)]
    + ["halt", "resp", "overflow"]
    + [f"count{k}" for k in range(9)]
    + ["vddd", "vssd"]
)


def run(command, **options):
    return subprocess.run(command, cwd=REPO, capture_output=True, text=True, **options)


def spice_lines(path):
    """Logical lines of a SPICE file, continuations joined, comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+"):
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    return lines


def kit_cells():
    cells = {}
    for line in (STDCELL / "spice" / "sg13g2_stdcell.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cells[words[1]] = words[2:]
    return cells


def read_verdict(log):
    failures = re.search(r"^failures = (\d+)$", log, re.MULTILINE)
    unknown = re.search(r"^unknown_outputs = (\d+)$", log, re.MULTILINE)
    assert failures and unknown, f"testbench printed no verdict:\n{log}"
    return int(failures.group(1)), int(unknown.group(1))


# ----------------------------------------------------------------------------
# Synthesised and routed lap counter
# ----------------------------------------------------------------------------

OUTPUT_PINS = ("Q", "Q_N", "X", "Y", "L_HI", "L_LO")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("logic")
    result = run(["make", "--no-print-directory", f"BUILD={build}", "synth", "netlist"])
    assert result.returncode == 0, result.stdout + result.stderr
    return build


@pytest.fixture(scope="module")
def routed(built):
    """Pins of every instance of the routed counter, and the instance on each net's driver."""
    cells = kit_cells()
    instances, drivers = [], {}
    for line in spice_lines(built / "lap_counter.sp")[1:-1]:
        words = line.split()
        pins = dict(zip(cells[words[-1]], words[1:-1]))
        instances.append((words[-1], pins))
        for pin, net in pins.items():
            if pin in OUTPUT_PINS:
                drivers[net] = (words[-1], pins)
    return instances, drivers


def origin(net, drivers):
    """The net behind every buffer that lies between a driver and net."""
    while net in drivers and re.fullmatch(r"sg13g2_buf_\d+", drivers[net][0]):
        net = drivers[net][1]["A"]
    return net


def test_subckt_pin_order(built):
    lines = spice_lines(built / "lap_counter.sp")
    assert lines[0].split() == [".subckt", "lap_counter"] + LAP_COUNTER_PINS
    assert lines[-1] == ".ends lap_counter"


def test_netlist_uses_kit_cells(built):
    cells = kit_cells()
    lines = spice_lines(built / "lap_counter.sp")[1:-1]
    assert len(lines) > 20
    for line in lines:
        words = line.split()
        assert words[0][0] in "xX", line
        assert words[-1] in cells, line
        assert len(words) == len(cells[words[-1]]) + 2, line
        assert words[-3:-1] == ["vddd", "vssd"], line


def test_halt_comes_from_a_flip_flop(routed):
    _, drivers = routed
    cell, pins = drivers[origin("halt", drivers)]
    assert cell.startswith("sg13g2_dfr"), cell
    assert origin(pins["CLK"], drivers) == "lapclk"


def test_capture_reads_counter_flip_flops(routed):
    instances, drivers = routed
    flops = [pins for cell, pins in instances if "CLK" in pins]
    counter_outputs = {pins["Q"] for pins in flops if origin(pins["CLK"], drivers) == "lapclk"}
    captured = [origin(pins["D"], drivers) for pins in flops
                if origin(pins["CLK"], drivers) == "smp"
                and drivers.get(pins["D"], ("",))[0] != "sg13g2_tiehi"]
    assert len(captured) == 10
    assert origin("halt", drivers) in captured
    assert set(captured) <= counter_outputs


# ----------------------------------------------------------------------------
# Icarus testbench
# ----------------------------------------------------------------------------

def simulate(tmp_path, sources, *defines):
    binary = tmp_path / "lap_counter_tb.vvp"
    compiled = run(["iverilog", "-g2012", "-Wno-timescale", *defines, "-o", str(binary),
                    "tests/logic/lap_counter_tb.sv", *map(str, sources)])
    assert compiled.returncode == 0, compiled.stderr
    simulated = run(["vvp", "-n", str(binary)], timeout=300)
    assert simulated.returncode == 0, simulated.stderr
    return simulated.stdout


def test_rtl_testbench(tmp_path):
    log = simulate(tmp_path, [REPO / "rtl" / "lap_counter.sv"])
    assert read_verdict(log) == (0, 0), log


def test_gate_level_testbench(tmp_path, built):
    models = [STDCELL / "verilog" / "sg13g2_stdcell.v", STDCELL / "verilog" / "sg13g2_udp.v"]
    log = simulate(tmp_path, [built / "lap_counter.v", *models], "-DGATE_LEVEL")
    assert read_verdict(log) == (0, 0), log
