# ============================================================================
# fit.py                 Model parameters from the block simulations
# ============================================================================

import re
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import decks
from model.decks import ROLES, TERMS

DIRECTIONS = ["fall", "rise"]
STAGES     = 8
CELLS      = 8
NS         = 1e9

# Gap grid of the delay table, in units of the nominal tf; the last point
# stands for an input that has rested since the reset
GRID = [0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.35, 1.5, 1.75, 2.0, 2.5, 3.0, 4.0, 6.0]
SMOOTH = 1e-3           # weight of the second difference against the data

Z95 = 1.959964          # two-sided 95% normal quantile
BOOTSTRAP = 2000


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Sensitivities
# ----------------------------------------------------------------------------

def sensitivities(tf, tr, steps):
    """{(direction, role, term): seconds per unit} from one-sided steps.

    Index 0 of tf and tr is the nominal stage, index i the stage with
    steps[i - 1] applied.
    """
    table = {}
    for index, (role, term, step) in enumerate(steps, 1):
        if step == 0:
            raise FitError(f"zero step for {role} {term}")
        table["fall", role, term] = (tf[index] - tf[0]) / step
        table["rise", role, term] = (tr[index] - tr[0]) / step
    return table


def asymmetry(nominal, plus, minus):
    """(up + down) / (up - down) of a two-sided step: 0 for a straight line."""
    up, down = plus - nominal, minus - nominal
    if up == down:
        raise FitError("a step and its opposite give the same delay")
    return (up + down) / (up - down)


# ----------------------------------------------------------------------------
# Delay against the gap, and the narrowest pulse that passes
# ----------------------------------------------------------------------------

@dataclass
class GapData:
    gaps: dict          # direction: gaps (s) of trailing edges
    delays: dict        # direction: their delays (s)
    settled: dict       # direction: delays (s) of edges whose input had rested
    widths: dict        # +1 high, -1 low: input pulse widths (s)
    passed: dict        # +1, -1: whether the next node switched


def gap_data(events_per_run, first, last):
    """Pool the pulse events of chain runs.

    events_per_run holds, for each run, the rows of decks.pulse_events.
    Stages whose input is node first to node last - 1 are used: their input
    is a ring node driven by a stage, and their output drives a stage.
    """
    data = GapData({d: [] for d in DIRECTIONS}, {d: [] for d in DIRECTIONS},
                   {d: [] for d in DIRECTIONS}, {1: [], -1: []}, {1: [], -1: []})
    behind = {d: [] for d in DIRECTIONS}
    for events in events_per_run:
        for index in range(first, last):
            _, polarity, leading, trailing, _ = events[index]
            _, _, out_leading, out_trailing, _ = events[index + 1]
            if not np.isfinite(trailing):
                break
            width = trailing - leading
            passed = bool(np.isfinite(out_trailing))
            data.widths[polarity].append(width)
            data.passed[polarity].append(passed)
            if not passed:
                break

            # A high input pulse rises first: the leading edge makes the
            # output fall, the trailing edge makes it rise
            lead, trail = ("fall", "rise") if polarity > 0 else ("rise", "fall")
            data.settled[lead].append(out_leading - leading)
            behind[lead].append(width)
            data.gaps[trail].append(width)
            data.delays[trail].append(out_trailing - trailing)
    for table in [data.gaps, data.delays, data.settled, data.widths, data.passed, behind]:
        for key in table:
            table[key] = np.array(table[key])

    # A trailing edge that follows within two delays slows the leading one
    for direction in DIRECTIONS:
        clear = behind[direction] > 2 * np.median(data.settled[direction])
        data.settled[direction] = data.settled[direction][clear]
    for direction in DIRECTIONS:
        if data.gaps[direction].size < 2 or data.settled[direction].size == 0:
            raise FitError(f"too few {direction} edges in the gap runs")
    for polarity in (1, -1):
        if data.passed[polarity].all() or not data.passed[polarity].any():
            raise FitError(f"the gap runs do not bracket the narrowest "
                           f"{'high' if polarity > 0 else 'low'} pulse that passes")
    return data


