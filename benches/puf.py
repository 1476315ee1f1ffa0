#!/usr/bin/env python3
# ============================================================================
# puf.py                 Whole-macro bench from the pins
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import puf as puf_measure          # noqa: E402
from measure.waveform import WaveformError      # noqa: E402

# ----------------------------------------------------------------------------
# Timing, one challenge a run
# ----------------------------------------------------------------------------
T_EN     = 10e-9        # EN low while the supplies come up clears the logic
T_FALL   = 1500e-9      # the bias settles within 1.4 us of EN at every corner
T_RISE   = 2000e-9
T_STOP   = 2300e-9      # outputs are read 250 ns after CLK rises
T_POWER  = (1300e-9, 2300e-9)  # one whole cycle, reset and evaluation
EDGE     = 1e-9
THRESH   = 16
MINUTES  = 30

LEVELS  = ["spice/ring_stage.sp", "spice/delay_array.sp", "spice/tap_buffer.sp",
           "spice/phase_gen.sp", "spice/ocpuf.sp"]
LOGIC   = "build/logic/lap_counter.sp"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI    = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FOOTER  = "@n.xdut.xarray.xs0.xc0.xmf.nsg13_lv_nmos[delvto]"

# The run starts from zero (uic), because the operating point of the whole
# macro needs gmin and source stepping at ss_cold and can stall for minutes.
# The whole macro stops on 'timestep too small' at ngspice's default
# truncation tolerance, so the first try tightens it. A run that still
# stops is repeated once with a tighter reltol as well.
OPTIONS = ["method=gear trtol=1", "method=gear trtol=1 reltol=1e-4"]


class BenchError(Exception):
    pass


def challenges(path=ROOT / "tests/cases/challenges.txt"):
    words = [line.split("#")[0].strip() for line in path.read_text().splitlines()]
    values = [int(word, 16) for word in words if word]
    if not values or any(value >= 1 << 24 for value in values):
        raise BenchError(f"{path}: expected 24-bit hex challenges")
    return values


def typical_header(text, keep_mismatch=True):
    """The typical corner's header, with the seed of the given one."""
    mismatch = r"\2" if keep_mismatch else ""
    rules = [
        (r"(cornerMOS[lh]v\.lib mos_)[a-z]+(_mismatch)?$", r"\1tt" + mismatch),
        (r"(cornerRES\.lib res_)[a-z]+(_mismatch)?$", r"\1typ" + mismatch),
        (r"(cornerCAP\.lib cap_)[a-z]+(_mismatch)?$", r"\1typ" + mismatch),
        (r"(cornerHBT\.lib hbt_)[a-z]+(_mismatch)?$", r"\1typ" + mismatch),
        (r"(cornerDIO\.lib dio_)\w+$", r"\1tt"),
        (r"^\.temp .*$", ".temp 27"),
        (r"^\.param vdd=.*$", ".param vdd=1.2"),
        (r"^\.param vddd=.*$", ".param vddd=1.2"),
    ]
    lines = text.splitlines()
    for pattern, replacement in rules:
        hits = [i for i, line in enumerate(lines) if re.search(pattern, line)]
        if not hits:
            raise BenchError(f"header has no line matching {pattern}")
        for i in hits:
            lines[i] = re.sub(pattern, replacement, lines[i])
    if not any(line.startswith(".option seed=") for line in lines):
        raise BenchError("header carries no seed")
    return "\n".join(lines) + "\n"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4e} {v}" for t, v in points) + ")"


def deck(header, netlist, word, vdd, vddd, options):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    clk = [(0, vdd), (T_FALL, vdd), (T_FALL + EDGE, 0), (T_RISE, 0), (T_RISE + EDGE, vdd)]

    out = [f"* OCPUF whole macro, challenge {word:06x}", "",
           "* " + "=" * 76, "* Include", "* " + "=" * 76,
           f".include {header}", f".include {netlist}",
           f".include {pdk}/{STDCELL}", f".include {ROOT / LOGIC}"]
    out += [f".include {ROOT / level}" for level in LEVELS]

    # Pins through source resistance, with board decoupling on the supplies
    out += ["", "* " + "=" * 76, "* Sources", "* " + "=" * 76,
            f"vdda  vdda_pin 0 {vdd}", "rdda  vdda_pin vdda 1", "cdda  vdda 0 1n",
            f"vddd  vddd_pin 0 {vddd}", "rddd  vddd_pin vddd 1", "cddd  vddd 0 1n",
            f"ven   en_pin 0 {pwl([(0, 0), (T_EN, 0), (T_EN + EDGE, vdd)])}", "ren   en_pin en 1k",
            f"vclk  clk_pin 0 {pwl(clk)}", "rclk  clk_pin clk 200"]
    for bit in range(24):
        level = vdd if word >> bit & 1 else 0
        out += [f"vch{bit} chal{bit}_pin 0 {level}", f"rch{bit} chal{bit}_pin chal{bit} 1k"]
    for bit in range(9):
        level = vddd if THRESH >> bit & 1 else 0
        out += [f"vth{bit} thresh{bit}_pin 0 {level}", f"rth{bit} thresh{bit}_pin thresh{bit} 1k"]

    pins = ("vdda 0 vddd 0 en clk " + " ".join(f"chal{b}" for b in range(24)) + " "
            + " ".join(f"thresh{b}" for b in range(9)) + " resp overflow "
            + " ".join(f"count{b}" for b in range(9)))
    out += ["", "* " + "=" * 76, "* DUT", "* " + "=" * 76, "xdut " + pins + " ocpuf"]
    out += [f"cl_{name} {name} 0 10f" for name in ["resp", "overflow"] + [f"count{b}" for b in range(9)]]

    probes = (["v(clk)"] + [f"v(xdut.n{k})" for k in range(8)]
              + ["v(xdut.lapclk)", "v(resp)", "v(overflow)"]
              + [f"v(count{b})" for b in range(9)]
              + ["v(xdut.halt)", "v(xdut.smp)", "v(xdut.rst)", "i(vdda)", "i(vddd)"])
    out += ["", "* " + "=" * 76, "* Analysis", "* " + "=" * 76,
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"option {options}", "save " + " ".join(probes),
            f"tran 0.2n {T_STOP:.4e} 0 2n uic", "wrdata puf.txt " + " ".join(probes),
            f"print {FOOTER}", ".endc", ".end"]
    return "\n".join(out) + "\n"


