#!/usr/bin/env python3
# ============================================================================
# model_whatif.py        Error rate with model terms scaled
# ============================================================================

import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
RECORDS = ROOT / "build" / "model" / "ocpuf_records"
PAIRS   = 300_000
THRESH  = 16

# Case name, {parameter pattern: factor}. Only sigmas, residuals and the
# jitter are scaled; sensitivities and nominal delays stay as fitted, so a
# case reads as the same cell with that device drawn larger or smaller.
OTHERS = r"sigma_(switch|pmos|leaf_n|leaf_p|mid_n|mid_p|root_n|root_p)_\w+"
CASES = [
    ("as fitted",                 {}),
    ("switch sigma x0.7",         {r"sigma_switch_(delvto|factuo)": 0.7}),
    ("switch sigma x0.5",         {r"sigma_switch_(delvto|factuo)": 0.5}),
    ("PMOS sigmas x0.5",          {r"sigma_pmos_\w+": 0.5}),
    ("footer sigma x0.7",         {r"sigma_footer_(delvto|factuo)": 0.7}),
    ("no residual",               {r"residual_\w+_ns": 0.0}),
    ("no jitter",                 {r"jitter_ns": 0.0}),
    ("footer and switch only",    {r"sigma_(pmos|leaf_n|leaf_p|mid_n|mid_p|root_n|root_p)_\w+": 0.0,
                                   r"residual_\w+_ns": 0.0, r"jitter_ns": 0.0}),
    ("footer and PMOS only",      {r"sigma_(switch|leaf_n|leaf_p|mid_n|mid_p|root_n|root_p)_\w+": 0.0,
                                   r"residual_\w+_ns": 0.0, r"jitter_ns": 0.0}),
    ("footer and residual only",  {OTHERS: 0.0, r"jitter_ns": 0.0}),
    ("footer only",               {OTHERS: 0.0, r"residual_\w+_ns": 0.0, r"jitter_ns": 0.0}),
]
SCALED = re.compile(r"^(sigma_\w+|residual_\w+_ns|jitter_ns)(\s*=\s*)(\S+)", re.M)


class WhatIfError(Exception):
    pass


# ----------------------------------------------------------------------------
# Parameters and records
# ----------------------------------------------------------------------------

def scaled(text, factors):
    def replace(match):
        value = float(match.group(3))
        for pattern, factor in factors.items():
            if re.fullmatch(pattern, match.group(1)):
                value *= factor
        return f"{match.group(1)}{match.group(2)}{value:.9g}"
    return SCALED.sub(replace, text)


def records(enroll, corner, seed, thresh, pairs):
    command = [str(RECORDS), f"+enroll={enroll}", f"+corner={corner}", f"+seed={seed}",
               f"+thresh={thresh}", f"+pairs={pairs}"]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise WhatIfError(f"{' '.join(command)} exited with {done.returncode}")
    table = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    for name in ["ber", "ber_point", "discard_pct", "accepted_pairs"]:
        if name not in table:
            raise WhatIfError(f"the records printed no {name}")
    return {name: float(value) for name, value in table.items()}


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="folder of one model bench run")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--pairs", type=int, default=PAIRS)
    parser.add_argument("--thresh", type=int, nargs="+", default=[THRESH])
    arguments = parser.parse_args()

    if not RECORDS.is_file():
        raise WhatIfError(f"{RECORDS} is not built (make model)")
    corners = sorted(path.stem[len("params_"):] for path in arguments.run.glob("params_*.txt"))
    corner = [name for name in corners if name != "tt"] or ["tt"]
    if "tt" not in corners or len(corner) != 1:
        raise WhatIfError(f"{arguments.run} holds no single pair of parameter files")
    corner = corner[0]
    enroll_text = (arguments.run / "params_tt.txt").read_text()
    corner_text = (arguments.run / f"params_{corner}.txt").read_text()

    print(f"# Model records at {corner} from {arguments.run}, seed {arguments.seed}, "
          f"{arguments.pairs} accepted pairs a case")
    print(f"{'case':<28} {'thresh':>6} {'ber':>10} {'ber_point':>10} {'discard_pct':>11}")
    with tempfile.TemporaryDirectory() as folder:
        enroll, at_corner = Path(folder, "enroll.txt"), Path(folder, "corner.txt")
        cases = [(name, factors, THRESH) for name, factors in CASES]
        cases += [("as fitted", {}, thresh) for thresh in arguments.thresh if thresh != THRESH]
        for name, factors, thresh in cases:
            enroll.write_text(scaled(enroll_text, factors))
            at_corner.write_text(scaled(corner_text, factors))
            table = records(enroll, at_corner, arguments.seed, thresh, arguments.pairs)
            print(f"{name:<28} {thresh:>6} {table['ber']:>10.2e} {table['ber_point']:>10.2e} "
                  f"{table['discard_pct']:>11.1f}")


if __name__ == "__main__":
    try:
        main()
    except (WhatIfError, OSError, ValueError) as error:
        print(f"model_whatif: {error}", file=sys.stderr)
        sys.exit(1)