def threshold(widths, passed):
    """Width that best splits passed from swallowed pulses, and the count
    of pulses on the wrong side of it.

    Every cut between two sorted widths is scored by its misfits; the
    threshold is the middle of the span of the best cuts.
    """
    order = np.argsort(widths)
    widths, passed = np.asarray(widths)[order], np.asarray(passed)[order]
    cuts = (widths[1:] + widths[:-1]) / 2
    misfits = np.array([np.sum(~passed[widths >= cut]) + np.sum(passed[widths < cut])
                        for cut in cuts])
    best = cuts[misfits == misfits.min()]
    return (best.min() + best.max()) / 2, int(misfits.min())


def hat_basis(knots, x):
    """Columns of piecewise-linear interpolation onto knots, flat outside."""
    basis = np.zeros((len(x), len(knots)))
    for column in range(len(knots)):
        unit = np.zeros(len(knots))
        unit[column] = 1
        basis[:, column] = np.interp(x, knots, unit)
    return basis


LAG_FLOOR = 20e-12      # least lag of an output edge behind the input's previous edge


def delay_table(gaps, delays, settled, grid):
    """Delay on grid from trailing edges at their gaps and settled edges.

    Least squares on the knots of grid that lie beyond the smallest gap
    (that gap becomes the first knot), with a light second-difference
    penalty so that a knot without data follows its neighbours. The table
    is flat below the smallest gap, where every pulse is swallowed, except
    where that would put the output edge ahead of the input's previous one.
    """
    grid = np.asarray(grid, dtype=float)
    low = gaps.min()
    knots = np.concatenate([[low], grid[grid > low]])
    x = np.concatenate([np.minimum(gaps, grid[-1]), np.full(settled.size, grid[-1])])
    y = np.concatenate([delays, settled])
    basis = hat_basis(knots, x)
    second = np.diff(np.eye(len(knots)), 2, axis=0) * np.sqrt(SMOOTH * len(x))
    system = np.vstack([basis, second])
    target = np.concatenate([y, np.zeros(len(second))])
    values, *_ = np.linalg.lstsq(system, target, rcond=None)
    values = monotone(values)
    rms = float(np.sqrt(np.mean((basis @ values - y) ** 2)))
    table = np.interp(grid, knots, values)

    # The narrowest pulse that passes can come out with a delay more negative
    # than a shorter gap of the grid allows (-0.74 ns against 0.60 ns of the
    # fall's gap at ff_hot_wcs), so below the smallest gap the output edge is
    # held to follow the input's previous edge.
    below = grid < low
    table[below] = np.maximum(table[below], LAG_FLOOR - grid[below])
    return table, rms


def monotone(values):
    """Closest non-decreasing sequence (pool adjacent violators).

    Near the narrowest pulse that passes, the delay scatters with the depth
    of the pulse, and a free fit can dip; a stage's delay never falls as its
    input rests longer.
    """
    blocks = []
    for value in values:
        blocks.append([value, 1])
        while len(blocks) > 1 and blocks[-2][0] > blocks[-1][0]:
            value, count = blocks.pop()
            blocks[-1] = [(blocks[-1][0] * blocks[-1][1] + value * count) /
                          (blocks[-1][1] + count), blocks[-1][1] + count]
    return np.concatenate([[value] * count for value, count in blocks])


def d0(grid, values, gap):
    """Nominal delay at gap (inf for a rested input), linear, flat outside."""
    gap = np.minimum(np.asarray(gap, dtype=float), grid[-1])
    return np.interp(gap, grid, values)


RESTED_TOLERANCE = 0.03