def rename(wave):
    """Probe names onto the names that the measurement expects."""
    mapping = {f"v(xdut.n{k})": f"v(n{k})" for k in range(8)}
    mapping.update({"v(xdut.lapclk)": "v(lapclk)", "v(xdut.halt)": "v(halt)",
                    "v(xdut.smp)": "v(smp)", "v(xdut.rst)": "v(rst)"})
    return {mapping.get(name, name): values for name, values in wave.items()}


def simulate(folder, header_text, word, vdd, vddd):
    """One challenge; returns its cycle, its power and the retries needed."""
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = Path(pdk, "ihp-sg13g2/libs.tech/ngspice/osdi")
    (folder / ".spiceinit").write_text("".join(f"osdi '{osdi / name}'\n" for name in OSDI))
    (folder / "header.spice").write_text(header_text)

    for attempt, options in enumerate(OPTIONS):
        text = deck(folder / "header.spice", os.environ["SIGNOFF_NETLIST"], word, vdd, vddd, options)
        (folder / "puf.sp").write_text(text)
        with open(folder / "ngspice.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "puf.sp"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=MINUTES * 60)
        log_text = (folder / "ngspice.log").read_text(errors="replace")
        stopped = "timestep too small" in log_text.lower()
        if done.returncode == 0 and not stopped and not re.search(r"(?i)\berror\b", log_text):
            break
        if not stopped or attempt == len(OPTIONS) - 1:
            raise BenchError(f"ngspice failed in {folder}, see ngspice.log")
        (folder / f"ngspice_try{attempt + 1}.log").write_text(log_text)

    footer = re.findall(rf"^{re.escape(FOOTER)}\s*=\s*(\S+)", log_text, re.M)
    if len(footer) != 1:
        raise BenchError(f"{folder}: no mismatch draw of the stage 0 footer in the log")
    wave = puf_measure.load(folder / "puf.txt", rename=rename)
    cycle, = puf_measure.evaluate(wave, vdd=vdd, vddd=vddd, thresh=THRESH)
    power = puf_measure.power_uw(wave, vdd=vdd, vddd=vddd, t_start=T_POWER[0], t_end=T_POWER[1])
    return cycle, power, attempt, float(footer[0])


def run_set(folder, header_text, words, vdd, vddd):
    """All challenges at one corner, one ngspice run each, side by side."""
    with ThreadPoolExecutor(len(words)) as pool:
        jobs = [pool.submit(simulate, folder / f"challenge_{k}", header_text, word, vdd, vddd)
                for k, word in enumerate(words)]
        results = [job.result() for job in jobs]
    cycles, powers, retries, footers = zip(*results)
    if len(set(footers)) != 1:
        raise BenchError(f"{folder}: the challenges drew different mismatch")
    return list(cycles), sum(powers) / len(powers), sum(retries), footers[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--nominal", action="store_true",
                        help="no mismatch: every challenge runs to the halt")
    nominal = parser.parse_args().nominal

    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]:
        if name not in os.environ:
            raise BenchError(f"{name} is not set")
    if not (ROOT / LOGIC).exists():
        raise BenchError(f"{LOGIC} is missing; run make netlist first")

    words = challenges()
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if nominal and "_mismatch" in header_text:
        raise BenchError("the nominal run was given a header with mismatch")

    cycles, power, retries, footer = run_set(work / corner, header_text, words, vdd, vddd)
    print(puf_measure.report(cycles, power_uw=power))
    print(f"halted = {sum(c.count == THRESH + 1 and c.overflow for c in cycles)}")
    print(f"simulator_retries = {retries}")
    if nominal:
        return

    # Golden responses from the same seed at the typical corner
    if corner == "tt":
        golden, golden_footer = cycles, footer
    else:
        golden, _, golden_retries, golden_footer = run_set(
            work / "golden_tt", typical_header(header_text), words, 1.2, 1.2)
        print(f"golden_accepted = {sum(c.accepted for c in golden)}")
        print(f"golden_errors = {sum(c.error for c in golden)}")
        print(f"golden_retries = {golden_retries}")
    flips = puf_measure.flips([(c.resp, c.accepted) for c in golden],
                              [(c.resp, c.accepted) for c in cycles])
    print(f"flips = {flips}")
    print(f"footer_dvth_mv = {footer * 1e3:.5g}")
    print(f"same_draw = {int(footer == golden_footer)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, subprocess.TimeoutExpired) as error:
        print(f"puf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
