#!/usr/bin/env python3
# ============================================================================
# model.py               Model fit at a corner and its records
# ============================================================================

import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

# This file's own folder comes first on the path and would shadow the model
# package, so the project's root takes its place
ROOT = Path(__file__).resolve().parents[1]
sys.path[0] = str(ROOT)
sys.path.insert(1, str(ROOT / "benches"))

from corner_header import HeaderError, typical_header   # noqa: E402
from measure.waveform import WaveformError               # noqa: E402
from model import decks, fit                             # noqa: E402
from model.decks import ROLES, TERMS                     # noqa: E402

RECORDS    = ROOT / "build" / "model" / "ocpuf_records"
PAIRS      = 3_000_000
THRESH     = 16
DIES       = 20
CHALLENGES = 1024


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Block simulations
# ----------------------------------------------------------------------------

def branch(folder, header_text, netlist, vdd, corner, temp, positions):
    """Nominal fit of one corner, then its Monte Carlo stage draws."""
    nominal = fit.fit_corner(folder, header_text, netlist, vdd, corner, temp, positions)
    mismatch = Path(folder).resolve() / "mismatch.spice"
    mismatch.write_text(header_text)
    setup = dataclasses.replace(nominal.setup, header=mismatch)
    tf, tr, widths, terms, run = decks.draw_runs(setup, (nominal.tf + nominal.tr) / 2,
                                                 nominal.tf, "draws")
    nominal.add("draws", run)
    return nominal, {"fall": tf, "rise": tr, "widths": widths, "terms": terms}


def run_branches(jobs):
    return fit.side_by_side({name: (lambda arguments=arguments: branch(*arguments))
                             for name, arguments in jobs.items()})


def check(nominal, draws):
    """The linear model against one corner's draws."""
    per_chain = decks.DRAW_LENGTH - decks.DRAW_FIRST
    gaps = fit.draw_gaps(per_chain, decks.DRAW_CHAINS, draws["widths"],
                         decks.DRAW_FIRST - 1)
    return fit.model_check({"fall": draws["fall"], "rise": draws["rise"]}, gaps,
                           draws["terms"], nominal.sens, nominal.grid, nominal.tables)


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def records(arguments, wanted):
    """Run the model's records; {name: value} of its printed lines."""
    if not RECORDS.is_file():
        raise BenchError(f"{RECORDS} is not built (make model)")
    command = [str(RECORDS)] + arguments
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {process.returncode}:\n{output}")
    table = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            table[match.group(1)] = float(match.group(2))
    missing = [name for name in wanted if name not in table]
    if missing:
        raise BenchError(f"the records printed no {', '.join(missing)}:\n{output}")
    return table, usage.ru_utime + usage.ru_stime


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def nominal_figures(nominal, prefix=""):
    figures = {
        "tf_ns":                 nominal.tf * fit.NS,
        "tr_ns":                 nominal.tr * fit.NS,
        "pass_high_chain_ns":    nominal.pass_high * fit.NS,
        "pass_low_chain_ns":     nominal.pass_low * fit.NS,
        "pass_high_misfits":     nominal.misfits["high"],
        "pass_low_misfits":      nominal.misfits["low"],
        "d0_fall_fit_rms_ps":    nominal.table_rms["fall"] * 1e12,
        "d0_rise_fit_rms_ps":    nominal.table_rms["rise"] * 1e12,
        "launch_a_ns":           nominal.launch[0] * fit.NS,
        "launch_b_ns":           nominal.launch[1] * fit.NS,
        "linearity_footer_delvto": nominal.linearity,
        "switch_point_v":        nominal.noise["switch_v"],
        "noise_band_mv":         nominal.noise["noise_band_v"] * 1e3,
        "noise_from_1khz_mv":    nominal.noise["noise_all_v"] * 1e3,
        "slope_fall_v_per_ns":   nominal.slopes["fall"] / fit.NS,
        "slope_rise_v_per_ns":   nominal.slopes["rise"] / fit.NS,
        "jitter_fall_ps":        nominal.jitter["fall"] * 1e12,
        "jitter_rise_ps":        nominal.jitter["rise"] * 1e12,
        "rppd_noise_ratio":      nominal.noise["checks"]["rppd"],
        "rsil_noise_ratio":      nominal.noise["checks"]["rsil"],
        "vbn_v":                 nominal.setup.bias["vbn"],
    }
    return {prefix + name: value for name, value in figures.items()}


