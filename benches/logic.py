#!/usr/bin/env python3
# ============================================================================
# logic.py               Icarus runs of the lap counter testbenches
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
TIMEOUT_S = 900

# Testbench, the sources it adds, and the figures it must print
TESTBENCHES = {
    "model": (ROOT / "tests/logic/lap_counter_model_tb.sv", [ROOT / "rtl/ocpuf_model.sv"], ["failures"]),
    "stimulus": (ROOT / "tests/logic/lap_counter_tb.sv", [], ["failures", "unknown_outputs"]),
}
VIEWS = {
    "rtl": ([ROOT / "rtl/lap_counter.sv"], []),
    "gates": ([ROOT / "build/logic/lap_counter.v", MODELS / "sg13g2_stdcell.v", MODELS / "sg13g2_udp.v"],
              ["-DGATE_LEVEL"]),
}


class BenchError(RuntimeError):
    pass


def read_figure(log, name, where):
    """The value of the one line 'name = N' of a testbench log."""
    found = re.findall(rf"^{re.escape(name)} = (\d+)\s*$", log, re.M)
    if len(found) != 1:
        raise BenchError(f"{where}: expected one line '{name} = N', found {len(found)}")
    return int(found[0])


def run(bench, view, work):
    testbench, extra, names = TESTBENCHES[bench]
    sources, defines = VIEWS[view]
    sources = [testbench, *sources, *extra]
    where = f"{bench} testbench on the {view}"
    for source in sources:
        if not source.exists():
            raise BenchError(f"{where}: {source} is missing (the gates come from make synth)")

    image = work / f"{bench}_{view}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", *defines, "-o", str(image),
                               *map(str, sources)], capture_output=True, text=True, cwd=ROOT)
    (work / f"{bench}_{view}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{where}: iverilog failed\n{compiled.stderr.strip()}")

    # The model reads its parameter files by paths from the project's root
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=ROOT,
                               timeout=TIMEOUT_S)
    log = simulated.stdout + simulated.stderr
    (work / f"{bench}_{view}.log").write_text(log)
    if simulated.returncode != 0:
        raise BenchError(f"{where}: vvp exited with {simulated.returncode}\n{log[-2000:]}")
    return {name: read_figure(log, name, where) for name in names}, log


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic/sim"))
    work.mkdir(parents=True, exist_ok=True)

    failures = 0
    unknown = []
    for bench in TESTBENCHES:
        for view in VIEWS:
            figures, log = run(bench, view, work)
            failures += figures["failures"]
            if "unknown_outputs" in figures:
                unknown.append(figures["unknown_outputs"])
            for line in log.splitlines():
                if line.startswith("FAIL") or line.startswith("cycles = "):
                    print(f"{bench} {view}: {line}", file=sys.stderr)
            print(f"{bench} {view}: failures = {figures['failures']}", file=sys.stderr)

    # The reset test is the hand-made testbench's opening sequence
    print(f"failures = {failures}")
    print(f"unknown_outputs = {max(unknown)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
