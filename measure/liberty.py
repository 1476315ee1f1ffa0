# ============================================================================
# liberty.py             Pin capacitance and minimum pulse width from Liberty
# ============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.waveform import WaveformError

LIBRARY  = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
PROCESS  = {"tt": "typ", "ss": "slow", "ff": "fast"}


@dataclass
class PulseLimit:
    """Minimum high and low widths of a clock pin against its input slew.

    Times are in seconds. slew_low and slew_high are the shares of the swing
    between which a slew is measured, and a measured slew is the table's
    index times derate.
    """
    slews: np.ndarray
    high: np.ndarray
    low: np.ndarray
    slew_low: float = 0.2
    slew_high: float = 0.8
    derate: float = 1.0

    def width(self, slew, level):
        """Minimum width of a high or low pulse whose edges take slew seconds.

        Below the first index the first value holds. Above the last index
        the table is extended along its last segment, since the limit grows
        with the slew.
        """
        table = {"high": self.high, "low": self.low}[level]
        index = slew / self.derate
        if index <= self.slews[-1]:
            return float(np.interp(index, self.slews, table))
        slope = (table[-1] - table[-2]) / (self.slews[-1] - self.slews[-2])
        return float(table[-1] + slope * (index - self.slews[-1]))


# ----------------------------------------------------------------------------
# Library files
# ----------------------------------------------------------------------------

def library_file(pdk_root, process, vdd):
    """The standard-cell Liberty file of a process corner at its supply."""
    if process not in PROCESS:
        raise WaveformError(f"no standard-cell library for process {process!r}")
    volts = f"{vdd:.2f}".replace(".", "p")
    pattern = f"sg13g2_stdcell_{PROCESS[process]}_{volts}V_*.lib"
    found = sorted(Path(pdk_root, LIBRARY).glob(pattern))
    if len(found) != 1:
        raise WaveformError(f"expected one Liberty file {pattern} in "
                            f"{Path(pdk_root, LIBRARY)}, found {len(found)}")
    return found[0]


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

def group(text, kind, name, source):
    """Body of the first group 'kind (name) { ... }' in text."""
    pattern = rf"\b{kind}\s*\(\s*\"?{re.escape(name)}\"?\s*\)\s*\{{"
    found = re.search(pattern, text)
    if not found:
        raise WaveformError(f"{source}: no {kind} ({name})")
    return body(text, found.end(), source)


def body(text, start, source):
    depth = 1
    for position in range(start, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start:position]
    raise WaveformError(f"{source}: unbalanced braces")


def children(text, kind):
    """Bodies of the groups 'kind (...) { ... }' directly inside text."""
    bodies = []
    for found in re.finditer(rf"\b{kind}\s*\([^)]*\)\s*\{{", text):
        bodies.append((found.start(), body(text, found.end(), kind)))
    return [text for _, text in bodies]


def attribute(text, name, source):
    found = re.search(rf"\b{name}\s*:\s*\"?([^;\"]+)\"?\s*;", text)
    if not found:
        raise WaveformError(f"{source}: no {name}")
    return found.group(1).strip()


def numbers(text, name, source):
    found = re.search(rf"\b{name}\s*\([\s\\]*\"([^\"]*)\"", text)
    if not found:
        raise WaveformError(f"{source}: no {name}")
    try:
        return np.array([float(value) for value in found.group(1).split(",")])
    except ValueError:
        raise WaveformError(f"{source}: garbled {name}") from None


def unit(text, name, suffixes, source):
    """Scale of a library unit such as time_unit : "1ns", in SI."""
    value = attribute(text, name, source)
    found = re.fullmatch(r"([0-9.]+)\s*([a-zA-Z]+)", value)
    if not found or found.group(2).lower() not in suffixes:
        raise WaveformError(f"{source}: {name} {value!r} is not understood")
    return float(found.group(1)) * suffixes[found.group(2).lower()]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def pin_capacitance(path, cell, pin):
    """Capacitance of one input pin, in farads."""
    text = read(path)
    source = f"{path}: {cell}/{pin}"
    found = re.search(r"capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*(\w+)\s*\)",
                      text)
    scales = {"pf": 1e-12, "ff": 1e-15}
    if not found or found.group(2).lower() not in scales:
        raise WaveformError(f"{path}: no capacitive_load_unit in pF or fF")
    scale = float(found.group(1)) * scales[found.group(2).lower()]
    pin_text = group(group(text, "cell", cell, path), "pin", pin, source)
    return float(attribute(pin_text, "capacitance", source)) * scale


def pulse_limit(path, cell, pin):
    """Minimum pulse widths of a clock pin, from its min_pulse_width group."""
    text = read(path)
    source = f"{path}: {cell}/{pin}"
    scale = unit(text, "time_unit", {"ns": 1e-9, "ps": 1e-12}, path)
    pin_text = group(group(text, "cell", cell, path), "pin", pin, source)
    timing = [entry for entry in children(pin_text, "timing")
              if re.search(r"timing_type\s*:\s*min_pulse_width\s*;", entry)]
    if len(timing) != 1:
        raise WaveformError(f"{source}: expected one min_pulse_width timing "
                            f"group, found {len(timing)}")
    tables = {}
    for edge in ["rise_constraint", "fall_constraint"]:
        constraint = children(timing[0], edge)
        if len(constraint) != 1:
            raise WaveformError(f"{source}: no min_pulse_width {edge}")
        index = numbers(constraint[0], "index_1", f"{source} {edge}")
        values = numbers(constraint[0], "values", f"{source} {edge}")
        if index.size != values.size or index.size < 2 \
                or np.any(np.diff(index) <= 0):
            raise WaveformError(f"{source}: garbled {edge} table")
        tables[edge] = (index * scale, values * scale)
    if not np.array_equal(tables["rise_constraint"][0],
                          tables["fall_constraint"][0]):
        raise WaveformError(f"{source}: rise and fall tables differ in index")

    # A rise_constraint bounds the high pulse, a fall_constraint the low one
    share = {name: float(attribute(text, name, path)) / 100 for name in
             ["slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise"]}
    return PulseLimit(slews=tables["rise_constraint"][0],
                      high=tables["rise_constraint"][1],
                      low=tables["fall_constraint"][1],
                      slew_low=share["slew_lower_threshold_pct_rise"],
                      slew_high=share["slew_upper_threshold_pct_rise"],
                      derate=float(attribute(text, "slew_derate_from_library",
                                             path)))