def term_table(nominal, residual):
    """Shares of a stage's tf - tr and of a ring's dT, term by term."""
    stage = fit.shares(fit.skew_coefficients(nominal.sens), nominal.sigmas, *residual)
    ring = fit.shares(fit.ring_coefficients(nominal.sens), nominal.sigmas, *residual)
    lines = [f"# Terms of the model at {nominal.corner}: sigma of the role's mean (SI), "
             f"sensitivities of tf and tr (ns per unit), share of the variance of a "
             f"stage's tf - tr and of a ring's dT",
             "# The previous footer's ring share is counted in the footer's row",
             f"{'role':<10} {'term':<7} {'sigma':>11} {'sens_fall':>12} {'sens_rise':>12} "
             f"{'share_stage':>12} {'share_ring':>11}"]
    figures = {}
    for role in ROLES:
        for term in TERMS:
            key = (role, term)
            ring_share = ring.get(key, 0.0)
            lines.append(f"{role:<10} {term:<7} {nominal.sigmas[key]:>11.4g} "
                         f"{nominal.sens['fall', role, term] * fit.NS:>12.5g} "
                         f"{nominal.sens['rise', role, term] * fit.NS:>12.5g} "
                         f"{stage[key]:>12.5f} {ring_share:>11.5f}")
            figures[f"share_stage_{role}_{term}"] = stage[key]
            if key in ring:
                figures[f"share_ring_{role}_{term}"] = ring[key]
    lines.append(f"{'residual':<18} {'':>11} {'':>12} {'':>12} "
                 f"{stage['residual']:>12.5f} {ring['residual']:>11.5f}")
    figures["share_stage_residual"] = stage["residual"]
    figures["share_ring_residual"] = ring["residual"]
    return lines, figures


def correlations(nominal, typical, residual, residual_typical, draws, draws_typical):
    """Correlations of a stage's tf - tr and a ring's dT between tt and the
    corner, from the model and from the draws."""
    figures = {}
    figures["corr_stage_model"] = fit.model_correlation(
        fit.skew_coefficients(typical.sens), fit.skew_coefficients(nominal.sens),
        nominal.sigmas, residual_typical, residual)
    figures["corr_ring_model"] = fit.model_correlation(
        fit.ring_coefficients(typical.sens), fit.ring_coefficients(nominal.sens),
        nominal.sigmas, residual_typical, residual)
    skew = draws["fall"] - draws["rise"]
    skew_typical = draws_typical["fall"] - draws_typical["rise"]
    r = np.corrcoef(skew_typical, skew)[0, 1]
    low, high = fit.fisher_interval(r, len(skew))
    figures.update(corr_stage_draws=r, corr_stage_draws_low=low, corr_stage_draws_high=high)
    r, low, high, count = fit.ring_correlation(skew_typical, skew, decks.DRAW_CHAINS)
    figures.update(corr_ring_draws=r, corr_ring_draws_low=low, corr_ring_draws_high=high,
                   ring_windows=count)
    return figures


