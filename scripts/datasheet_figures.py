#!/usr/bin/env python3
# ============================================================================
# datasheet_figures.py   Datasheet figures from sign-off run folders
# ============================================================================

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "scripts")]

from measure import puf as puf_measure                  # noqa: E402
from measure import waveform                            # noqa: E402
from model_tables import TableError, term_rows          # noqa: E402

CORNERS       = ["tt", "ss_cold", "ff_hot", "ss_cold_bcs", "ff_hot_wcs"]
THRESH        = 16
PERIOD_LIMITS = (5.0, 25.0)
BER_LIMIT     = 1e-4
DISCARD_LIMIT = 45.0
WORST_CORNER  = "ff_hot_wcs"
SIZE          = (640 / 90, 400 / 90)
DPI           = 90

# The histogram runs far above THRESH so that the counts past it show.
# The race is the same up to the halt, so apart from the jitter draws the
# counts at or below THRESH are those of a run at THRESH.
HISTOGRAM_THRESH = 511

# Rows of a ring bench record start 50 ns before the release
RING_RELEASE = 50e-9
RING_SPAN_NS = 60

# The outputs of a puf cycle are read this long after CLK rises
READ_DELAY = puf_measure.READ_DELAY

AGREEMENT_LINE = re.compile(r"puf bench: challenge ([0-9a-f]{6}), model (\d+) laps, "
                            r"transistors (\d+)")
HISTOGRAM_LINE = re.compile(r"enroll_(collapsed|running) (\d+) = (\d+)")


class FigureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FigureError(f"{path}: cannot read ({error.strerror})") from None


