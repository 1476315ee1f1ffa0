#!/usr/bin/env python3
# ============================================================================
# puf.py                 Whole-macro bench from the pins
# ============================================================================

import argparse
import os
import re
import resource
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from measure import liberty                     # noqa: E402
from measure import puf as puf_measure          # noqa: E402
from measure.waveform import WaveformError, number  # noqa: E402
from corner_header import HeaderError, fixed_seed, typical_header  # noqa: E402
import ngspice_run                              # noqa: E402

# ----------------------------------------------------------------------------
# Timing, one clock cycle a challenge
# ----------------------------------------------------------------------------
T_EN        = 10e-9     # EN low while the supplies come up clears the logic
T_FIRST     = 1500e-9   # the bias settles within 1.4 us of EN at every corner
PERIOD      = 1000e-9
LOW         = 500e-9    # CLK low, the evaluation
T_CHANGE    = 260e-9    # CHAL and THRESH move this long after CLK rises
T_TAIL      = 300e-9    # after the last CLK rise
POWER_LEAD  = 250e-9    # a power window opens this long before CLK falls
EDGE        = 1e-9
T_MAX       = 20e-9     # only the quiet settle and rest take steps this long
THRESH      = 16
HALT_THRESH = 0
MINUTES     = 90

# The challenges follow a first cycle that must halt: it runs at THRESH = 0,
# so the counter passes the threshold at the first lap of edge B whatever
# the draw, and HALT puts the ring back into reset. The first challenge
# thus starts from the reset after a halt, and each later one from the reset
# after the collapse or halt before it. The first cycle takes the complement
# of the first challenge, so that every select line moves before it.
# Inputs change 10 ns after the outputs are read (250 ns after CLK rises)
# and settle long before the 50 ns ahead of CLK falling that the macro needs.

LEVELS  = ["spice/tap_buffer.sp", "spice/phase_gen.sp", "spice/ocpuf.sp"]
LOGIC   = "build/logic/lap_counter.sp"
GATES   = "build/logic/lap_counter.v"
WRAPPER = "benches/lap_counter_cosim.v"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell"

# The threshold draw of stage 0's first footer shows that a corner and its
# golden run drew the same mismatch. In the flat extracted array the footer is
# two devices on net xs0_xc0_foot with gate vbn, looked up in the netlist on
# every run, because extraction numbers the devices anew.
FOOTER      = "@n.xdut.xarray.xs0.xc0.xmf.nsg13_lv_nmos[delvto]"
FOOTER_NET  = "xs0_xc0_foot"
FOOTER_GATE = "vbn"

# The run starts from zero (uic), because the operating point of the whole
# macro needs gmin and source stepping at ss_cold and can stall for minutes.
# Runs stop on 'timestep too small' at a point that moves with the step
# sequence (OCPUF design failures, "Whole-macro runs stop on the time step"):
# at reltol 1e-3 6 of the 32 corner and typical runs of the CI of commit
# 798bbc8 stopped, and none of the same 32 decks at reltol 8e-4, which cost
# 2% more on the 26 that ran through at both. A run of four challenges
# stops more often: at ss_cold, seeds 1 and 2 both stopped at reltol 8e-4
# (at 4.55 and 3.67 us), and seed 2 also at reltol 1e-3, then took 1156 s of
# analysis at reltol 1e-4 (42644 time points), where the same deck at reltol
# 6e-4 ran through in 625 s (20668). A stopped run is therefore repeated at
# reltol 6e-4, then at reltol 1e-3, which takes other steps, and last at
# reltol 1e-4. KLU factors the matrix in a third of the time of the default
# solver, about a tenth of the run.
OPTIONS = ["method=gear trtol=1 reltol=8e-4 klu", "method=gear trtol=1 reltol=6e-4 klu",
           "method=gear trtol=1 klu", "method=gear trtol=1 reltol=1e-4 klu"]

# ----------------------------------------------------------------------------
# Model agreement
# ----------------------------------------------------------------------------
# At tt, or wherever PUF_AGREEMENT=1 asks for it, the model runs each accepted
# challenge with the mismatch draws that the transistors took on its path.
AGREEMENT     = "PUF_AGREEMENT"
MODEL         = ROOT / "build/model/ocpuf_records"
MODEL_MINUTES = 5
STAGES        = 8
ROLES         = ["footer", "switch", "pmos", "leaf_n", "leaf_p", "mid_n", "mid_p",
                 "root_n", "root_p"]
TERMS         = ["delvto", "factuo", "w", "l"]

