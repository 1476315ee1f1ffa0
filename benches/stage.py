#!/usr/bin/env python3
# ============================================================================
# stage.py               Ring stages over many mismatch draws
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corner_header import HeaderError, typical_header  # noqa: E402
import ngspice_run                                      # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

CHAINS  = 6             # chains run side by side in one deck
LENGTH  = 12            # stages a chain: drive, measured, load
MINUTES = 10
LEVELS  = ["spice/tap_buffer.sp"]

# Wiring of a ring node in the drawn array, which the schematic ring_stage
# lacks: 20.4 fF on every node n0 to n7 in the extraction of delay_array
# (datasheet, section Layout). The tree's inner wiring, 3.4 to
# 4.1 fF a node there, is left out.
NODE_WIRE = 20.4e-15

# The chains switch in step, 48 footers at each position against 8 or 16 in
# the ring, and their kick through the footers' gate-drain capacitance moves
# VBN on the bias's own 1.9 pF by a drift common to every chain at a position
# (OCPUF design failures, "The draws' shared bias"). The bench holds VBN.
HOLD    = 1e-9

# Input pulse, launched from the operating point. A chain's pulse narrows by
# the stages' tf - tr, and at ss_cold a 12 ns source left one stage's input
# too short a rest, so its rise came out 1.5 ns off the regression (OCPUF
# design failures, "The draws' narrowing pulse at ss_cold"). 16 ns is 4.5 tf
# there.
T_RISE  = 3e-9
WIDTH   = 16e-9
EDGE    = 0.5e-9
PER_STAGE = 3.2e-9      # time a chain is given for each stage, slowest corner
T_TAIL  = 2e-9

# Devices whose threshold draw is read, path of challenge 0
FOOTER  = "xc0.xmf"
SWITCH  = "xc0.xmn"
LOAD_P  = "xc0.xmp"
GATES   = ["xmux.xl0.xn", "xmux.xl0.xp", "xmux.xm0.xn", "xmux.xm0.xp",
           "xmux.xr0.xn", "xmux.xr0.xp"]


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def measured():
    """(chain, stage) of every stage whose delays are used."""
    return [(chain, stage) for chain in range(CHAINS) for stage in range(2, LENGTH)]


def node(chain, index):
    return f"c{chain}n{index}"


def stage_name(chain, stage):
    return f"xs{chain}_{stage}"


def probe(chain, stage, device):
    kind = "pmos" if device.endswith("p") else "nmos"
    return f"@n.{stage_name(chain, stage)}.{device}.nsg13_lv_{kind}[delvto]"


def probes():
    names = []
    for chain in range(CHAINS):
        names.append(probe(chain, 1, FOOTER))
        for stage in range(2, LENGTH):
            names += [probe(chain, stage, device)
                      for device in [FOOTER, SWITCH, LOAD_P] + GATES]
    return names


def stop_time():
    return T_RISE + WIDTH + LENGTH * PER_STAGE + T_TAIL