def rested_delays(tf, tr, grid, tables, tolerance=RESTED_TOLERANCE):
    """Fail unless the sensitivity chain's nominal tf and tr are the delays
    of a rested input in the delay table.

    The sensitivities stand for every edge of the draws and of the model,
    so they must be taken where the table's rested point is. A rise measured
    soon after the stage's own fall is faster, and its terms are not those
    of the draws.
    """
    for direction, delay in [("fall", tf), ("rise", tr)]:
        rested = float(d0(grid, tables[direction], np.inf))
        if not np.isfinite(delay) or not rested > 0 or \
                abs(delay / rested - 1) > tolerance:
            raise FitError(f"the sensitivity chain's nominal {direction} delay "
                           f"({delay * NS:.4g} ns) is not the rested one of the delay "
                           f"table ({rested * NS:.4g} ns)")


# ----------------------------------------------------------------------------
# Positions in the extracted array
# ----------------------------------------------------------------------------

def calibrate(delay, gap, grid, tables):
    """Scale of the chain's delays to the array, and the cells' positions.

    delay and gap are [stage, cell, direction] from the array. Each
    direction's scale makes the mean of the scaled chain delay at the cells'
    gaps equal the array's mean; a position is what a cell adds to it.
    """
    scale, positions = {}, {}
    for column, direction in enumerate(DIRECTIONS):
        expected = d0(grid, tables[direction], gap[:, :, column])
        scale[direction] = float(delay[:, :, column].mean() / expected.mean())
        offset = delay[:, :, column] - scale[direction] * expected
        positions[direction] = (offset - offset.mean()).reshape(STAGES * CELLS)
    return scale, positions


# ----------------------------------------------------------------------------
# Linear model against the Monte Carlo draws
# ----------------------------------------------------------------------------

def predicted(sens, terms, direction):
    """Delay change of each draw that the linear model gives, in seconds."""
    return sum(sens[direction, role, term] * terms[role][term]
               for role in ROLES for term in TERMS)


def draw_gaps(count_per_chain, chains, widths, first_input=1):
    """Gap of each draw's fall and rise: the input pulse width for the
    trailing edge, inf for the leading one. Chain inputs start low, so a
    stage with an odd input node sees a low pulse, whose trailing edge is a
    rise at the input and a fall at the output. first_input is the input
    node of each chain's first measured stage."""
    falls, rises = [], []
    for chain in range(chains):
        for position in range(count_per_chain):
            width = widths[chain * count_per_chain + position]
            input_node = position + first_input
            if input_node % 2:
                falls.append(width)
                rises.append(np.inf)
            else:
                falls.append(np.inf)
                rises.append(width)
    return {"fall": np.array(falls), "rise": np.array(rises)}


def model_check(measured, gaps, terms, sens, grid, tables):
    """Share of the draws' variance that the linear model explains, and the
    residual sigma, for fall, rise and their difference (the skew).

    measured[direction] are the draws' delays (s); each is first reduced by
    the nominal delay at its gap. Means are removed, since the draws share
    one bias and its own mismatch.
    """
    deviation, model = {}, {}
    for direction in DIRECTIONS:
        value = measured[direction] - d0(grid, tables[direction], gaps[direction])
        deviation[direction] = value - value.mean()
        guess = predicted(sens, terms, direction)
        model[direction] = guess - guess.mean()
    deviation["skew"] = deviation["fall"] - deviation["rise"]
    model["skew"] = model["fall"] - model["rise"]
    result = {}
    for name in ["fall", "rise", "skew"]:
        if deviation[name].var() == 0:
            raise FitError(f"the draws' {name} does not vary")
        residual = deviation[name] - model[name]
        result[f"explained_{name}"] = 1 - residual.var() / deviation[name].var()
        result[f"residual_{name}"] = residual.std(ddof=1)
    return result


# ----------------------------------------------------------------------------
# Shares and correlations
# ----------------------------------------------------------------------------

def skew_coefficients(sens):
    """Change of a stage's tf - tr per unit of each term."""
    return {(role, term): sens["fall", role, term] - sens["rise", role, term]
            for role in ROLES for term in TERMS}