# ----------------------------------------------------------------------------
# Co-simulated counter
# ----------------------------------------------------------------------------
COUNTER_IN   = (["lapclk", "smp", "clr", "en"] + [f"thresh{b}" for b in range(9)]
                + [f"taps{b}" for b in range(8)])
COUNTER_OUT  = ["halt", "resp", "overflow"] + [f"count{b}" for b in range(9)]
CLOCK_PIN    = "CLK"
BRIDGE_DELAY = 200e-12  # clock to output of the counter's flops at typical
OUTPUT_EDGE  = 100e-12  # a flop's output into 10 fF
LOAD_LENGTH  = 0.13e-6

# d_cosim loses an output when input changes at two different times reach
# it in one analog step and both move outputs within its delay of the step's
# end: the second batch of outputs clears the 'changed' flag of every bit
# that only the first batch moved, while d_cosim already records the new
# value (OCPUF design failures, "Consecutive cycles in one transient"). The
# sampler's eight taps switch a few ps apart at every SMP, so they pass a
# latch that opens TAP_OPEN after SMP reaches the counter and reach it as one
# change. The latch stays open while SMP is high, so a late tap still passes
# at once. The delay stays at d_cosim's 1 ns: below it, d_cosim cuts the
# analog step back to a change it has already simulated, and 10 ps made the
# Icarus shim stop on time reversal at tt and ss_cold.
COSIM_DELAY  = 1e-9
TAP_OPEN     = 2e-9
LATCH_DELAY  = 1e-12

# ----------------------------------------------------------------------------
# Transistor-level gate bench
# ----------------------------------------------------------------------------
# The sample's seed picks a fixed mismatch seed and challenge that collapse at
# ss_cold, so that LAPCLK carries the narrowing laps of a collapse into the
# standard cells at every corner. Both collapse within six laps at every
# corner (seed 1 with a5c3e1 after 4 to 5 laps, seed 3 with 3b7f02 after 4 to
# 5), which keeps the transistor-level counter's runs short. Seed 2 with
# 6e2ab5 (7 laps) stopped on the time step at ss_cold at reltol 8e-4 and
# 1e-3 in the CI runs of commits eb2ab0c and bd2990e, and cost about 820 and
# 1010 CPU s there; seed 3 with 3b7f02 took 195 s (OCPUF design failures,
# "The CI's CPU time"). The halt cycle runs ahead of the challenge here too,
# since HALT and the clear of the counter come from its standard cells.
GATES_RUNS = {1: (1, 0xa5c3e1), 2: (3, 0x3b7f02)}


class BenchError(Exception):
    pass


def challenges(path=ROOT / "tests/cases/challenges.txt"):
    words = [line.split("#")[0].strip() for line in path.read_text().splitlines()]
    values = [int(word, 16) for word in words if word]
    if not values or any(value >= 1 << 24 for value in values):
        raise BenchError(f"{path}: expected 24-bit hex challenges")
    return values


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


# ----------------------------------------------------------------------------
# Kit cells and the counter's netlist
# ----------------------------------------------------------------------------

def spice_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for raw in text.splitlines():
        raw = re.split(r"\s[$;]", raw, maxsplit=1)[0]
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw)
    return lines


def length(text):
    scale = {"u": 1e-6, "n": 1e-9}
    found = re.fullmatch(r"([0-9.]+)([un]?)", text.lower())
    if not found:
        raise BenchError(f"cannot read the size {text!r}")
    return float(found.group(1)) * scale.get(found.group(2), 1.0)


def kit_cells(path):
    """Pins and (model, gate, width, length) of the transistors of every cell."""
    cells, name = {}, None
    for line in spice_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0] in "xX" and "sg13_lv_" in line:
            sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
            cells[name][1].append((words[5], words[2], length(sizes["w"]), length(sizes["l"])))
    if not cells:
        raise BenchError(f"no cell in {path}")
    return cells


def counter_loads(netlist, cells):
    """Gate widths that the counter's cells put on each input, and its clock cells.

    Returns {net: {(model, length): width}} and the cells whose clock pin is
    on LAPCLK.
    """
    loads = {net: defaultdict(float) for net in COUNTER_IN}
    clocked = set()
    instances = [line.split() for line in spice_lines(netlist) if line[0] in "xX"]
    if not instances:
        raise BenchError(f"no cell instance in {netlist}")
    for words in instances:
        cell, nodes = words[-1], words[1:-1]
        if cell not in cells:
            raise BenchError(f"{netlist}: {cell} is not a kit cell")
        pins, devices = cells[cell]
        if len(pins) != len(nodes):
            raise BenchError(f"{netlist}: {words[0]} has {len(nodes)} nodes, {cell} {len(pins)}")
        for pin, net in zip(pins, nodes):
            if net not in loads:
                continue
            if net == "lapclk":
                if pin != CLOCK_PIN:
                    raise BenchError(f"{netlist}: LAPCLK reaches pin {pin} of {cell}")
                clocked.add(cell)
            for model, gate, width, size in devices:
                if gate == pin:
                    loads[net][(model, size)] += width
    if len(clocked) != 1:
        raise BenchError(f"{netlist}: expected one flop type on LAPCLK, found {sorted(clocked)}")
    return loads, clocked.pop()


