# ============================================================================
# ring.py                Ring pulse widths, period and skew
# ============================================================================

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure.waveform import (WaveformError, crossings, format_figures, load,
                              number, signoff_file, signoff_vdd)

STAGES      = 8
NODES       = [f"v(n{k})" for k in range(STAGES)]
TAIL        = 0.2       # fraction of the record after release that must toggle
MIN_LAPS    = 2


@dataclass
class Ring:
    """Edge passages and pulse widths per node (seconds), figures in ns."""
    edge_a: list
    edge_b: list
    width_ab: list
    width_ba: list
    period_ns: float
    launch_skew_signed_ns: float
    drift_ns_per_lap: float
    laps: int
    collapsed: bool

    @property
    def launch_skew_ns(self):
        return abs(self.launch_skew_signed_ns)

    def figures(self):
        return {
            "period_ns":             self.period_ns,
            "launch_skew_ns":        self.launch_skew_ns,
            "launch_skew_signed_ns": self.launch_skew_signed_ns,
            "drift_ns_per_lap":      self.drift_ns_per_lap,
            "laps":                  self.laps,
            "collapsed":             self.collapsed,
        }


# ----------------------------------------------------------------------------
# Edges and widths
# ----------------------------------------------------------------------------

def node_edges(t, v, level, a_rising, t_release):
    """Passages of edge A and edge B at one node after the release.

    The sequence starts with the first passage of A, so a B that reaches
    the node before A (n4 to n7 in the first lap) is left out.
    """
    rising = crossings(t, v, level, "rising", start=t_release)
    falling = crossings(t, v, level, "falling", start=t_release)
    edge_a, edge_b = (rising, falling) if a_rising else (falling, rising)
    if edge_a.size == 0:
        return edge_a, edge_b[:0]

    # Crossings of one node alternate in direction, so after the first A
    # every B is the next crossing after an A.
    return edge_a, edge_b[edge_b > edge_a[0]]


def widths(edge_a, edge_b):
    """w_AB and w_BA per lap at one node."""
    width_ab = edge_b - edge_a[:edge_b.size]
    width_ba = edge_a[1:] - edge_b[:edge_a.size - 1]
    return width_ab, width_ba


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def analyse(t, nodes, vdd, t_release, min_laps=MIN_LAPS):
    """Ring figures from the eight node voltages of a run released once."""
    if len(nodes) != STAGES:
        raise WaveformError(f"{len(nodes)} nodes, expected {STAGES}")
    if not t[0] <= t_release < t[-1]:
        raise WaveformError(f"release at {t_release * 1e9:.3f} ns is outside "
                            f"the record")
    level = vdd / 2

    # Edge A falls at even nodes and rises at odd ones
    edge_a, edge_b, width_ab, width_ba = [], [], [], []
    for k, v in enumerate(nodes):
        a, b = node_edges(t, v, level, k % 2 == 1, t_release)
        ab, ba = widths(a, b)
        edge_a.append(a)
        edge_b.append(b)
        width_ab.append(ab)
        width_ba.append(ba)

    # Period
    laps = max(edge_a[0].size - 1, 0)
    if laps < 1:
        raise WaveformError("edge A passes n0 fewer than twice after the "
                            "release, so there is no period")
    period_ns = float(np.mean(np.diff(edge_a[0]))) * 1e9

    # Launch skew
    if min(w.size for w in width_ab + width_ba) == 0:
        raise WaveformError("the first lap is not complete at every node")
    skew_ns = (min(w[0] for w in width_ab) - min(w[0] for w in width_ba)) * 1e9

    # Drift of the narrower pulse
    complete = min(w.size for w in width_ab)
    if complete < 2:
        raise WaveformError("fewer than two complete laps, so there is no "
                            "drift")
    narrowest = np.min([w[:complete] for w in width_ab], axis=0)
    drift = np.polyfit(np.arange(complete), narrowest, 1)[0] * 1e9

    # Collapse
    tail_start = t_release + (1 - TAIL) * (t[-1] - t_release)
    toggling = any(crossings(t, v, level, start=tail_start).size
                   for v in nodes)
    collapsed = not toggling or laps < min_laps

    return Ring(edge_a, edge_b, width_ab, width_ba, period_ns,
                float(skew_ns), float(drift), laps, collapsed)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.ring",
        description="Period, launch skew and drift of a free-running ring.")
    parser.add_argument("file", nargs="?",
                        help="wrdata table (default $SIGNOFF_DIR/ring.txt)")
    parser.add_argument("--vdd", type=number,
                        help="ring supply in V (default $SIGNOFF_VDD)")
    parser.add_argument("--release", type=number, required=True,
                        help="time from the first row of the record to the "
                             "release, in s")
    parser.add_argument("--min-laps", type=int, default=MIN_LAPS,
                        help="fewer laps than this count as collapsed")
    args = parser.parse_args(argv)

    try:
        path = args.file or signoff_file("ring.txt")
        vdd = args.vdd if args.vdd is not None else signoff_vdd()
        record = load(path, ["time"] + NODES)
        t = record["time"]
        ring = analyse(t, [record[name] for name in NODES], vdd,
                       t[0] + args.release, args.min_laps)
        text = format_figures(ring.figures())
    except WaveformError as error:
        print(f"measure.ring: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