def ring_coefficients(sens):
    """Change of a ring's dT per unit of each term of one stage's devices.

    A stage's footer enters its own tf - tr and, as the previous footer, the
    next stage's with the opposite sign, so the two coefficients subtract.
    """
    skew = skew_coefficients(sens)
    table = {key: value for key, value in skew.items() if key[0] != "previous"}
    for term in TERMS:
        table["footer", term] = skew["footer", term] - skew["previous", term]
    return table


def variances(coefficients, sigmas, residual_fall, residual_rise):
    """Each term's part of the variance, and the residual's part."""
    parts = {key: (value * sigmas[key]) ** 2 for key, value in coefficients.items()}
    return parts, residual_fall ** 2 + residual_rise ** 2


def shares(coefficients, sigmas, residual_fall, residual_rise):
    parts, residual = variances(coefficients, sigmas, residual_fall, residual_rise)
    total = sum(parts.values()) + residual
    table = {key: value / total for key, value in parts.items()}
    table["residual"] = residual / total
    return table


def model_correlation(first, second, sigmas, residuals_first, residuals_second):
    """Correlation of a linear sum between two corners with the same draws
    of every term and independent residuals."""
    covariance = sum(first[key] * second[key] * sigmas[key] ** 2 for key in first)
    variance_first = sum(value ** 2 * sigmas[key] ** 2 for key, value in first.items()) + \
        sum(value ** 2 for value in residuals_first)
    variance_second = sum(value ** 2 * sigmas[key] ** 2 for key, value in second.items()) + \
        sum(value ** 2 for value in residuals_second)
    return covariance / np.sqrt(variance_first * variance_second)


def fisher_interval(r, count):
    """95% interval of a correlation over count independent pairs."""
    if count < 4:
        raise FitError(f"{count} pairs are too few for an interval")
    z = np.arctanh(r)
    half = Z95 / np.sqrt(count - 3)
    return float(np.tanh(z - half)), float(np.tanh(z + half))


def ring_windows(skew, chains):
    """dT of every eight consecutive stages of each chain, signs alternating.

    skew holds the chains one after another. Returns an array [chain,
    window].
    """
    rows = np.asarray(skew).reshape(chains, -1)
    if rows.shape[1] < STAGES:
        raise FitError(f"chains of {rows.shape[1]} stages hold no ring of {STAGES}")
    signs = np.array([1 if stage % 2 == 0 else -1 for stage in range(STAGES)])
    return np.array([[rows[chain, start:start + STAGES] @ signs
                      for start in range(rows.shape[1] - STAGES + 1)]
                     for chain in range(chains)])


def ring_correlation(skew_first, skew_second, chains, seed=1):
    """Correlation of the rings' dT between two runs of the same draws, with
    a 95% percentile interval from resampling whole chains.

    Windows of one chain share stages, so the chain is the independent
    unit: the interval resamples chains, each with all its windows.
    """
    first = ring_windows(skew_first, chains)
    second = ring_windows(skew_second, chains)
    r = np.corrcoef(first.ravel(), second.ravel())[0, 1]
    generator = np.random.default_rng(seed)
    samples = []
    for _ in range(BOOTSTRAP):
        pick = generator.integers(0, chains, chains)
        a, b = first[pick].ravel(), second[pick].ravel()
        if a.std() > 0 and b.std() > 0:
            samples.append(np.corrcoef(a, b)[0, 1])
    low, high = np.percentile(samples, [2.5, 97.5])
    return float(r), float(low), float(high), first.size


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def required_names():
    names = ["corner", "vdd", "temp", "pass_high_ns", "pass_low_ns", "launch_a_ns",
             "launch_b_ns", "jitter_ns", "residual_fall_ns", "residual_rise_ns"]
    for role in ROLES:
        for term in TERMS:
            names += [f"sigma_{role}_{term}", f"sens_fall_{role}_{term}",
                      f"sens_rise_{role}_{term}"]
    return names