# ----------------------------------------------------------------------------
# Footer draw
# ----------------------------------------------------------------------------

def footer_probes(netlist):
    """Threshold probes of stage 0's first footer in the array that the netlist holds.

    The schematic footer is one device of two fingers. Extracted, each finger
    is a device that draws its own threshold at the sigma of half the area,
    and the mean of the two has the sigma of the schematic device. The bench
    prints that mean and compares both draws between runs.
    """
    body, inside = [], False
    for line in spice_lines(netlist):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = words[1] == "delay_array"
        elif words[0] == ".ends":
            inside = False
        elif inside:
            body.append(words)
    if not body or any(words[0][0] == "x" and words[-1] == "ring_stage" for words in body):
        return [FOOTER]
    fingers = [words[0] for words in body
               if words[0][0] == "x" and len(words) > 5 and words[5] == "sg13_lv_nmos"
               and words[2] == FOOTER_GATE and FOOTER_NET in (words[1], words[3])]
    if not fingers:
        raise BenchError(f"{netlist}: no device with gate {FOOTER_GATE} on {FOOTER_NET}")
    return [f"@n.xdut.xarray.{name}.nsg13_lv_nmos[delvto]" for name in fingers]


# ----------------------------------------------------------------------------
# Devices on a challenge's path
# ----------------------------------------------------------------------------

@dataclass
class Device:
    """A transistor of the flattened delay array, with its drawn size."""
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    w: float
    l: float

    def probe(self, term):
        return f"@n.xdut.xarray.{self.name}.nsg13_lv_{self.kind}[{term}]"


def array_devices(netlist, top="delay_array"):
    """Every transistor of the delay array in the netlist, flattened.

    A net inside an instance is named by the instance path joined with '_'
    (xs0_xc0_foot), as the extracted netlist names it, and a device by its
    path joined with '.', as ngspice does. The extracted array is flat and
    comes out as it is.
    """
    table = {}
    name = None
    for line in spice_lines(netlist):
        words = line.lower().split()
        if words[0] == ".subckt":
            name = words[1]
            table[name] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            name = None
        elif name and words[0][0] == "x":
            table[name][1].append(words)
    if top not in table:
        raise BenchError(f"{netlist}: no subcircuit {top}")

    devices = []

    def walk(cell, nets, path):
        ports, body = table[cell]
        local = dict(zip(ports, nets))
        for words in body:
            nodes = [word for word in words if "=" not in word]
            model, pins = nodes[-1], nodes[1:-1]
            pins = [local.get(pin, pin if pin == "0" else "_".join(path + [pin])) for pin in pins]
            if model in table:
                walk(model, pins, path + [words[0]])
            elif model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                sizes = dict(word.split("=", 1) for word in words if "=" in word)
                try:
                    width, size = number(sizes["w"]), number(sizes["l"])
                except (KeyError, ValueError):
                    raise BenchError(f"{netlist}: {words[0]} has no readable w and l") from None
                devices.append(Device(".".join(path + [words[0]]), model[-4:], pins[0], pins[1],
                                      pins[2], width, size))
            else:
                raise BenchError(f"{netlist}: {words[0]} is a {model}, which is not defined")

    top_ports = table[top][0]
    walk(top, top_ports, [])
    return devices


def path_devices(devices, stage, cell):
    """The devices of each role on the path of one cell of one stage.

    Extraction renames devices and may swap drain and source, so each is
    found by its type, gate and channel nets. Every role is one device,
    except the footer, which may come as fingers.
    """
    source = f"n{(stage - 1) % STAGES}"
    output = f"xs{stage}_o{cell}"
    foot = f"xs{stage}_xc{cell}_foot"
    leaf = f"xs{stage}_xmux_l{cell // 2}"
    middle = f"xs{stage}_xmux_m{cell // 4}"
    node = f"n{stage}"
    wanted = {
        "footer": ("nmos", "vbn",  {foot, "vssa"}),
        "switch": ("nmos", source, {output, foot}),
        "pmos":   ("pmos", source, {output, "vdda"}),
        "leaf_n": ("nmos", None,   {output, leaf}),
        "leaf_p": ("pmos", None,   {output, leaf}),
        "mid_n":  ("nmos", None,   {leaf, middle}),
        "mid_p":  ("pmos", None,   {leaf, middle}),
        "root_n": ("nmos", None,   {middle, node}),
        "root_p": ("pmos", None,   {middle, node}),
    }
    found = {}
    for role, (kind, gate, channel) in wanted.items():
        hits = [device for device in devices if device.kind == kind
                and {device.drain, device.source} == channel
                and gate in (None, device.gate)]
        if not hits or (len(hits) > 1 and role != "footer"):
            raise BenchError(f"stage {stage} cell {cell}: {len(hits)} devices for the "
                             f"{role} between {' and '.join(sorted(channel))}")
        found[role] = hits
    return found