def show(figures):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        elif not np.isfinite(value):
            raise BenchError(f"{name} is {value}")
        else:
            print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                 "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_SEED"]:
        if name not in os.environ:
            raise BenchError(f"{name} is not set")
    work = Path(os.environ["SIGNOFF_DIR"]).resolve()
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ["SIGNOFF_SEED"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if "_mismatch" not in header_text:
        raise BenchError("the header carries no mismatch libraries")

    # Both corners side by side, tt with the array's cell positions
    jobs = {"tt": (work / "tt", typical_header(header_text), netlist, 1.2, "tt", 27, True)}
    if corner != "tt":
        jobs[corner] = (work / corner, header_text, netlist, vdd, corner, temp, False)
    results = run_branches(jobs)
    typical, draws_typical = results["tt"]
    nominal, draws = results[corner]

    # Same draws at both corners
    if corner != "tt":
        for role in ROLES:
            for term in TERMS:
                if not np.array_equal(draws["terms"][role][term],
                                      draws_typical["terms"][role][term]):
                    raise BenchError(f"the tt draws of {role} {term} differ from the corner's")

    # Draws as printed, one row a stage
    for name, (_, drawn) in results.items():
        columns = {"tf_ns": drawn["fall"] * fit.NS, "tr_ns": drawn["rise"] * fit.NS,
                   "input_width_ns": drawn["widths"] * fit.NS}
        columns.update({f"{role}_{term}": drawn["terms"][role][term]
                        for role in ROLES for term in TERMS})
        np.savetxt(work / f"draws_{name}.csv", np.column_stack(list(columns.values())),
                   delimiter=",", fmt="%.6e", header=",".join(columns), comments="")

    # Linear model against the draws, and the parameter files
    checks = {name: check(*results[name]) for name in results}
    residual = {name: (value["residual_fall"], value["residual_rise"])
                for name, value in checks.items()}
    paths = {}
    for name, (fitted, _) in results.items():
        values, comments = fit.corner_values(fitted, typical, residual[name])
        comments.append(f"Residuals from {len(draws['fall'])} Monte Carlo stage draws, "
                        f"seed {seed}")
        paths[name] = work / f"params_{name}.txt"
        fit.write_params(paths[name], values, comments)
        fit.read_params(paths[name])

    # Records
    figures = {}
    arguments = [f"+enroll={paths['tt']}", f"+corner={paths[corner]}", f"+seed={seed}",
                 f"+thresh={THRESH}"]
    table, records_cpu = records(arguments + [f"+pairs={PAIRS}"], ["ber", "discard_pct"])
    figures["ber"] = table.pop("ber")
    figures["discard_pct"] = table.pop("discard_pct")
    figures.update({f"records_{name}": value for name, value in table.items()})
    if corner == "tt":
        table, cpu = records(arguments + [f"+dies={DIES}", f"+challenges={CHALLENGES}"],
                             ["inter_hd", "ones"])
        records_cpu += cpu
        figures["inter_hd"] = table.pop("inter_hd")
        figures["ones"] = table.pop("ones")
        figures.update({f"uniqueness_{name}": value for name, value in table.items()})

    # Fit and check
    figures.update(nominal_figures(nominal))
    values = fit.read_params(paths[corner])
    for name in ["pass_high_ns", "pass_low_ns", "jitter_ns", "residual_fall_ns",
                 "residual_rise_ns"]:
        figures[name] = values[name]
    figures.update({f"{name}": value for name, value in checks[corner].items()
                    if name.startswith("explained")})
    figures["draws"] = len(draws["fall"])
    figures["draw_width_min_ns"] = draws["widths"].min() * fit.NS
    if corner != "tt":
        figures.update(nominal_figures(typical, "tt_"))
        values = fit.read_params(paths["tt"])
        for name in ["residual_fall_ns", "residual_rise_ns"]:
            figures[f"tt_{name}"] = values[name]
        figures.update({f"tt_{name}": value for name, value in checks["tt"].items()
                        if name.startswith("explained")})

    # Designer's term table
    lines, shares = term_table(nominal, residual[corner])
    figures.update(shares)
    if corner != "tt":
        figures.update(correlations(nominal, typical, residual[corner], residual["tt"],
                                    draws, draws_typical))
        lines += [f"# {name} = {value:.5g}" for name, value in figures.items()
                  if name.startswith("corr_")]
    (work / "term_table.txt").write_text("\n".join(lines) + "\n")

    # Cost
    parts = {}
    for fitted, _ in results.values():
        for part, runs in fitted.runs.items():
            spent = parts.setdefault(part, [0.0, 0])
            spent[0] += sum(run.cpu_s for run in runs)
            spent[1] += sum(run.iterations for run in runs)
    for part, (cpu, _) in parts.items():
        figures[f"cpu_{part}_s"] = cpu
    figures["cpu_records_s"] = records_cpu
    figures["cpu_s"] = sum(cpu for cpu, _ in parts.values())
    figures["newton_iterations"] = sum(count for _, count in parts.values())
    show(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, HeaderError, WaveformError, decks.SimulationError,
            fit.FitError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