ARRAYS = {"gap_ns": None, "fall_ns": None, "rise_ns": None,
          "position_fall_ns": STAGES * CELLS, "position_rise_ns": STAGES * CELLS}


def write_params(path, values, comments=()):
    """Write 'name = value' lines; arrays as name[i]. Comments go first."""
    lines = ["# " + text for text in comments]
    for name, value in values.items():
        if isinstance(value, str):
            lines.append(f"{name:<32} = {value}")
        elif np.ndim(value) == 0:
            lines.append(f"{name:<32} = {float(value):.6g}")
        else:
            lines += [f"{name + f'[{i}]':<32} = {float(item):.6g}" for i, item in enumerate(value)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Read a parameter file; any missing, repeated or garbled line fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FitError(f"{path}: cannot read ({error.strerror})") from None
    scalars, arrays = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"([a-z_][a-z0-9_]*)(?:\[(\d+)\])?\s*=\s*(\S+)", line)
        if not match:
            raise FitError(f"{path}:{number}: not a 'name = value' line")
        name, index, text_value = match.groups()
        if name == "corner":
            value = text_value
        else:
            try:
                value = float(text_value)
            except ValueError:
                raise FitError(f"{path}:{number}: {text_value!r} is not a number") from None
            if not np.isfinite(value):
                raise FitError(f"{path}:{number}: {name} is {text_value}")
        if index is None:
            if name in scalars:
                raise FitError(f"{path}:{number}: {name} given twice")
            scalars[name] = value
        else:
            column = arrays.setdefault(name, {})
            if int(index) in column:
                raise FitError(f"{path}:{number}: {name}[{index}] given twice")
            column[int(index)] = value
    missing = [name for name in required_names() if name not in scalars]
    missing += [name for name in ARRAYS if name not in arrays]
    if missing:
        raise FitError(f"{path}: missing {', '.join(missing)}")
    table = dict(scalars)
    for name, column in arrays.items():
        if sorted(column) != list(range(len(column))):
            raise FitError(f"{path}: {name} has gaps in its indices")
        table[name] = np.array([column[i] for i in range(len(column))])
    for name, length in ARRAYS.items():
        if length is not None and len(table[name]) != length:
            raise FitError(f"{path}: {name} has {len(table[name])} entries, not {length}")
    gap = table["gap_ns"]
    if len(gap) < 6 or len(table["fall_ns"]) != len(gap) or len(table["rise_ns"]) != len(gap):
        raise FitError(f"{path}: the delay table needs 6 or more points in each column")
    if np.any(np.diff(gap) <= 0):
        raise FitError(f"{path}: gap_ns does not increase")
    return table


# ----------------------------------------------------------------------------
# One corner's nominal fit
# ----------------------------------------------------------------------------

@dataclass
class Nominal:
    corner: str
    vdd: float
    temp: float
    setup: decks.Setup
    sigmas: dict                # (role, term): sigma of the role's mean
    sens: dict                  # (direction, role, term): s per unit
    tf: float
    tr: float
    linearity: float
    grid: np.ndarray            # s
    tables: dict                # direction: d0 on grid, chain (s)
    table_rms: dict
    pass_high: float
    pass_low: float
    misfits: dict
    launch: tuple
    noise: dict
    slopes: dict
    jitter: dict
    array: tuple = None         # tt only: delay and gap [stage, cell, direction]
    runs: dict = field(default_factory=dict)     # part: [decks.Run]

    def add(self, part, run):
        self.runs.setdefault(part, []).extend(run if isinstance(run, list) else [run])


GAP_FIRST = 1                   # the source drives node 0
GAP_LAST  = decks.GAP_LENGTH - 1    # the last node drives no stage


def side_by_side(jobs):
    """Run {name: callable} in threads; returns {name: result}, or raises the
    first error once every job has ended."""
    results, errors = {}, []

    def one(name, action):
        try:
            results[name] = action()
        except Exception as error:  # noqa: BLE001 (raised again below)
            errors.append(error)

    threads = [threading.Thread(target=one, args=item) for item in jobs.items()]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]
    return results