def challenge_paths(devices, word):
    """path_devices of the cell that the challenge selects in every stage."""
    return {stage: path_devices(devices, stage, word >> 3 * stage & 7) for stage in range(STAGES)}


def read_draws(log_text, probes):
    """The value that the log prints for each probe, exactly once each."""
    try:
        return ngspice_run.printed(log_text, probes)
    except ValueError as error:
        raise BenchError(str(error)) from None


def combine(fingers, draws):
    """One schematic-equivalent draw of each term from a device's fingers.

    Every term is the mean over the fingers, as the fit perturbs every
    finger alike and takes its sigmas for that mean. factuo is returned as
    its deviation from 1, w and l as their deviations from the drawn size.
    """
    count = len(fingers)
    values = {term: [draws[device.probe(term)] for device in fingers] for term in TERMS}
    return {
        "delvto": sum(values["delvto"]) / count,
        "factuo": sum(values["factuo"]) / count - 1,
        "w":      sum(value - device.w for value, device in zip(values["w"], fingers)) / count,
        "l":      sum(value - device.l for value, device in zip(values["l"], fingers)) / count,
    }


def die_text(word, paths, draws):
    """The model's die file for one challenge: its path's draws, SI units."""
    lines = []
    for stage in range(STAGES):
        cell = word >> 3 * stage & 7
        for role in ROLES:
            terms = combine(paths[stage][role], draws)
            lines += [f"x_{stage}_{cell}_{role}_{term} = {terms[term]:.6e}" for term in TERMS]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Co-simulated counter
# ----------------------------------------------------------------------------

def compile_counter(folder):
    """The Icarus image of the synthesised counter, built in the run folder."""
    models = pdk_root() / STDCELL / "verilog"
    image = folder / "lap_counter.vvp"
    command = ["iverilog", "-g2012", "-Wno-timescale", "-o", str(image), str(ROOT / WRAPPER),
               str(ROOT / GATES), str(models / "sg13g2_stdcell.v"), str(models / "sg13g2_udp.v")]
    with open(folder / "iverilog.log", "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed in {folder}, see iverilog.log")
    return image


def cosim_bridges(image, vddd, inputs, outputs, delay=COSIM_DELAY, tap_open=TAP_OPEN):
    """Bridges, tap latch and d_cosim of the counter, between analog nets.

    inputs and outputs name the analog nets in the order of COUNTER_IN and
    COUNTER_OUT. tap_open=None passes the taps straight to the counter.
    """
    if len(inputs) != len(COUNTER_IN) or len(outputs) != len(COUNTER_OUT):
        raise BenchError(f"the counter has {len(COUNTER_IN)} inputs and {len(COUNTER_OUT)} "
                         f"outputs, given {len(inputs)} and {len(outputs)}")
    taps = [net for net in COUNTER_IN if net.startswith("taps")]
    bridged = ["d_" + net + ("_raw" if net in taps and tap_open else "") for net in COUNTER_IN]
    lines = []

    # d_cosim lists the nodes of a port MSB first
    digital_in = ["d_" + net for net in reversed(COUNTER_IN)]
    digital_out = ["d_" + net for net in reversed(COUNTER_OUT)]
    lines += [f"ain  [{' '.join(reversed(inputs))}] [{' '.join(reversed(bridged))}] counter_in",
              f"acnt [{' '.join(digital_in)}] [{' '.join(digital_out)}] counter",
              f"aout [{' '.join(digital_out)}] [{' '.join(reversed(outputs))}] counter_out"]

    # Tap latch, one output time for all taps that changed before it opens
    if tap_open:
        lines.append("aopen d_smp d_tap_open tap_open")
        lines += [f"alatch_{net} d_{net}_raw d_tap_open NULL NULL d_{net} NULL tap_latch"
                  for net in taps]

    lines += [f".model counter_in adc_bridge in_low={vddd / 2:.4g} in_high={vddd / 2:.4g}"
              f" rise_delay={BRIDGE_DELAY:.3g} fall_delay={BRIDGE_DELAY:.3g}",
              f'.model counter d_cosim simulation="ivlng" sim_args=["{image}"] delay={delay:.3g}',
              f".model counter_out dac_bridge out_low=0 out_high={vddd:.4g} out_undef={vddd / 2:.4g}"
              f" t_rise={OUTPUT_EDGE:.3g} t_fall={OUTPUT_EDGE:.3g}"]
    if tap_open:
        lines += [f".model tap_open d_buffer rise_delay={tap_open:.3g} fall_delay={LATCH_DELAY:.3g}",
                  f".model tap_latch d_dlatch data_delay={LATCH_DELAY:.3g} "
                  f"enable_delay={LATCH_DELAY:.3g} set_delay={LATCH_DELAY:.3g} "
                  f"reset_delay={LATCH_DELAY:.3g} rise_delay={LATCH_DELAY:.3g} "
                  f"fall_delay={LATCH_DELAY:.3g} ic=0"]
    return lines