def printed(text, name, source):
    """The one value printed as 'name = value'."""
    values = re.findall(rf"^\s*{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise FigureError(f"{source}: {name} printed {len(values)} times, expected once")
    try:
        return float(values[0])
    except ValueError:
        raise FigureError(f"{source}: {name} = {values[0]} is not a number") from None


def operating_point(header):
    """(temperature in C, supply in V) that a run's header.spice sets."""
    text = read(header)
    temps = re.findall(r"^\.temp\s+(\S+)\s*$", text, re.M | re.I)
    supplies = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if len(temps) != 1 or len(supplies) != 1:
        raise FigureError(f"{header}: expected one .temp and one .param vdd line")
    try:
        return float(temps[0]), float(supplies[0])
    except ValueError:
        raise FigureError(f"{header}: unreadable temperature or supply") from None


def run_folders(folder):
    folders = sorted(path for path in Path(folder).glob("*") if path.is_dir())
    if not folders:
        raise FigureError(f"{folder}: no run")
    return folders


def period_points(folder):
    """[(run name, temperature, supply, period in ns)] of a ring bench's runs."""
    points = []
    for run in run_folders(folder):
        temp, vdd = operating_point(run / "header.spice")
        log = run / "command.log"
        points.append((run.name, temp, vdd, printed(read(log), "period_ns", log)))
    return points


def corner_of(run_name):
    """Corner of a run folder such as ss_cold_vdd_1.08 or tt_sample_2."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if re.fullmatch(rf"{corner}_(vdd|sample|temp)_.*", run_name):
            return corner
    raise FigureError(f"{run_name}: no known corner")


def agreement_counts(log):
    """[(challenge, model laps, transistor laps)] of a puf bench log at tt."""
    text = read(log)
    pairs = []
    for line in text.splitlines():
        if not line.startswith("puf bench: challenge"):
            continue
        match = AGREEMENT_LINE.fullmatch(line.strip())
        if not match:
            raise FigureError(f"{log}: garbled count line: {line.strip()}")
        pairs.append((match.group(1), int(match.group(2)), int(match.group(3))))
    if not pairs:
        raise FigureError(f"{log}: no model and transistor counts")
    accepted = printed(text, "accepted", log)
    if accepted != len(pairs):
        raise FigureError(f"{log}: {len(pairs)} count lines for {accepted:g} accepted challenges")
    return pairs


def histogram(text, source):
    """Enrollment counts that the records print with +histogram.

    Returns ({count: collapsed runs}, {count: runs that did not collapse}).
    """
    bins = {"collapsed": {}, "running": {}}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("enroll_") or line.startswith("enroll_evaluations"):
            continue
        match = HISTOGRAM_LINE.fullmatch(line)
        if not match:
            raise FigureError(f"{source}: garbled histogram line: {line}")
        kind, count, runs = match.group(1), int(match.group(2)), int(match.group(3))
        if count in bins[kind]:
            raise FigureError(f"{source}: count {count} printed twice")
        bins[kind][count] = runs
    total = printed(text, "enroll_evaluations", source)
    found = sum(bins["collapsed"].values()) + sum(bins["running"].values())
    if found != total or total == 0:
        raise FigureError(f"{source}: histogram holds {found} of {total:g} evaluations")
    return bins["collapsed"], bins["running"]


# Terms of the term table gathered into the figure's bars
GROUPS = [
    ("footer threshold",  lambda role, term: role == "footer" and term == "delvto"),
    ("footer, other",     lambda role, term: role == "footer"),
    ("previous footer",   lambda role, term: role == "previous"),
    ("switch",            lambda role, term: role == "switch"),
    ("PMOS",              lambda role, term: role == "pmos"),
    ("select tree",       lambda role, term: re.fullmatch(r"(leaf|mid|root)_[np]", role)),
    ("residual",          lambda role, term: role == "residual"),
]


def term_groups(path):
    """{group: share of a stage's variance of tf - tr} of a term_table.txt."""
    try:
        rows = term_rows(Path(path))
    except (TableError, ValueError) as error:
        raise FigureError(str(error)) from None
    except OSError as error:
        raise FigureError(f"{path}: cannot read ({error.strerror})") from None
    shares = {name: 0.0 for name, _ in GROUPS}
    for role, term, stage, _ in rows:
        group = next((name for name, member in GROUPS if member(role, term)), None)
        if group is None:
            raise FigureError(f"{path}: unknown role {role}")
        shares[group] += stage
    if "residual" not in [row[0] for row in rows]:
        raise FigureError(f"{path}: no residual row")
    total = sum(shares.values())
    if abs(total - 1.0) > 0.01:
        raise FigureError(f"{path}: shares add up to {total:.4f}")
    return shares


# ----------------------------------------------------------------------------
# Model records
# ----------------------------------------------------------------------------

def records(binary, arguments, wanted):
    command = [str(binary)] + [str(argument) for argument in arguments]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=1800)
    except OSError as error:
        raise FigureError(f"{binary}: cannot run ({error.strerror}); make model") from None
    source = " ".join(command)
    if result.returncode != 0:
        raise FigureError(f"{source} exited with {result.returncode}:\n"
                          f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout, {name: printed(result.stdout, name, source) for name in wanted}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(figure, path, sources):
    """Write the PNG, which names its generator and its run folders."""
    text = ", ".join(str(source) for source in sources)
    figure.savefig(path, dpi=DPI, metadata={
        "Software": "scripts/datasheet_figures.py",
        "Description": f"Generated by scripts/datasheet_figures.py from {text}"})
    pyplot().close(figure)


def period_figure(sweep, corners, out):
    plt = pyplot()
    swept = period_points(sweep)
    marked = period_points(corners)
    figure, axis = plt.subplots(figsize=SIZE)
    colours = {}
    for vdd in sorted({point[2] for point in swept}):
        line = sorted((temp, period) for _, temp, supply, period in swept if supply == vdd)
        drawn = axis.plot(*zip(*line), marker="o", ms=3, label=f"tt, {vdd:.2f} V")
        colours[vdd] = drawn[0].get_color()
    markers = dict(zip(CORNERS, "sv^Dd"))
    for name, temp, vdd, period in marked:
        corner = corner_of(name)
        axis.plot(temp, period, linestyle="none", marker=markers[corner], ms=6, mfc="none",
                  color=colours.get(vdd, "black"))
    for corner in CORNERS:
        axis.plot([], [], linestyle="none", marker=markers[corner], mfc="none", color="grey",
                  label=f"{corner} (CI)")
    for limit in PERIOD_LIMITS:
        axis.axhline(limit, color="red", lw=0.8, ls="--")
        axis.text(-40, limit + 0.3, f"{limit:g} ns", color="red", fontsize=7)
    axis.set_ylim(0, PERIOD_LIMITS[1] + 3)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("ring period (ns)")
    axis.set_title("Free-running ring period without mismatch, extracted array")
    axis.legend(ncol=2, fontsize=7, loc="lower right")
    figure.tight_layout()
    save(figure, out, [sweep, corners])
    return swept, marked


def first_laps_figure(record_path, out):
    plt = pyplot()
    temp, vdd = operating_point(record_path.parent / "header.spice")
    nodes = [f"v(n{k})" for k in range(8)]
    record = waveform.load(record_path, ["time"] + nodes)
    t = (record["time"] - record["time"][0] - RING_RELEASE) * 1e9
    keep = (t > -2) & (t < RING_SPAN_NS)
    figure, axes = plt.subplots(8, 1, sharex=True, figsize=SIZE)
    for k, (axis, name) in enumerate(zip(axes, nodes)):
        axis.plot(t[keep], record[name][keep], lw=0.8)
        axis.set_yticks([])
        axis.grid(False)
        axis.set_ylabel(f"n{k}", rotation=0, labelpad=10)
    axes[0].set_title(f"Ring without mismatch at tt, {vdd:g} V, {temp:g} C, extracted array",
                      fontsize=8)
    axes[-1].set_xlabel("time after CLK falls (ns)")
    figure.tight_layout(h_pad=0.1)
    save(figure, out, [record_path.parent])


CYCLE_SIGNALS = [("v(clk)", "CLK"), ("v(xdut.n0)", "n0"), ("v(xdut.n1)", "n1"),
                 ("v(xdut.lapclk)", "LAPCLK"), ("v(xdut.halt)", "HALT")]
COUNT_BITS    = [f"v(count{k})" for k in range(puf_measure.COUNT_BITS)]
NODES         = [f"v(xdut.n{k})" for k in range(puf_measure.STAGES)]


def collapse_cycles(record, vdd, vddd):
    """Accepted cycles of a puf record after the halt cycle, in order.

    Each is (CLK fall, CLK rise, collapse in ns after the fall, laps of
    edge B, COUNT, RESP).
    """
    t = record["time"]
    level = vdd / 2
    falls = waveform.crossings(t, record["v(clk)"], level, "falling")
    rises = waveform.crossings(t, record["v(clk)"], level, "rising")
    if falls.size < 2:
        raise FigureError("the record holds no challenge after the halt cycle")
    ring = {f"v(n{k})": record[name] for k, name in enumerate(NODES)}
    ring["time"] = t
    cycles = []
    for t_fall in falls[1:]:
        later = rises[rises > t_fall]
        if later.size == 0 or later[0] + READ_DELAY > t[-1]:
            raise FigureError(f"the record ends in the cycle at {t_fall * 1e9:.0f} ns")
        t_rise = later[0]
        t_read = t_rise + READ_DELAY

        def bit(name):
            return int(waveform.sample(t, record[name], t_read) >= vddd / 2)

        if bit("v(overflow)"):
            continue
        count = sum(bit(name) << k for k, name in enumerate(COUNT_BITS))
        low, high = (vdd * share for share in puf_measure.BAND)
        _, laps = puf_measure.laps_of_edge_b(t, record["v(xdut.n1)"], (low, level, high),
                                             t_fall, t_rise)
        collapse = puf_measure.collapse_time(ring, t_fall, t_rise, level)
        cycles.append((t_fall, t_rise, collapse, laps, count, bit("v(resp)")))
    if not cycles:
        raise FigureError("no cycle of the record was accepted")
    return cycles


def cycle_figure(sample, which, out):
    plt = pyplot()
    _, vdd = operating_point(sample / "header.spice")
    seeds = re.findall(r"^\.option\b.*\bseed=(\d+)", read(sample / "header.spice"), re.M | re.I)
    if len(seeds) != 1:
        raise FigureError(f"{sample / 'header.spice'}: no mismatch seed")
    seed = int(seeds[0])
    counts = agreement_counts(sample / "command.log")
    path = sample / "tt" / "puf.txt"
    record = waveform.load(path, ["time"] + [name for name, _ in CYCLE_SIGNALS] + NODES
                           + COUNT_BITS + ["v(resp)", "v(overflow)"])
    cycles = collapse_cycles(record, vdd, vdd)
    if len(cycles) != len(counts):
        raise FigureError(f"{path}: {len(cycles)} accepted cycles, the log names {len(counts)}")
    if not 0 <= which < len(cycles):
        raise FigureError(f"{path}: no accepted cycle {which + 1}")
    t_fall, _, collapse, laps, count, resp = cycles[which]
    word, _, transistors = counts[which]
    if transistors != laps:
        raise FigureError(f"{path}: {laps} laps in the waveform, the log gives {transistors}")

    t = (record["time"] - t_fall) * 1e9
    keep = (t > -5) & (t < collapse + 20)
    figure, axes = plt.subplots(len(CYCLE_SIGNALS), 1, sharex=True, figsize=SIZE)
    for axis, (name, label) in zip(axes, CYCLE_SIGNALS):
        axis.plot(t[keep], record[name][keep], lw=0.8)
        axis.set_ylabel(label, rotation=0, labelpad=22)
        axis.set_ylim(-0.1, vdd + 0.2)
        axis.set_yticks([])
        axis.axvline(collapse, color="red", lw=0.6, ls=":")
    axes[0].set_title(f"Transistors, extracted array, tt, seed {seed}, challenge {word}: "
                      f"collapse {collapse:.1f} ns after CLK falls, COUNT = {count}, "
                      f"RESP = {resp}", fontsize=8)
    axes[-1].set_xlabel("time after CLK falls (ns)")
    figure.tight_layout(h_pad=0.1)
    save(figure, out, [sample])
    return word, collapse, count, resp


def histogram_figure(binary, params, logs, dies, seed, out):
    plt = pyplot()
    text, figures = records(binary, [f"+enroll={params}", f"+corner={params}",
                                     f"+pairs={dies * 1024}", f"+thresh={HISTOGRAM_THRESH}",
                                     f"+seed={seed}", "+histogram"], ["dies"])
    collapsed, running = histogram(text, f"records on {params}")
    total = sum(collapsed.values()) + sum(running.values())
    counts = np.array(sorted(collapsed))
    shares = np.array([collapsed[count] for count in counts]) / total

    transistor, halted = [], 0
    for log in logs:
        transistor += [laps for _, _, laps in agreement_counts(log)]
        halted += int(printed(read(log), "halted", log))
    runs = len(transistor) + halted

    figure, axis = plt.subplots(figsize=SIZE)
    axis.bar(counts, shares, width=0.8, color="tab:blue", alpha=0.6,
             label=f"model, {int(figures['dies'])} dies x 1024 challenges")
    if running:
        axis.bar(counts.max() + 2, sum(running.values()) / total, width=0.8, color="tab:grey",
                 label="model, no collapse in the low phase")
    values, numbers = np.unique(transistor, return_counts=True)
    axis.plot(values, numbers / runs, linestyle="none", marker="o", color="tab:orange",
              label=f"transistors, accepted, {len(logs)} seeds x 4 challenges")
    if halted:
        axis.plot(THRESH + 1, halted / runs, linestyle="none", marker="x", color="tab:orange",
                  label="transistors, halted above THRESH")
    axis.axvline(THRESH + 0.5, color="red", lw=0.8, ls="--", label=f"THRESH = {THRESH}")
    axis.set_xlabel("laps of edge B before collapse (COUNT)")
    axis.set_ylabel("share of challenges")
    axis.set_title("Collapse count at tt, model against transistors (extracted array)")
    axis.legend(fontsize=7)
    figure.tight_layout()
    save(figure, out, [params.parent] + [log.parent for log in logs])

    laps = np.repeat(counts, [collapsed[count] for count in counts])
    return {"evaluations": total, "dies": int(figures["dies"]),
            "mean": float(laps.mean()), "median": float(np.median(laps)),
            "at_or_below": float(np.sum(laps <= THRESH) / total),
            "no_collapse": float(sum(running.values()) / total),
            "transistors": sorted(transistor), "halted": halted}


def error_figure(binary, enroll, corner, thresholds, pairs, seed, jobs, out):
    plt = pyplot()

    def one(thresh):
        return records(binary, [f"+enroll={enroll}", f"+corner={corner}", f"+pairs={pairs}",
                                f"+thresh={thresh}", f"+seed={seed}"],
                       ["ber", "ber_point", "discard_pct"])[1]

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        table = list(pool.map(one, thresholds))
    ber = [row["ber"] for row in table]
    point = [row["ber_point"] for row in table]
    discard = [row["discard_pct"] for row in table]

    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogy(thresholds, ber, marker="o", ms=3, color="tab:blue",
                  label="error rate, one-sided 95% bound")
    flipped = [(thresh, value) for thresh, value in zip(thresholds, point) if value > 0]
    if flipped:
        axis.semilogy(*zip(*flipped), ls=":", color="tab:blue", label="error rate, point estimate")
    axis.axhline(BER_LIMIT, color="tab:blue", lw=0.8, ls="--")
    axis.text(thresholds[-1], BER_LIMIT * 1.2, "1e-4", color="tab:blue", fontsize=7, ha="right")
    axis.axvline(THRESH, color="red", lw=0.8, ls="--")
    axis.text(THRESH + 0.3, axis.get_ylim()[0] * 1.5, f"THRESH = {THRESH}", color="red",
              fontsize=7)
    axis.set_xlabel("THRESH")
    axis.set_ylabel("bit error rate of accepted responses")
    right = axis.twinx()
    right.plot(thresholds, discard, marker="s", ms=3, color="tab:orange", label="discard")
    right.axhline(DISCARD_LIMIT, color="tab:orange", lw=0.8, ls="--")
    right.text(thresholds[-1], DISCARD_LIMIT + 1, f"{DISCARD_LIMIT:g}%", color="tab:orange",
               fontsize=7, ha="right")
    right.set_ylim(0, 100)
    right.set_ylabel("discarded challenges (%)")
    right.grid(False)
    lines = axis.get_legend_handles_labels()
    extra = right.get_legend_handles_labels()
    axis.legend(lines[0] + extra[0], lines[1] + extra[1], fontsize=7, loc="center right",
                bbox_to_anchor=(1.0, 0.64))
    axis.set_title(f"Model at {WORST_CORNER} enrolled at tt, {pairs:,} accepted pairs a point, "
                   f"seed {seed}", fontsize=8)
    figure.tight_layout()
    save(figure, out, [enroll.parent, binary])
    return list(zip(thresholds, ber, point, discard))


def terms_figure(folder, sample, out):
    plt = pyplot()
    paths = {corner: folder / f"{corner}_sample_{sample}" / "term_table.txt" for corner in CORNERS}
    shares = {corner: term_groups(path) for corner, path in paths.items()}
    figure, axis = plt.subplots(figsize=SIZE)
    bottom = np.zeros(len(CORNERS))
    for name, _ in GROUPS:
        heights = np.array([shares[corner][name] for corner in CORNERS])
        axis.bar(CORNERS, heights, bottom=bottom, width=0.6, label=name)
        bottom += heights
    axis.set_ylim(0, 1)
    axis.set_ylabel("share of the variance of a stage's tf - tr")
    axis.set_title(f"Mismatch terms of the model fit on the extracted stage, sample {sample}")
    axis.grid(False)
    axis.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.0, 0.5))
    figure.tight_layout()
    save(figure, out, [path.parent for path in paths.values()])
    return shares


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

