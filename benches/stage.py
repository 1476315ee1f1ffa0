#!/usr/bin/env python3
# ============================================================================
# stage.py               One ring stage over many mismatch draws
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.waveform import WaveformError      # noqa: E402

DRAWS   = 24
MINUTES = 10
LEVELS  = ["spice/ring_stage.sp", "spice/tap_buffer.sp"]
OSDI    = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FOOTER  = "@n.xdut.xc0.xmf.nsg13_lv_nmos[delvto]"

# Edges of the input pulse, after the bias has settled at the operating point
T_RISE  = 20e-9
T_FALL  = 45e-9
T_STOP  = 70e-9


class BenchError(Exception):
    pass


def deck(header, netlist, vdd):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["* One ring stage between two others, challenge 0", "",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    lines += [
        "",
        f"vdda vdda 0 {vdd}",
        f"ven  en   0 {vdd}",
        f"vin  in_pin 0 pwl(0 0 {T_RISE} 0 {T_RISE + 1e-9} {vdd} {T_FALL} {vdd} {T_FALL + 1e-9} 0)",
        "rin  in_pin in 200",
        "vlow low 0 0",
        f"vev  ev 0 {vdd}",
        "xbias en vbn vdda 0 ctat_bias",
        "xdrive in n1 vbn low low low ev vdda 0 ring_stage",
        "xdut   n1 n2 vbn low low low ev vdda 0 ring_stage",
        "xload  n2 n3 vbn low low low ev vdda 0 ring_stage",
        "xtap1  n1 a1 t1 vdda 0 tap_pair",
        "xtap2  n2 a2 t2 vdda 0 tap_pair",
        ".control",
        "set num_threads=1",
        "option method=gear trtol=1",
        "save v(n1) v(n2)",
        f"tran 0.1n {T_STOP} 0 0.5n",
        f"meas tran t1r when v(n1)={vdd / 2} rise=1",
        f"meas tran t2f when v(n2)={vdd / 2} fall=1",
        f"meas tran t1f when v(n1)={vdd / 2} fall=1",
        f"meas tran t2r when v(n2)={vdd / 2} rise=1",
        f"print {FOOTER}",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def value(name, text):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        raise BenchError(f"expected one value of {name}, found {len(found)}")
    return float(found[0])


def draw(folder, header_text, seed, vdd):
    """tf and tr of the selected cell and its footer's threshold draw."""
    folder.mkdir(parents=True, exist_ok=True)
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = Path(pdk, "ihp-sg13g2/libs.tech/ngspice/osdi")
    (folder / ".spiceinit").write_text("".join(f"osdi '{osdi / name}'\n" for name in OSDI))
    header = re.sub(r"^\.option seed=\d+", f".option seed={seed}", header_text, flags=re.M)
    if header == header_text and f".option seed={seed}" not in header_text:
        raise BenchError("the header carries no seed to replace")
    (folder / "header.spice").write_text(header)
    (folder / "stage.sp").write_text(deck(folder / "header.spice", os.environ["SIGNOFF_NETLIST"], vdd))
    done = subprocess.run(["ngspice", "-b", "stage.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=MINUTES * 60)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?i)\berror\b|timestep too small", log):
        raise BenchError(f"ngspice failed in {folder}")
    tf = value("t2f", log) - value("t1r", log)
    tr = value("t2r", log) - value("t1f", log)
    return tf, tr, value(FOOTER, log)


def main():
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_SEED"]:
        if name not in os.environ:
            raise BenchError(f"{name} is not set")
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()

    # Draws of this sample, apart from those of every other sample
    base = 1000 * int(os.environ["SIGNOFF_SEED"])
    rows = np.array([draw(work / f"draw_{k}", header_text, base + k, vdd) for k in range(DRAWS)])
    tf, tr, footer = rows.T
    skew = tf - tr

    # Share of the variance of tf - tr that the footer's threshold explains
    fit = np.polyfit(footer, skew, 1)
    residual = skew - np.polyval(fit, footer)
    share = 1 - residual.var() / skew.var()

    print(f"tf_ns = {tf.mean() * 1e9:.4g}")
    print(f"tr_ns = {tr.mean() * 1e9:.4g}")
    print(f"tf_sigma_pct = {100 * tf.std(ddof=1) / tf.mean():.4g}")
    print(f"skew_sigma_ns = {skew.std(ddof=1) * 1e9:.4g}")
    print(f"footer_share = {share:.4g}")
    print(f"footer_ns_per_mv = {fit[0] * 1e9 / 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveformError, subprocess.TimeoutExpired) as error:
        print(f"stage bench failed: {error}", file=sys.stderr)
        sys.exit(1)