def cosim_counter(image, loads, vddd):
    """lap_counter as a d_cosim of its gate netlist, with its input loads."""
    ports = COUNTER_IN + COUNTER_OUT + ["vddd", "vssd"]
    out = ["* Lap counter as its gate netlist in Icarus", "",
           ".subckt lap_counter " + " ".join(ports), "",
           "* Input loads"]

    # Each input carries one inverter whose gate area is that of the gates
    # that the counter's cells hang on it, at the kit's shortest length. On
    # LAPCLK and SMP this is exactly the flops' clock input stage, so a runt
    # there draws the same charge and crowbar current as the cells. THRESH
    # moves only while CLK is high, driven by its pins, so its load is left
    # out.
    for net in COUNTER_IN:
        if net.startswith("thresh"):
            continue
        for kind, rail in [("nmos", "vssd"), ("pmos", "vddd")]:
            area = sum(width * size for (model, size), width in loads[net].items()
                       if model.endswith(kind))
            if area == 0:
                raise BenchError(f"no {kind} gate of the counter on {net}")
            out.append(f"xload_{kind[0]}_{net} load_{net} {net} {rail} {rail} sg13_lv_{kind} "
                       f"w={area / LOAD_LENGTH * 1e6:.3f}u l={LOAD_LENGTH * 1e6:.2f}u")

    outputs = ["halt_drive" if net == "halt" else net for net in COUNTER_OUT]
    out += ["", "* Bridges and gates", *cosim_bridges(image, vddd, COUNTER_IN, outputs), "",
            "* HALT reaches the phase generator through a kit cell, as from a flop",
            "xhalt halt halt_drive vddd vssd sg13g2_buf_1",
            ".ends lap_counter"]
    return "\n".join(out) + "\n"


def clock_limit(process, vdd, cell):
    """Minimum pulse widths of the counter's clock pin at the corner.

    The kit characterises its cells at slow 1.08 V, typical 1.2 V and fast
    1.32 V only. Where the ranges of the specification cross (ss at 1.32 V,
    ff at 1.08 V) the slow 1.08 V library stands in: its minimum pulse widths
    on the flop's clock are the largest of the three, and equal at slow
    input edges.
    """
    try:
        path = liberty.library_file(pdk_root(), process, vdd)
    except WaveformError:
        path = liberty.library_file(pdk_root(), "ss", 1.08)
        print(f"puf bench: the kit has no Liberty file for {process} at {vdd:g} V; the minimum "
              f"pulse widths of {path.name} stand in", file=sys.stderr)
    return liberty.pulse_limit(path, cell, CLOCK_PIN), path


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

@dataclass
class Plan:
    """The cycles of one run: the halt cycle, then one for each challenge."""
    words: list
    thresholds: list

    @classmethod
    def of(cls, words):
        words = list(words)
        return cls([words[0] ^ 0xFFFFFF] + words, [HALT_THRESH] + [THRESH] * len(words))

    @property
    def falls(self):
        return [T_FIRST + k * PERIOD for k in range(len(self.words))]

    @property
    def stop(self):
        return self.falls[-1] + LOW + T_TAIL

    @property
    def power_window(self):
        """Whole clock periods around the challenges, each with its input change."""
        return self.falls[1] - POWER_LEAD, self.falls[-1] + PERIOD - POWER_LEAD


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4e} {v:.4g}" for t, v in points) + ")"