def deck(header, netlist, vdd):
    half = vdd / 2
    pulse = (f"pwl(0 0 {T_RISE:.4g} 0 {T_RISE + EDGE:.4g} {vdd} "
             f"{T_RISE + WIDTH:.4g} {vdd} {T_RISE + WIDTH + EDGE:.4g} 0)")
    lines = [f"* Ring stages in {CHAINS} chains of {LENGTH}, challenge 0", "",
             f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    lines += [
        "",
        f"vdda vdda 0 {vdd}",
        f"ven  en   0 {vdd}",
        f"vrsb rstb 0 {vdd}",
        f"vev  ev   0 {vdd}",
        "vlow low  0 0",
        f"vin  in_pin 0 {pulse}",
        "xbias en vbn vdda 0 ctat_bias",
        f"chold vbn 0 {HOLD:.3g}",
    ]

    # Chains
    loaded = []
    for chain in range(CHAINS):
        lines.append(f"rin{chain} in_pin {node(chain, 0)} 200")
        for stage in range(1, LENGTH + 1):
            lines.append(f"{stage_name(chain, stage)} {node(chain, stage - 1)} "
                         f"{node(chain, stage)} vbn low low low ev vdda 0 ring_stage")
            lines.append(f"xtap{chain}_{stage} {node(chain, stage)} "
                         f"a{chain}_{stage} t{chain}_{stage} vdda 0 tap_pair")
            lines.append(f"cw{chain}_{stage} {node(chain, stage)} 0 {NODE_WIRE:.4g}")
        loaded += [node(chain, stage) for stage in range(1, LENGTH)]

    # Reset devices of the ring, all off
    for group in range(len(loaded) // 8):
        nodes = " ".join(loaded[8 * group:8 * group + 8])
        lines.append(f"xinj{group} {nodes} low rstb low vdda 0 edge_injector")

    # Analysis
    lines += [".control", "set num_threads=1", "option method=gear klu",
              "save " + " ".join(f"v({node(chain, index)})" for chain in range(CHAINS)
                                 for index in range(LENGTH))]
    lines.append(f"tran 0.05n {stop_time():.4g} 0 0.25n")
    for chain in range(CHAINS):
        for index in range(LENGTH):
            for edge in ["rise", "fall"]:
                lines.append(f"meas tran {edge[0]}{chain}_{index} "
                             f"when v({node(chain, index)})={half:.6g} {edge}=1")
    lines += [f"print {name}" for name in probes()]
    lines += ["rusage totiter", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Run and read
# ----------------------------------------------------------------------------

def simulate(folder, header_text, netlist, vdd):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    ngspice_run.spiceinit(folder)
    (folder / "header.spice").write_text(header_text)
    (folder / "stage.sp").write_text(deck(folder / "header.spice", netlist, vdd))
    done = subprocess.run(["ngspice", "-b", "stage.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=MINUTES * 60)
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if re.search(r"measure .* out of interval", log):
        raise BenchError(f"an edge never reached the end of a chain in {folder}")
    if done.returncode != 0 or re.search(r"(?i)\berror\b|timestep too small", log):
        raise BenchError(f"ngspice failed in {folder}")
    return log


def values(log, names):
    """{name: value} of lines 'name = value' in an ngspice log, one each."""
    try:
        return ngspice_run.printed(log, names)
    except ValueError as error:
        raise BenchError(str(error)) from None


def read(log):
    """Edge times of every node and threshold draws of every probe."""
    edges = [f"{edge}{chain}_{index}" for chain in range(CHAINS)
             for index in range(LENGTH) for edge in "rf"]
    draws = [name.lower() for name in probes()]
    return values(log, edges), values(log, draws)


def delays(edges, chain, stage):
    """tf and tr of a stage from the edges of its input and output nodes.

    Stages alternate between falling first and rising first, so each edge
    pair is checked for order as well.
    """
    before, after = stage - 1, stage
    tf = edges[f"f{chain}_{after}"] - edges[f"r{chain}_{before}"]
    tr = edges[f"r{chain}_{after}"] - edges[f"f{chain}_{before}"]
    if tf <= 0 or tr <= 0:
        raise BenchError(f"stage {stage} of chain {chain}: an output edge comes "
                         f"before its input edge (tf {tf:.3g}, tr {tr:.3g})")
    return tf, tr


def table(log):
    """Rows of tf, tr and draws (V) of every measured stage."""
    edges, draws = read(log)
    rows = []
    for chain, stage in measured():
        tf, tr = delays(edges, chain, stage)
        own = [draws[probe(chain, stage, device).lower()]
               for device in [FOOTER, SWITCH, LOAD_P] + GATES]
        previous = draws[probe(chain, stage - 1, FOOTER).lower()]
        rows.append([tf, tr, own[0], previous] + own[1:])
    return np.array(rows)


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def share(y, *columns):
    """Share of the variance of y that a linear fit on the columns explains.

    Adjusted for the number of columns, so that a regressor of pure noise
    scores near zero rather than near p / n.
    """
    y = np.asarray(y, dtype=float)
    count = len(y)
    if count < len(columns) + 3:
        raise BenchError(f"{count} draws are too few for {len(columns)} regressors")
    if y.var() == 0:
        raise BenchError("the delays do not vary between draws")
    design = np.column_stack([np.ones(count)] + [np.asarray(c, dtype=float) for c in columns])
    fit, *_ = np.linalg.lstsq(design, y, rcond=None)
    residual = y - design @ fit
    return 1 - (residual.var() / (count - len(columns) - 1)) / (y.var() / (count - 1))


def pairs():
    """Disjoint pairs of draws from different chains, as row indices."""
    rows = {key: row for row, key in enumerate(measured())}
    return [(rows[(chain, stage)], rows[(chain + 1, stage)])
            for chain in range(0, CHAINS - 1, 2) for stage in range(2, LENGTH)]


def sign_changes(skew, skew_typical, couples):
    """Pairs whose difference of tf - tr changes sign between the two runs."""
    skew = np.asarray(skew)
    skew_typical = np.asarray(skew_typical)
    if skew.shape != skew_typical.shape:
        raise BenchError("the corner and typical runs have different draws")
    first, second = np.array(couples).T
    corner = np.sign(skew[first] - skew[second])
    typical = np.sign(skew_typical[first] - skew_typical[second])
    if not (corner.all() and typical.all()):
        raise BenchError("a pair of draws has exactly equal skews")
    return int(np.sum(corner != typical))


def figures(rows):
    tf, tr, footer, previous = rows[:, 0], rows[:, 1], rows[:, 2], rows[:, 3]
    switch, load_p, gates = rows[:, 4], rows[:, 5], rows[:, 6:]
    skew = tf - tr

    # Gates, switch and PMOS scored beyond both footers. Scored alone, the gates
    # pick up their chance correlation with the footer draws, which is as large
    # as their real share in 60 draws.
    both = share(skew, footer, previous)
    gate_n, gate_p = gates[:, 0::2].sum(axis=1), gates[:, 1::2].sum(axis=1)

    # dT of a ring adds the eight stages with alternating signs, and each
    # stage's skew shares the previous stage's footer with its neighbour, so
    # the eight neighbour pairs of the ring subtract their covariance.
    chains = (skew - skew.mean()).reshape(CHAINS, LENGTH - 2)
    neighbours = (chains[:, :-1] * chains[:, 1:]).mean()
    dt_variance = 8 * skew.var(ddof=1) - 16 * neighbours
    return {
        "tf_ns":               tf.mean() * 1e9,
        "tr_ns":               tr.mean() * 1e9,
        "tf_sigma_pct":        100 * tf.std(ddof=1) / tf.mean(),
        "skew_sigma_ns":       skew.std(ddof=1) * 1e9,
        "dt_sigma_ns":         np.sqrt(dt_variance) * 1e9,
        "footer_share":        share(skew, footer),
        "footer_share_both":   both,
        "tg_share":            share(skew, footer, previous, gate_n, gate_p) - both,
        "switch_share":        share(skew, footer, previous, switch) - both,
        "pmos_share":          share(skew, footer, previous, load_p) - both,
        "footer_dvt_mean_mv":  footer.mean() * 1e3,
        "footer_dvt_sigma_mv": footer.std(ddof=1) * 1e3,
        "draws":               len(rows),
    }


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                 "SIGNOFF_CORNER"]:
        if name not in os.environ:
            raise BenchError(f"{name} is not set")
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if "_mismatch" not in header_text:
        raise BenchError("the header carries no mismatch libraries")

    # The corner and, away from typical, the same draws at typical
    runs = {corner: (header_text, vdd)}
    if corner != "tt":
        runs["tt"] = (typical_header(header_text), 1.2)
    logs = {name: simulate(work / name, text, netlist, level)
            for name, (text, level) in runs.items()}
    rows = {name: table(log) for name, log in logs.items()}

    result = figures(rows[corner])
    if corner != "tt":
        drawn = rows[corner][:, 2:]
        if not np.array_equal(drawn, rows["tt"][:, 2:]):
            worst = np.abs(drawn - rows["tt"][:, 2:]).max() * 1e3
            raise BenchError(f"the typical run drew other mismatch ({worst:.3g} mV apart)")
        skew = rows[corner][:, 0] - rows[corner][:, 1]
        skew_typical = rows["tt"][:, 0] - rows["tt"][:, 1]
        result["sign_changes"] = sign_changes(skew, skew_typical, pairs())
        result["sign_pairs"] = len(pairs())
        result["skew_correlation"] = np.corrcoef(skew, skew_typical)[0, 1]

    np.savetxt(work / "draws.csv", rows[corner], delimiter=",", fmt="%.6e",
               header="tf,tr,footer,previous_footer,switch,pmos," + ",".join(GATES))
    for name, number in result.items():
        print(f"{name} = {number:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, HeaderError, subprocess.TimeoutExpired) as error:
        print(f"stage bench failed: {error}", file=sys.stderr)
        sys.exit(1)
