# ============================================================================
# test_logic_bench.py          Figures and failures of the logic bench
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("logic_bench", REPO / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


# ----------------------------------------------------------------------------
# Log figures
# ----------------------------------------------------------------------------

def test_reads_the_one_figure_line():
    log = "FAIL 12.000 ns  COUNT = 3, expected 4\nchecks = 900\nfailures = 12\n"
    assert logic.read_figure(log, "failures", "log") == 12
    assert logic.read_figure(log, "checks", "log") == 900


@pytest.mark.parametrize("log", [
    "checks = 900\n",
    "failures = 1\nfailures = 0\n",
    "failures = 1x\n",
    "failures = -2\n",
    "failures =\n",
    "",
])
def test_missing_repeated_or_garbled_figure_fails(log):
    with pytest.raises(logic.BenchError):
        logic.read_figure(log, "failures", "log")


# ----------------------------------------------------------------------------
# Testbench runs
# ----------------------------------------------------------------------------

def bench_with(monkeypatch, tmp_path, text):
    testbench = tmp_path / "probe_tb.sv"
    if text is not None:
        testbench.write_text(text)
    monkeypatch.setitem(logic.TESTBENCHES, "probe", (testbench, [], ["failures"]))
    return logic.run("probe", "rtl", tmp_path)


def test_run_reads_a_testbench_verdict(monkeypatch, tmp_path):
    figures, _ = bench_with(monkeypatch, tmp_path,
                            'module probe_tb; initial $display("failures = 7"); endmodule\n')
    assert figures == {"failures": 7}


@pytest.mark.parametrize("text", [
    None,
    "module probe_tb; initial $display(\"failures = 0\") endmodule\n",
    'module probe_tb; initial begin $display("failures = 0"); $display("failures = 0"); end endmodule\n',
    'module probe_tb; initial $display("no verdict"); endmodule\n',
    'module probe_tb; initial $fatal(1, "model could not read its parameters"); endmodule\n',
])
def test_missing_broken_or_silent_testbench_fails(monkeypatch, tmp_path, text):
    with pytest.raises(logic.BenchError):
        bench_with(monkeypatch, tmp_path, text)