def pin_source(name, levels, falls, high):
    """A pin that holds levels[k] through the cycle whose CLK falls at falls[k]."""
    if len(set(levels)) == 1:
        return f"v{name} {name}_pin 0 {levels[0] * high:.4g}"
    points = [(0, levels[0] * high)]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            at = falls[k - 1] + LOW + T_CHANGE
            points += [(at, levels[k - 1] * high), (at + EDGE, levels[k] * high)]
    return f"v{name} {name}_pin 0 {pwl(points)}"


def deck(header, netlist, counter, plan, vdd, vddd, draws, options):
    falls = plan.falls
    clk = [(0, vdd)]
    for fall in falls:
        clk += [(fall, vdd), (fall + EDGE, 0), (fall + LOW, 0), (fall + LOW + EDGE, vdd)]

    out = [f"* OCPUF whole macro, challenges {' '.join(f'{word:06x}' for word in plan.words)}",
           "", "* " + "=" * 76, "* Include", "* " + "=" * 76,
           f".include {header}", f".include {netlist}",
           f".include {pdk_root() / STDCELL / 'spice/sg13g2_stdcell.spice'}",
           f".include {counter}"]
    out += [f".include {ROOT / level}" for level in LEVELS]

    # Pins through source resistance, with board decoupling on the supplies
    out += ["", "* " + "=" * 76, "* Sources", "* " + "=" * 76,
            f"vdda  vdda_pin 0 {vdd}", "rdda  vdda_pin vdda 1", "cdda  vdda 0 1n",
            f"vddd  vddd_pin 0 {vddd}", "rddd  vddd_pin vddd 1", "cddd  vddd 0 1n",
            f"ven   en_pin 0 {pwl([(0, 0), (T_EN, 0), (T_EN + EDGE, vdd)])}", "ren   en_pin en 1k",
            f"vclk  clk_pin 0 {pwl(clk)}", "rclk  clk_pin clk 200"]
    for bit in range(24):
        levels = [word >> bit & 1 for word in plan.words]
        out += [pin_source(f"chal{bit}", levels, falls, vdd), f"rchal{bit} chal{bit}_pin chal{bit} 1k"]
    for bit in range(9):
        levels = [limit >> bit & 1 for limit in plan.thresholds]
        out += [pin_source(f"thresh{bit}", levels, falls, vddd),
                f"rthresh{bit} thresh{bit}_pin thresh{bit} 1k"]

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
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
            f"option {options}", "save " + " ".join(probes),
            f"tran 0.2n {plan.stop:.4e} 0 {T_MAX:.3g} uic", "wrdata puf.txt " + " ".join(probes),
            *[f"print {name}" for name in draws],
            "rusage time tranpoints", "rusage totiter", ".endc", ".end"]
    return "\n".join(out) + "\n"


def rename(wave):
    """Probe names onto the names that the measurement expects."""
    mapping = {f"v(xdut.n{k})": f"v(n{k})" for k in range(8)}
    mapping.update({"v(xdut.lapclk)": "v(lapclk)", "v(xdut.halt)": "v(halt)",
                    "v(xdut.smp)": "v(smp)", "v(xdut.rst)": "v(rst)"})
    return {mapping.get(name, name): values for name, values in wave.items()}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Run:
    """One transient: its cycles, the halt cycle first, and what it printed."""
    cycles: list
    power_uw: float
    retries: int
    footer: tuple
    points: int
    draws: dict

    @property
    def challenges(self):
        return self.cycles[1:]


def counter_view(folder, gates, vddd):
    """The include that defines lap_counter, and the flop type on LAPCLK."""
    cells = kit_cells(pdk_root() / STDCELL / "spice/sg13g2_stdcell.spice")
    loads, clock_cell = counter_loads(ROOT / LOGIC, cells)
    if gates:
        return ROOT / LOGIC, clock_cell
    folder.mkdir(parents=True, exist_ok=True)
    image = compile_counter(folder)
    counter = folder / "lap_counter_cosim.sp"
    counter.write_text(cosim_counter(image, loads, vddd))
    return counter, clock_cell


def simulate(folder, header_text, words, process, vdd, vddd, gates=False, draws=()):
    """The halt cycle and the challenges at one corner, in one ngspice run.

    draws names the mismatch terms to print after the run, by probe.
    """
    folder.mkdir(parents=True, exist_ok=True)
    counter, clock_cell = counter_view(folder, gates, vddd)
    limit, _ = clock_limit(process, vdd, clock_cell)
    ngspice_run.spiceinit(folder)
    (folder / "header.spice").write_text(header_text)
    netlist = os.environ["SIGNOFF_NETLIST"]
    footer = footer_probes(netlist)
    plan = Plan.of(words)
    log_text, attempt = ngspice_run.run(
        folder, "puf.sp",
        lambda options: deck(folder / "header.spice", netlist, counter, plan, vdd, vddd,
                             footer + list(draws), options),
        OPTIONS, MINUTES)

    printed = read_draws(log_text, footer + list(draws))
    points = re.findall(r"^Transient timepoints\s*=\s*(\d+)", log_text, re.M)
    if len(points) != 1:
        raise BenchError(f"{folder}: no count of time points in the log")
    wave = puf_measure.load(folder / "puf.txt", rename=rename)
    cycles = puf_measure.evaluate(wave, vdd=vdd, vddd=vddd, thresh=plan.thresholds, limit=limit)
    power = puf_measure.power_uw(wave, vdd, vddd, *plan.power_window)
    return Run(cycles, power, attempt, tuple(printed[name] for name in footer), int(points[0]),
               {name: printed[name] for name in draws})