FIGURES = ["period", "first_laps", "collapse_cycle", "count_histogram", "error_discard",
           "term_shares"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path,
                        help="spec folder of a sign-off run, e.g. build/signoff/ocpuf/spec")
    parser.add_argument("--sweep", type=Path,
                        help="spec folder of make period-sweep, e.g. build/period_sweep/spec")
    parser.add_argument("--records", type=Path, default=ROOT / "build/model/ocpuf_records")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/figures")
    parser.add_argument("--only", nargs="+", choices=FIGURES, default=FIGURES)
    parser.add_argument("--cycle-sample", type=int, default=1,
                        help="puf sample at tt whose cycle is drawn")
    parser.add_argument("--cycle", type=int, default=1,
                        help="accepted cycle of that sample, from 1")
    parser.add_argument("--dies", type=int, default=64, help="dies of the count histogram")
    parser.add_argument("--pairs", type=int, default=1_000_000,
                        help="accepted pairs a threshold of the error figure")
    parser.add_argument("--thresholds", default="4:40:1", help="first:last:step")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    runs = arguments.runs
    out = arguments.out

    def report(name, folders, lines):
        print(f"{name}: read {', '.join(str(folder) for folder in folders)}")
        for line in lines:
            print(f"  {line}")

    if "period" in arguments.only:
        if arguments.sweep is None:
            raise FigureError("the period figure needs --sweep")
        swept, marked = period_figure(arguments.sweep / "ring", runs / "ring",
                                      out / "period_sweep.png")
        report("period_sweep.png", [arguments.sweep / "ring", runs / "ring"],
               [f"{name}: {temp:g} C, {vdd:g} V, {period:.2f} ns"
                for name, temp, vdd, period in swept + marked])

    if "first_laps" in arguments.only:
        record = runs / "free_run" / "tt" / "ring.txt"
        first_laps_figure(record, out / "ring_first_laps.png")
        report("ring_first_laps.png", [record.parent], [])

    if "collapse_cycle" in arguments.only:
        sample = runs / "puf" / f"tt_sample_{arguments.cycle_sample}"
        word, collapse, count, resp = cycle_figure(sample, arguments.cycle - 1,
                                                   out / "puf_cycle.png")
        report("puf_cycle.png", [sample],
               [f"challenge {word}: collapse {collapse:.2f} ns after CLK falls, "
                f"COUNT = {count}, RESP = {resp}"])

    if "count_histogram" in arguments.only:
        params = runs / "model" / "tt_sample_1" / "params_tt.txt"
        logs = sorted((runs / "puf").glob("tt_sample_*/command.log"))
        if not logs:
            raise FigureError(f"{runs / 'puf'}: no puf run at tt")
        found = histogram_figure(arguments.records, params, logs, arguments.dies,
                                 arguments.seed, out / "count_histogram.png")
        report("count_histogram.png", [params.parent] + [log.parent for log in logs],
               [f"model: {found['evaluations']} evaluations on {found['dies']} dies, "
                f"mean {found['mean']:.2f}, median {found['median']:g}, "
                f"{100 * found['at_or_below']:.1f}% at or below {THRESH}, "
                f"{100 * found['no_collapse']:.2f}% without collapse",
                f"transistors: {found['transistors']}, {found['halted']} halted"])

    if "error_discard" in arguments.only:
        first, last, step = (int(part) for part in arguments.thresholds.split(":"))
        folder = runs / "model" / f"{WORST_CORNER}_sample_1"
        table = error_figure(arguments.records, folder / "params_tt.txt",
                             folder / f"params_{WORST_CORNER}.txt",
                             list(range(first, last + 1, step)), arguments.pairs,
                             arguments.seed, arguments.jobs, out / "error_discard.png")
        report("error_discard.png", [folder],
               [f"THRESH {thresh}: ber {ber:.2e} (point {point:.2e}), discard {discard:.1f}%"
                for thresh, ber, point, discard in table])

    if "term_shares" in arguments.only:
        shares = terms_figure(runs / "model", 1, out / "term_shares.png")
        report("term_shares.png", [runs / "model" / f"{corner}_sample_1" for corner in CORNERS],
               [f"{corner}: " + ", ".join(f"{name} {value:.3f}" for name, value in row.items())
                for corner, row in shares.items()])


if __name__ == "__main__":
    try:
        main()
    except (FigureError, waveform.WaveformError) as error:
        print(f"datasheet_figures: {error}", file=sys.stderr)
        sys.exit(1)