def fit_corner(folder, header_text, netlist, vdd, corner, temp, positions=False):
    """Nominal parts of the fit at one corner, from its header (with or
    without mismatch libraries, which are replaced by the plain ones).

    Runs the bias, the template operating point, the sensitivities, the
    gap chain, the noise at the switching point and the launch, and with
    positions=True the eight runs of the extracted array.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist).resolve()
    stage = decks.extracted_stage(netlist.read_text())
    stage_file = folder / "ring_stage_drawn.sp"
    stage_file.write_text(stage.text)
    header = folder / "nominal.spice"
    header.write_text(decks.nominal_header(header_text))
    kind_sigmas = decks.kit_sigmas()
    sigmas = {(role, term): decks.role_sigma(stage.roles[role], kind_sigmas, term)
              for role in ROLES for term in TERMS}

    bias, bias_run = decks.settled_bias(folder, str(header), vdd)
    setup = decks.Setup(folder, header, netlist, stage_file, stage, vdd, bias)
    setup.template, template_run = decks.template_op(setup)

    # Sensitivities, with the footer's threshold stepped both ways
    steps = decks.perturbations(stage, kind_sigmas)
    down = ("footer", "delvto", -sigmas["footer", "delvto"])
    tf, tr, slopes, sense_run = decks.sensitivity_runs(setup, steps + [down])
    sens = sensitivities(tf[:-1], tr[:-1], steps)
    linearity = asymmetry(tf[0], tf[1], tf[-1])

    # Gap chain, noise, launch and the array, side by side
    jobs = {
        "gap":    lambda: decks.gap_runs(setup, tf[0], tr[0]),
        "noise":  lambda: decks.noise_run(setup, temp),
        "launch": lambda: decks.launch_run(folder, str(header), str(netlist), vdd, bias,
                                           tf[0]),
    }
    if positions:
        lap = 4 * (tf[0] + tr[0])
        jobs["positions"] = lambda: decks.position_runs(folder / "positions", str(header),
                                                        str(netlist), vdd, bias, lap)
    results = side_by_side(jobs)

    records, gap_run = results["gap"]
    events = [decks.pulse_events(t, nodes, vdd) for t, nodes in records]
    data = gap_data(events, GAP_FIRST, GAP_LAST)
    # The smallest gap of each direction joins the grid, so that the table
    # holds the delay of the narrowest pulse that was seen to pass
    grid = np.unique(np.concatenate([np.array(GRID) * tf[0],
                                     [data.gaps[d].min() for d in DIRECTIONS]]))
    tables, rms = {}, {}
    for direction in DIRECTIONS:
        tables[direction], rms[direction] = delay_table(
            data.gaps[direction], data.delays[direction], data.settled[direction], grid)
    rested_delays(tf[0], tr[0], grid, tables)
    pass_high, high_misfits = threshold(data.widths[1], data.passed[1])
    pass_low, low_misfits = threshold(data.widths[-1], data.passed[-1])

    noise, noise_run = results["noise"]
    for name, ratio in noise["checks"].items():
        if not 0.5 < ratio < 2:
            raise FitError(f"{name} makes {ratio:.3g} times its thermal noise in .noise")
    jitter = {direction: noise["noise_band_v"] / slopes[direction] for direction in DIRECTIONS}
    launch, launch_run = results["launch"]

    nominal = Nominal(corner, vdd, temp, setup, sigmas, sens, tf[0], tr[0], linearity, grid,
                      tables, rms, pass_high, pass_low,
                      {"high": high_misfits, "low": low_misfits}, launch, noise, slopes,
                      jitter)
    for part, run in [("bias", bias_run), ("template", template_run),
                      ("sensitivity", sense_run), ("gap", gap_run), ("noise", noise_run),
                      ("launch", launch_run)]:
        nominal.add(part, run)
    if positions:
        delay, gap, position_runs = results["positions"]
        nominal.array = (delay, gap)
        nominal.add("positions", position_runs)
    return nominal


# ----------------------------------------------------------------------------
# Parameters of a corner
# ----------------------------------------------------------------------------

def corner_values(nominal, typical, residual):
    """The parameter file's values at nominal's corner.

    typical is the tt fit with the array's runs. The chain's times are
    scaled to the array by typical's scale, and the cells' positions are
    typical's scaled by the ratio of the corners' nominal tf - tr. residual
    is (fall, rise) in seconds, already in the chain's scale.
    """
    scale, positions = calibrate(*typical.array, typical.grid, typical.tables)
    stretch = (nominal.tf - nominal.tr) / (typical.tf - typical.tr)
    values = {
        "corner": nominal.corner,
        "vdd": nominal.vdd,
        "temp": nominal.temp,
        "gap_ns": nominal.grid * NS,
        "fall_ns": scale["fall"] * nominal.tables["fall"] * NS,
        "rise_ns": scale["rise"] * nominal.tables["rise"] * NS,
        "pass_high_ns": scale["fall"] * nominal.pass_high * NS,
        "pass_low_ns": scale["rise"] * nominal.pass_low * NS,
        "launch_a_ns": nominal.launch[0] * NS,
        "launch_b_ns": nominal.launch[1] * NS,
        "jitter_ns": max(nominal.jitter.values()) * NS,
        "residual_fall_ns": scale["fall"] * residual[0] * NS,
        "residual_rise_ns": scale["rise"] * residual[1] * NS,
    }
    for role in ROLES:
        for term in TERMS:
            values[f"sigma_{role}_{term}"] = nominal.sigmas[role, term]
    for direction in DIRECTIONS:
        for role in ROLES:
            for term in TERMS:
                values[f"sens_{direction}_{role}_{term}"] = \
                    scale[direction] * nominal.sens[direction, role, term] * NS
    values["position_fall_ns"] = stretch * positions["fall"] * NS
    values["position_rise_ns"] = stretch * positions["rise"] * NS
    comments = [
        f"Model parameters at {nominal.corner}, fitted on the cut stage {decks.CUT_STAGE} "
        f"of the extracted array",
        f"Chain times scaled to the array at tt: fall x{scale['fall']:.4f}, "
        f"rise x{scale['rise']:.4f}",
        "Footer terms are the mean over its fingers; sigmas are the kit's for that mean",
        "jitter_ns is an estimate from .noise at the switching point, "
        f"{decks.NOISE_BAND[0]:.0e} to {decks.NOISE_BAND[1]:.0e} Hz, over the slower slope",
    ]
    if nominal.corner != typical.corner:
        comments.append(f"Positions are the tt pattern scaled by {stretch:.4f}, the ratio "
                        f"of the corners' nominal tf - tr")
    return values, comments


def write_nominal_params(folder, header_text, netlist, corner="tt", vdd=1.2, temp=27,
                         typical_text=None):
    """params_<corner>.txt in folder, for a bench that needs the fit without
    its Monte Carlo check: the residual lines hold zero.

    Away from tt, typical_text is the tt header of the same run, whose fit
    gives the positions of the array's cells. Returns the path and the
    Nominal fit of the corner.
    """
    folder = Path(folder)
    typical = fit_corner(folder / "fit_tt", typical_text or header_text, netlist, 1.2, "tt",
                         27, positions=True)
    nominal = typical
    if corner != "tt":
        nominal = fit_corner(folder / f"fit_{corner}", header_text, netlist, vdd, corner, temp)
    values, comments = corner_values(nominal, typical, (0.0, 0.0))
    comments.append("No Monte Carlo check was run: residual_fall_ns and residual_rise_ns "
                    "are not measured and hold zero")
    path = folder / f"params_{corner}.txt"
    write_params(path, values, comments)
    read_params(path)
    return path, nominal