# ----------------------------------------------------------------------------
# Model agreement
# ----------------------------------------------------------------------------

def agreement_asked(corner):
    flag = os.environ.get(AGREEMENT)
    if flag not in (None, "", "1"):
        raise BenchError(f"{AGREEMENT}={flag}: set it to 1 to ask for the model agreement")
    return corner == "tt" or flag == "1"


def fit_parameters(folder, header_text, netlist, vdd, corner, temp):
    """The model's parameter file at the corner, fitted in the bench's own folder.

    The fit takes the stage from the extracted array in the netlist, and away
    from tt the positions of the array's cells from a tt fit of the same seed.
    """
    try:
        from model import fit
    except ImportError as error:
        raise BenchError(f"the model's fit cannot be imported ({error})") from None
    if not hasattr(fit, "write_nominal_params"):
        raise BenchError("model/fit.py has no write_nominal_params")
    folder.mkdir(parents=True, exist_ok=True)
    typical = None if corner == "tt" else typical_header(header_text)
    params, _ = fit.write_nominal_params(folder, header_text, netlist, corner=corner, vdd=vdd,
                                         temp=temp, typical_text=typical)
    params = Path(params)
    if not params.is_file():
        raise BenchError(f"the fit wrote no parameter file at {params}")
    return params


def model_count(params, die, word, thresh=THRESH):
    """The model's collapse count for one die file and challenge, without jitter."""
    if not MODEL.is_file():
        raise BenchError(f"{MODEL.relative_to(ROOT)} is missing; run make model first")
    command = [str(MODEL), f"+corner={params}", f"+die={die}", f"+challenge={word:06x}",
               f"+thresh={thresh}", "+nojitter"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=MODEL_MINUTES * 60)
    if done.returncode != 0:
        raise BenchError(f"the model exited with {done.returncode} on challenge {word:06x}")
    found = defaultdict(list)
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            found[match.group(1)].append(match.group(2))
    values = {}
    for name in ["count", "resp", "overflow", "collapse_ns"]:
        if len(found[name]) != 1:
            raise BenchError(f"the model printed {name} {len(found[name])} times "
                             f"on challenge {word:06x}")
        try:
            values[name] = float(found[name][0])
        except ValueError:
            raise BenchError(f"the model printed {name} = {found[name][0]}") from None
    if values["count"] != int(values["count"]) or values["count"] < 0:
        raise BenchError(f"the model's count {values['count']} is not a count")
    return int(values["count"])


def agreement(folder, header_text, netlist, vdd, temp, corner, words, run, paths):
    """Model and transistor collapse counts of the accepted challenges."""
    accepted = [(word, cycle) for word, cycle in zip(words, run.challenges) if cycle.accepted]
    if not accepted:
        raise BenchError("no challenge was accepted, so the model has nothing to agree with")
    folder.mkdir(parents=True, exist_ok=True)
    dies = {}
    for word in words:
        dies[word] = folder / f"die_{word:06x}.txt"
        dies[word].write_text(die_text(word, paths[word], run.draws))
    params = fit_parameters(folder / "fit", header_text, netlist, vdd, corner, temp)
    pairs = []
    for word, cycle in accepted:
        count = model_count(params, dies[word], word)
        print(f"puf bench: challenge {word:06x}, model {count} laps, transistors "
              f"{cycle.laps_ref}", file=sys.stderr)
        pairs.append((count, cycle.laps_ref))
    return pairs


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def print_iterations(work):
    """Newton iterations of every ngspice run under the bench's folder."""
    total, uncounted = ngspice_run.iteration_total(work)
    for path in uncounted:
        print(f"puf bench: {path} carries no iteration count", file=sys.stderr)
    print(f"newton_iterations = {total}")
    print(f"logs_without_iterations = {len(uncounted)}")


def main():
    parser = argparse.ArgumentParser()
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--nominal", action="store_true",
                      help="no mismatch: every challenge runs to the halt")
    mode.add_argument("--gates", action="store_true",
                      help="the counter as the kit's standard cells, one challenge and one fixed seed")
    arguments = parser.parse_args()

    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                 "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"]:
        if name not in os.environ:
            raise BenchError(f"{name} is not set")
    for name in [LOGIC, GATES]:
        if not (ROOT / name).exists():
            raise BenchError(f"{name} is missing; run make synth netlist first")

    words = challenges()
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    process = os.environ["SIGNOFF_PROCESS"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    header_text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if arguments.nominal and "_mismatch" in header_text:
        raise BenchError("the nominal run was given a header with mismatch")

    if arguments.gates:
        sample = int(os.environ.get("SIGNOFF_SEED", "0"))
        if sample not in GATES_RUNS:
            raise BenchError(f"no fixed seed for sample {sample}")
        seed, word = GATES_RUNS[sample]
        header_text = fixed_seed(header_text, seed)
        words = [word]
        print(f"puf bench: sample {sample} runs mismatch seed {seed} and challenge {word:06x}",
              file=sys.stderr)

    # The path draws are printed by the run, so the paths come first
    asked = not (arguments.nominal or arguments.gates) and agreement_asked(corner)
    paths, draws = {}, []
    if asked:
        devices = array_devices(netlist)
        paths = {word: challenge_paths(devices, word) for word in words}
        draws = sorted({device.probe(term) for path in paths.values() for stage in path.values()
                        for fingers in stage.values() for device in fingers for term in TERMS})

    run = simulate(work / corner, header_text, words, process, vdd, vddd, arguments.gates, draws)
    print(puf_measure.report(run.cycles, power_uw=run.power_uw, leading=1))
    print(f"halted = {sum(cycle.halted for cycle in run.challenges)}")
    print(f"simulator_retries = {run.retries}")
    print(f"timepoints = {run.points}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    if arguments.nominal or arguments.gates:
        print(f"footer_dvth_mv = {sum(run.footer) / len(run.footer) * 1e3:.5g}")
        print_iterations(work)
        return

    # Golden responses from the same seed at the typical corner, for the
    # challenges that the corner accepted
    accepted = [k for k, cycle in enumerate(run.challenges) if cycle.accepted]

    def responses(cycles):
        return [(cycle.resp, cycle.accepted, cycle.error) for cycle in cycles]

    if corner == "tt":
        golden = run
        corner_pairs = responses(run.challenges)
        golden_pairs = corner_pairs
    elif accepted:
        golden = simulate(work / "golden_tt", typical_header(header_text),
                          [words[k] for k in accepted], "tt", 1.2, 1.2)
        corner_pairs = responses(run.challenges[k] for k in accepted)
        golden_pairs = responses(golden.challenges)
        print(f"golden_accepted = {sum(cycle.accepted for cycle in golden.challenges)}")
        print(f"golden_errors = {sum(cycle.error for cycle in golden.cycles)}")
        print(f"golden_retries = {golden.retries}")
        print(f"golden_timepoints = {golden.points}")
        print(f"cpu_s_with_golden = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    else:
        golden, corner_pairs, golden_pairs = None, [], []
        print(f"puf bench: no challenge was accepted at {corner}, so there is no golden run "
              f"and no response that could flip", file=sys.stderr)
    print(f"golden_challenges = {len(golden_pairs)}")
    print(f"flips = {puf_measure.flips(golden_pairs, corner_pairs)}")
    print(f"footer_dvth_mv = {sum(run.footer) / len(run.footer) * 1e3:.5g}")
    if golden is not None:
        print(f"same_draw = {int(run.footer == golden.footer)}")

    # A failed agreement leaves its two figures out, so that their rows fail
    # as missing, and keeps every figure of the transistor runs
    if asked:
        temp = float(os.environ["SIGNOFF_TEMP"])
        try:
            pairs = agreement(work / "agreement", header_text, netlist, vdd, temp, corner, words,
                              run, paths)
            figures = puf_measure.count_agreement(pairs)
        except Exception as error:  # noqa: BLE001 (reported, and the figures left out)
            print(f"puf bench: no model agreement at {corner}, so count_error_pct and "
                  f"count_bias_pct are not printed: {type(error).__name__}: {error}",
                  file=sys.stderr)
        else:
            for name, value in figures.items():
                print(f"{name} = {value:.4g}")
        print(f"cpu_s_with_model = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    print_iterations(work)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, HeaderError, ngspice_run.NgspiceError, WaveformError,
            subprocess.TimeoutExpired) as error:
        print(f"puf bench failed: {error}", file=sys.stderr)
        sys.exit(1)
