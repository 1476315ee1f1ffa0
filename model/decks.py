# ============================================================================
# decks.py               Block simulations behind the model fit
# ============================================================================

import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import ngspice_run                                   # noqa: E402
from measure.waveform import WaveformError, crossings, load, number  # noqa: E402

TAPS         = ROOT / "spice" / "tap_buffer.sp"
KIT_MISMATCH = Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                    "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")

TERMS = ["delvto", "factuo", "w", "l"]
ROLES = ["footer", "switch", "pmos", "leaf_n", "leaf_p", "mid_n", "mid_p",
         "root_n", "root_p", "previous"]

# Chain stimulus and solver
EDGE     = 0.5e-9
T_RISE   = 1e-9
OPTIONS  = "method=gear reltol=3e-4 klu"
STEP_MAX = 100e-12


# One ngspice process at a time, whatever the threads, so that the sign-off's
# -j alone sets how many share the machine
SLOTS = threading.Semaphore(1)


class SimulationError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class Run:
    log: str
    cpu_s: float
    iterations: int


def simulate(folder, name, text, extra_init=()):
    """Run one deck in its own folder; CPU seconds from the child's rusage."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    ngspice_run.spiceinit(folder, extra_init)
    (folder / name).write_text(text)
    with SLOTS, open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "ngspice.log").read_text(errors="replace")
    cpu = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with {process.returncode} in {folder}")
    for pattern in [r"(?i)\berror\b", r"(?i)timestep too small", r"(?i)\bfailed\b"]:
        found = re.search(pattern, text)
        if found:
            line = text[:found.start()].count("\n") + 1
            raise SimulationError(f"{folder}/ngspice.log:{line}: {found.group(0)}")
    counts = re.findall(r"^Total iterations = (\d+)", text, re.M)
    if not counts:
        raise SimulationError(f"{folder}: no Newton iteration count in ngspice.log")
    return Run(text, cpu, int(counts[-1]))


def values(log, names, source):
    """{name: value} of 'name = value' lines of a log, each exactly once."""
    try:
        table = ngspice_run.printed(log, names)
    except ValueError as error:
        raise SimulationError(f"{source}: {error}") from None
    for name, value in table.items():
        if not np.isfinite(value):
            raise SimulationError(f"{source}: {name} is {value}")
    return table


# ----------------------------------------------------------------------------
# Headers
# ----------------------------------------------------------------------------

def nominal_header(text):
    """The header with the plain libraries in place of the mismatch ones."""
    header = re.sub(r"^(\.lib\s+\S+\s+\w+)_mismatch\s*$", r"\1", text, flags=re.M | re.I)
    if "_mismatch" in header:
        raise SimulationError("the header still names a mismatch library")
    if not re.search(r"^\.lib\s+\S*cornerMOSlv\.lib\s+mos_\w+$", header, re.M | re.I):
        raise SimulationError("the header has no low-voltage MOS corner library")
    return header


def kit_sigmas(path=KIT_MISMATCH):
    """Mismatch coefficients of the low-voltage MOS from the kit's library."""
    text = Path(path).read_text()
    table = {}
    for kind in ["nmos", "pmos"]:
        for term, key in [("delvto", "delvto"), ("factuo", "factuo"), ("w", "dw"),
                          ("l", "dl")]:
            found = re.findall(rf"^\.param\s+sg13g2_lv_{kind}_{key}_mm\s*=\s*(\S+)",
                               text, re.M)
            if len(found) != 1:
                raise SimulationError(f"{path}: no single sg13g2_lv_{kind}_{key}_mm")
            table[kind, term] = float(found[0])
    return table


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------



def subckt(netlist_text, name):
    """Text of the first definition of a subcircuit."""
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", netlist_text,
                      re.M | re.S | re.I)
    if not found:
        raise SimulationError(f"the netlist has no subcircuit {name}")
    return found.group(0)


CUT_STAGE = 3           # the array's stage that the chains are made of

# Path of cell 0 through the tree, as nets of the cut stage
PATH_NETS = {
    "leaf":   ("o0", "xmux_l0"),
    "mid":    ("xmux_l0", "xmux_m0"),
    "root":   ("xmux_m0", "out"),
}


@dataclass
class Device:
    name: str           # instance name inside the cut stage
    kind: str           # nmos or pmos
    w: float
    l: float


@dataclass
class Stage:
    text: str           # subcircuit ring_stage_drawn
    roles: dict         # role: [Device], the fingers of that role's device
    devices: int
    capacitors: int


def extracted_stage(netlist_text, stage=CUT_STAGE):
    """One stage cut from the extracted array as subcircuit ring_stage_drawn.

    The cut holds every device and wiring capacitor on the stage's own nets
    and the wiring of its output node. A capacitor to a net of another stage
    goes to VSSA, except one to the next stage's nets or its output node,
    which that stage's cut carries as its input. The devices of each role
    on the path of cell 0 are found by their nets; a footer drawn as two
    fingers is two devices.
    """
    body = subckt(netlist_text, "delay_array")
    own = f"xs{stage}_"
    ports = {f"n{stage - 1}": "in", f"n{stage}": "out", "vbn": "vbn",
             f"c{3 * stage}": "c0", f"c{3 * stage + 1}": "c1", f"c{3 * stage + 2}": "c2",
             f"ev{stage}": "ev", "vdda": "vdda", "vssa": "vssa"}
    following = (f"xs{(stage + 1) % 8}_", f"n{(stage + 1) % 8}")

    def local(net):
        net = net.lower()
        return net[len(own):] if net.startswith(own) else ports.get(net)

    lines = [".subckt ring_stage_drawn in out vbn c0 c1 c2 ev vdda vssa"]
    devices, capacitors = [], 0
    for line in body.splitlines()[1:]:
        fields = line.split()
        if not fields or fields[0][0] not in "xXcC":
            continue
        if fields[0][0] in "xX":
            nets = [net.lower() for net in fields[1:5]]
            if not any(net.startswith(own) for net in nets):
                continue
            mapped = [local(net) for net in nets]
            if None in mapped:
                raise SimulationError(f"device {fields[0]} of stage {stage} reaches "
                                      f"another stage's net")
            lines.append(" ".join([fields[0]] + mapped + fields[5:]))
            devices.append((fields[0].lower(), mapped, fields[5], dict(
                re.findall(r"(\w+)=(\S+)", " ".join(fields[6:])))))
            continue
        a, b = fields[1].lower(), fields[2].lower()
        mine = [net.startswith(own) or net == f"n{stage}" for net in (a, b)]
        if not any(mine) or any(net.startswith(following) for net in (a, b)):
            continue
        lines.append(f"{fields[0]} {local(a) or 'vssa'} {local(b) or 'vssa'} {fields[3]}")
        capacitors += 1
    lines.append(".ends ring_stage_drawn")
    if not devices or capacitors == 0:
        raise SimulationError("the netlist's delay_array is not the extracted array")

    def between(kind, first, second, gate=None):
        found = []
        for name, (drain, grid, source, bulk), model, parameters in devices:
            if model != f"sg13_lv_{kind}" or {drain, source} != {first, second}:
                continue
            if gate is not None and grid != gate:
                continue
            found.append(Device(name, kind, number(parameters["w"]), number(parameters["l"])))
        if not found:
            raise SimulationError(f"no {kind} between {first} and {second} in the cut stage")
        return found

    roles = {
        "footer": between("nmos", "xc0_foot", "vssa", "vbn"),
        "switch": between("nmos", "o0", "xc0_foot", "in"),
        "pmos":   between("pmos", "o0", "vdda", "in"),
    }
    for level, (first, second) in PATH_NETS.items():
        roles[f"{level}_n"] = between("nmos", first, second)
        roles[f"{level}_p"] = between("pmos", first, second)
    roles["previous"] = roles["footer"]
    return Stage("\n".join(lines) + "\n", roles, len(devices), capacitors)


def role_sigma(devices, kind_sigmas, term):
    """Sigma of the mean of a role's fingers for one term."""
    each = []
    for device in devices:
        coefficient = kind_sigmas[device.kind, term]
        area = device.w * device.l * 1e12
        each.append(coefficient / np.sqrt(area) if term in ("delvto", "factuo") else coefficient)
    return float(np.sqrt(np.sum(np.square(each)))) / len(devices)


def nominal_term(device, term):
    return {"delvto": 0.0, "factuo": 1.0, "w": device.w, "l": device.l}[term]


# ----------------------------------------------------------------------------
# Chains
# ----------------------------------------------------------------------------

def node(chain, index):
    return f"{chain}n{index}"


def stage_name(chain, index):
    return f"x{chain}_{index}"


def probes(stage, chain, index, role, term):
    """Instance parameters of the fingers of one role's device in a chain
    stage; the previous footer is the footer of stage index - 1."""
    if role == "previous":
        index -= 1
    return [f"@n.{stage_name(chain, index)}.{device.name}.nsg13_lv_{device.kind}[{term}]"
            for device in stage.roles[role]]


def pwl(vdd, width):
    return (f"pwl(0 0 {T_RISE:.4g} 0 {T_RISE + EDGE:.4g} {vdd} "
            f"{T_RISE + width:.4g} {vdd} {T_RISE + width + EDGE:.4g} 0)")


def chain_lines(chain, length, vdd, width):
    """A chain of cut stages on the path of cell 0, from a pulse source. Each
    stage carries its output node's wiring; every node also drives a tap pair
    and one injector pair, as a ring node does."""
    lines = [f"v{chain}in {chain}in 0 {pwl(vdd, width)}",
             f"r{chain}in {chain}in {node(chain, 0)} 200"]
    for index in range(1, length + 1):
        lines += [
            f"{stage_name(chain, index)} {node(chain, index - 1)} {node(chain, index)} "
            f"vbn low low low ev vdda 0 ring_stage_drawn",
            f"xtap{chain}_{index} {node(chain, index)} tapa{chain}_{index} "
            f"tapb{chain}_{index} vdda 0 tap_pair",
        ]
    loaded = [node(chain, index) for index in range(1, length + 1)]
    loaded += ["low"] * (-len(loaded) % 8)
    for group in range(len(loaded) // 8):
        lines.append(f"xinj{chain}_{group} {' '.join(loaded[8 * group:8 * group + 8])} "
                     f"low rstb low vdda 0 edge_injector")
    return lines


def supplies(vdd):
    return [
        f"vdda vdda 0 {vdd}",
        f"ven  en   0 {vdd}",
        f"vrsb rstb 0 {vdd}",
        f"vev  ev   0 {vdd}",
        "vlow low  0 0",
        "xbias en vbn vdda 0 ctat_bias",
    ]


def head(title, setup):
    return [f"* {title}", "", f".include {setup.header}", f".include {setup.netlist}",
            f".include {setup.stage_file}", f".include {TAPS}", "", *supplies(setup.vdd)]


def control(saves, options=OPTIONS):
    return [".control", "set num_threads=1", f"option {options}",
            "save " + " ".join(f"v({name})" for name in saves)]


def chain_nodesets(template, chain, length):
    """Operating point of a chain taken from the template chain 's', stage by
    stage of the same parity. The op of a chain alone needs gmin stepping
    (about 340 iterations); from these it converges in a few."""
    table = {}
    for name, value in template.items():
        if name == "vbn" or name.startswith("xbias."):
            table[name] = value
    for index in range(1, length + 1):
        model = 3 if index % 2 else 2
        prefix = f"{stage_name('s', model)}."
        for name, value in template.items():
            if name.startswith(prefix):
                table[f"{stage_name(chain, index)}.{name[len(prefix):]}"] = value
        table[node(chain, index)] = template[node("s", model)]
        table[f"tapa{chain}_{index}"] = template[f"tapas_{model}"]
        table[f"tapb{chain}_{index}"] = template[f"tapbs_{model}"]
    table[node(chain, 0)] = template[node("s", 0)]
    return [f".nodeset v({name})={value:.6g}" for name, value in table.items()]


def bias_nodesets(bias):
    return [f".nodeset v(vbn)={bias['vbn']:.6g}"] + \
        [f".nodeset v(xbias.{name})={value:.6g}" for name, value in bias.items()
         if name != "vbn"]


# ----------------------------------------------------------------------------
# Operating point of the template chain
# ----------------------------------------------------------------------------

@dataclass
class Setup:
    folder: Path        # the corner's folder
    header: Path        # nominal or mismatch header file
    netlist: Path
    stage_file: Path    # ring_stage_drawn
    stage: Stage
    vdd: float
    bias: dict          # settled bias node voltages, for nodesets
    template: dict = None


SENSE_LENGTH = 4        # drive, previous, measured, load
SENSE_STAGE  = 3


def template_op(setup):
    """Operating point of the sensitivity chain, every node printed."""
    lines = head("Template chain, operating point", setup)
    lines += chain_lines("s", SENSE_LENGTH, setup.vdd, 10e-9)
    lines += ["", *bias_nodesets(setup.bias)]
    lines += [".control", "set num_threads=1", f"option {OPTIONS}", "op", "print all",
              "rusage totiter", ".endc", ".end", ""]
    run = simulate(setup.folder / "template", "template.sp", "\n".join(lines))
    table = {}
    for line in run.log.splitlines():
        match = re.match(r"^([\w.]+) = (\S+)$", line.strip())
        if match and "#" not in match.group(1):
            table[match.group(1).lower()] = float(match.group(2))
    for name in ["vbn", node("s", 0), node("s", 2), node("s", 3), "tapas_2", "tapbs_3"]:
        if name not in table:
            raise SimulationError(f"{setup.folder}/template: no operating point of {name}")
    if abs(table["vbn"] - setup.bias["vbn"]) > 2e-3:
        raise SimulationError(f"VBN of the chain ({table['vbn']:.4f} V) is not that of the "
                              f"settled bias ({setup.bias['vbn']:.4f} V)")
    return table, run


# ----------------------------------------------------------------------------
# Sensitivities
# ----------------------------------------------------------------------------

# The measured stage's rise is the pulse's trailing edge. Its input must have
# rested for RESTED_GAP nominal falls, beyond which the rise is within 1% of a
# rested input's, or the rise and its sensitivities are those of a short gap.
# At ss_cold (tf 3.1 ns) a 6.5 ns source left 1.8 tf, and the own footer's
# sensitivity of the rise came out at -23 ns/V against 0 in the draws.
SENSE_WIDTH = 10e-9     # the draws' narrowest source
SENSE_TAIL  = 9e-9      # from the pulse's trailing edge to the stop, slowest corner
RESTED_GAP  = 2.5       # in nominal tf


def perturbations(stage, sigmas):
    """(role, term, step) of every term, one sigma of the mean of the role's
    fingers, applied to every finger alike."""
    return [(role, term, role_sigma(stage.roles[role], sigmas, term))
            for role in ROLES for term in TERMS]


def sensitivity_deck(setup, steps):
    half = setup.vdd / 2
    stop = T_RISE + SENSE_WIDTH + SENSE_TAIL
    inner, outer = node("s", SENSE_STAGE - 1), node("s", SENSE_STAGE)
    lines = head("Nominal ring stage, one mismatch term at a time", setup)
    lines += chain_lines("s", SENSE_LENGTH, setup.vdd, SENSE_WIDTH)
    lines += ["", *chain_nodesets(setup.template, "s", SENSE_LENGTH), ""]
    lines += control(["vbn", inner, outer])
    footer = probes(setup.stage, "s", SENSE_STAGE, "footer", "delvto")[0]
    lines += [f"let nominal_delvto = {footer}", "print nominal_delvto"]

    def measure(index):
        return [
            f"tran 10p {stop:.4g} 0 {STEP_MAX:.3g}",
            f"meas tran vbn_{index} find v(vbn) at=0",
            f"meas tran in_rise_{index} when v({inner})={half:.6g} rise=1",
            f"meas tran in_fall_{index} when v({inner})={half:.6g} fall=1",
            f"meas tran out_fall_{index} when v({outer})={half:.6g} fall=1",
            f"meas tran out_rise_{index} when v({outer})={half:.6g} rise=1",
            f"meas tran low_fall_{index} when v({outer})={0.4 * setup.vdd:.6g} fall=1",
            f"meas tran high_fall_{index} when v({outer})={0.6 * setup.vdd:.6g} fall=1",
            f"meas tran low_rise_{index} when v({outer})={0.4 * setup.vdd:.6g} rise=1",
            f"meas tran high_rise_{index} when v({outer})={0.6 * setup.vdd:.6g} rise=1",
            "destroy all",
        ]

    lines += measure(0)
    for index, (role, term, step) in enumerate(steps, 1):
        targets = list(zip(probes(setup.stage, "s", SENSE_STAGE, role, term),
                           setup.stage.roles[role]))
        lines += [f"alter {target} = {nominal_term(device, term) + step:.9g}"
                  for target, device in targets]
        lines += measure(index)
        lines += [f"alter {target} = {nominal_term(device, term):.9g}"
                  for target, device in targets]
    lines += ["rusage totiter", ".endc", ".end", ""]
    return "\n".join(lines)


def rested(in_rise, in_fall, tf, source):
    """Fail unless the measured stage's input pulse, in every run, lasts
    RESTED_GAP nominal falls."""
    gap = np.asarray(in_fall, dtype=float) - np.asarray(in_rise, dtype=float)
    if not np.isfinite(tf) or tf <= 0:
        raise SimulationError(f"{source}: the nominal tf is {tf}")
    if not np.all(np.isfinite(gap)) or gap.min() < RESTED_GAP * tf:
        raise SimulationError(f"{source}: the measured stage's input pulse lasts "
                              f"{np.min(gap) / tf:.2f} tf, under the {RESTED_GAP} tf of a "
                              f"rested trailing edge")
    return gap


def sensitivity_runs(setup, steps):
    """tf and tr (s) of the nominal stage and of each perturbed one, index 0
    nominal, with the output slopes of the nominal edges (V/s)."""
    run = simulate(setup.folder / "sensitivity", "sensitivity.sp",
                   sensitivity_deck(setup, steps))
    source = f"{setup.folder}/sensitivity"
    check = values(run.log, ["nominal_delvto"], source)["nominal_delvto"]
    if check != 0:
        raise SimulationError(f"{source}: the nominal footer carries a delvto of {check:.3g} V")
    count = len(steps) + 1
    keys = ["vbn", "in_rise", "in_fall", "out_fall", "out_rise", "low_fall", "high_fall",
            "low_rise", "high_rise"]
    table = values(run.log, [f"{key}_{index}" for index in range(count) for key in keys],
                   source)
    column = {key: np.array([table[f"{key}_{index}"] for index in range(count)])
              for key in keys}
    if np.ptp(column["vbn"]) > 1e-3 or abs(column["vbn"][0] - setup.bias["vbn"]) > 2e-3:
        raise SimulationError(f"{source}: VBN moved between runs or left the settled bias")
    tf = column["out_fall"] - column["in_rise"]
    tr = column["out_rise"] - column["in_fall"]
    if (tf <= 0).any() or (tr <= 0).any():
        raise SimulationError(f"{source}: an output edge comes before its input edge")
    rested(column["in_rise"], column["in_fall"], tf[0], source)
    slopes = {"fall": 0.2 * setup.vdd / (column["low_fall"][0] - column["high_fall"][0]),
              "rise": 0.2 * setup.vdd / (column["high_rise"][0] - column["low_rise"][0])}
    return tf, tr, slopes, run


# ----------------------------------------------------------------------------
# Delay against the time since the input's last edge
# ----------------------------------------------------------------------------

GAP_LENGTH = 7
# Source widths in units of the nominal tf. The narrowest die in the first
# stage, whose input is the source's and not a ring node's, or leave a low
# pulse at node 1 narrow enough to find the low pass width where the stage
# swallows every high pulse that could make one (ff, wcs, 125 C).
GAP_WIDTHS = [0.85, 0.90, 0.95, 1.00, 1.05, 1.12, 1.19, 1.26, 1.33, 1.40, 1.47, 1.54,
              1.61, 1.68, 1.80, 2.0, 2.6, 4.0]


def gap_deck(setup, widths, per_stage):
    nodes = [node("g", index) for index in range(GAP_LENGTH + 1)]
    lines = head("Chain driven by pulses of several widths", setup)
    lines += chain_lines("g", GAP_LENGTH, setup.vdd, widths[0])
    lines += ["", *chain_nodesets(setup.template, "g", GAP_LENGTH), ""]
    lines += control(nodes)
    lines += ["set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for index, width in enumerate(widths):
        stop = T_RISE + width + 1.2 * GAP_LENGTH * per_stage + 1e-9
        points = pwl(setup.vdd, width)[4:-1]
        lines += [f"alter @vgin[pwl] = [ {points} ]",
                  f"tran 10p {stop:.4g} 0 {STEP_MAX:.3g}",
                  f"wrdata gap{index}.txt " + " ".join(f"v({name})" for name in nodes),
                  "destroy all"]
    lines += ["rusage totiter", ".endc", ".end", ""]
    return "\n".join(lines)


def gap_runs(setup, tf, tr):
    """Records of the gap chain, one (t, [v of node 0..length]) per width."""
    widths = [width * tf for width in GAP_WIDTHS]
    folder = setup.folder / "gap"
    run = simulate(folder, "gap.sp", gap_deck(setup, widths, (tf + tr) / 2))
    records = []
    for index in range(len(widths)):
        names = [f"v({node('g', k)})" for k in range(GAP_LENGTH + 1)]
        try:
            record = load(folder / f"gap{index}.txt", ["time"] + names)
        except WaveformError as error:
            raise SimulationError(str(error)) from None
        records.append((record["time"], [record[name] for name in names]))
    return records, run


def pulse_events(t, nodes, vdd):
    """What each node of a chain did with the pulse from the source.

    Returns rows (node, polarity, leading, trailing, extreme): the times of
    the pulse's first two crossings of vdd/2 at that node (NaN where it has
    none), polarity +1 for a high pulse, and the node's farthest excursion
    toward the pulse's level before its trailing crossing, or over the whole
    record where it has none.
    """
    half = vdd / 2
    rows = []
    for index, v in enumerate(nodes):
        polarity = -1 if v[0] > half else 1
        found = crossings(t, v, half, "both", start=T_RISE)
        leading = found[0] if found.size > 0 else np.nan
        trailing = found[1] if found.size > 1 else np.nan
        window = t <= trailing if np.isfinite(trailing) else np.ones_like(t, dtype=bool)
        extreme = v[window].max() if polarity > 0 else v[window].min()
        rows.append((index, polarity, leading, trailing, extreme))
    return rows


# ----------------------------------------------------------------------------
# Noise at the switching point
# ----------------------------------------------------------------------------

NOISE_BAND  = (1e6, 1e11)  # Hz
NOISE_LOW   = 1e3          # Hz, lower edge of the printed flicker comparison
BOLTZMANN   = 1.380649e-23


def noise_deck(setup, temp):
    half = setup.vdd / 2
    lines = head("One stage at its switching point, and poly resistor dividers", setup)
    lines += chain_lines("j", 2, setup.vdd, 10e-9)
    lines = [line for line in lines if not line.startswith(("vjin", "rjin"))]
    lines += [
        "vjin jn0 0 dc 0 ac 1",
        "",
        "* Resistor dividers, for the noise check",
        "vrppd rppd_top 0 dc 1 ac 1",
        "xrp1 rppd_top rppd_mid 0 rppd w=0.5u l=10u",
        "xrp2 rppd_mid 0 0 rppd w=0.5u l=10u",
        "vrsil rsil_top 0 dc 1 ac 1",
        "xrs1 rsil_top rsil_mid 0 rsil w=0.5u l=10u",
        "xrs2 rsil_mid 0 0 rsil w=0.5u l=10u",
        "", *chain_nodesets(setup.template, "j", 2), "",
        # KLU breaks .noise, so this deck keeps the default solver
        ".control", "set num_threads=1", "option method=gear reltol=3e-4",
        f"dc vjin 0 {setup.vdd} 2m",
        f"meas dc switch_v when v(jn1)={half:.6g}",
        "alter @vjin[dc] = $&switch_v",
        "op",
        "let stage_v = v(jn1)",
        "let rppd_i = i(vrppd)",
        "let rsil_i = i(vrsil)",
        "print stage_v rppd_i rsil_i",
        f"noise v(jn1) vjin dec 20 {NOISE_LOW:.3g} {NOISE_BAND[1]:.3g}",
        "setplot noise1",
        "let f = frequency",
        "let density = onoise_spectrum^2",
        f"let band = f ge {NOISE_BAND[0]:.3g}",
        "let upper = density * band",
        "let total_all = integ(density)",
        "let total_band = integ(upper)",
        "let noise_all = total_all[length(total_all) - 1]",
        "let noise_band = total_band[length(total_band) - 1]",
        "print noise_all noise_band",
        "setplot const",
        f"noise v(rppd_mid) vrppd lin 1 {NOISE_BAND[0]:.3g} {NOISE_BAND[0]:.3g}",
        "let rppd_density = onoise_spectrum",
        "print rppd_density",
        f"noise v(rsil_mid) vrsil lin 1 {NOISE_BAND[0]:.3g} {NOISE_BAND[0]:.3g}",
        "let rsil_density = onoise_spectrum",
        "print rsil_density",
        "rusage totiter", ".endc", ".end", ""]
    return "\n".join(lines)


def noise_run(setup, temp):
    """Output noise of a stage at its switching point (V rms over the band and
    over the band down to NOISE_LOW), and each poly divider's noise against
    the thermal noise of its two halves in parallel."""
    folder = setup.folder / "noise"
    run = simulate(folder, "noise.sp", noise_deck(setup, temp))
    source = f"{folder}/ngspice.log"
    table = values(run.log, ["switch_v", "stage_v", "rppd_i", "rsil_i", "noise_all",
                             "noise_band", "rppd_density", "rsil_density"], source)
    if abs(table["stage_v"] - setup.vdd / 2) > 0.02 * setup.vdd:
        raise SimulationError(f"{source}: the stage output sits at {table['stage_v']:.3f} V, "
                              f"not at its switching point")
    kelvin = temp + 273.15
    checks = {}
    for name in ["rppd", "rsil"]:
        # Two equal halves in series across 1 V, seen in parallel from the middle
        half = 0.5 / abs(table[f"{name}_i"])
        checks[name] = table[f"{name}_density"] / np.sqrt(4 * BOLTZMANN * kelvin * half / 2)
    return {"switch_v": table["switch_v"], "noise_all_v": np.sqrt(table["noise_all"]),
            "noise_band_v": np.sqrt(table["noise_band"]), "checks": checks}, run


# ----------------------------------------------------------------------------
# Monte Carlo stage draws
# ----------------------------------------------------------------------------

DRAW_CHAINS  = 12
DRAW_LENGTH  = 13       # drive, settle, ten measured, load
DRAW_FIRST   = 3        # first measured stage, whose input slope is a ring node's
DRAW_WIDTH   = 10e-9    # a 7 ns pulse died in one chain of seed 1 at tt
# A chain's pulse narrows or widens by the stages' tf - tr, and the narrowing
# feeds on itself as in the ring's collapse. At ss_cold one chain fell from
# 8.4 to 4.4 ns over ten stages, 1.4 nominal tf where RESTED_GAP asks 2.5, and
# its last stage's fall came out 0.5 ns short. The source is widened with tf.
DRAW_REST    = 4.5      # source width in nominal tf, slow corners
DRAW_STEP    = 250e-12  # 5 ps rms on tf - tr against steps of 100 ps
DRAW_OPTIONS = "method=gear klu"
# The chains switch in step, 96 footers at each position against 8 or 16 in
# the ring, and their kick through the footers' gate-drain capacitance moved
# VBN by 7 mV at ff_hot_wcs on the bias's own 1.9 pF. That drift came out as
# a residual of 30 to 80 ps common to every chain at a position (OCPUF design
# failures, "The draws' shared bias"), so the bench holds VBN for the draws.
DRAW_HOLD    = 1e-9


def draw_stages():
    """(chain, stage) of every measured stage."""
    return [(f"m{chain}", stage) for chain in range(DRAW_CHAINS)
            for stage in range(DRAW_FIRST, DRAW_LENGTH)]


def draw_probes(stage):
    """Every instance parameter that the draw deck prints."""
    names = []
    for chain in [f"m{c}" for c in range(DRAW_CHAINS)]:
        for index in range(1, DRAW_LENGTH):
            for role in ROLES[:-1]:
                for term in TERMS:
                    names += probes(stage, chain, index, role, term)
    return names


def draw_width(tf):
    return max(DRAW_WIDTH, DRAW_REST * tf)


def draw_deck(setup, per_stage, tf):
    half = setup.vdd / 2
    width = draw_width(tf)
    stop = T_RISE + width + 1.15 * (DRAW_LENGTH - 1) * per_stage + 1e-9
    chains = [f"m{chain}" for chain in range(DRAW_CHAINS)]
    lines = head(f"Ring stages with mismatch, {DRAW_CHAINS} chains of {DRAW_LENGTH}", setup)
    for chain in chains:
        lines += chain_lines(chain, DRAW_LENGTH, setup.vdd, width)
    lines += [f"chold vbn 0 {DRAW_HOLD:.3g}", ""]
    for chain in chains:
        lines += chain_nodesets(setup.template, chain, DRAW_LENGTH)
    lines += ["", *control([node(chain, index) for chain in chains
                            for index in range(DRAW_LENGTH)], DRAW_OPTIONS)]
    lines.append(f"tran 10p {stop:.4g} 0 {DRAW_STEP:.3g}")
    for chain in chains:
        for index in range(1, DRAW_LENGTH):
            for edge in ["rise", "fall"]:
                lines.append(f"meas tran {edge}_{chain}_{index} "
                             f"when v({node(chain, index)})={half:.6g} {edge}=1")
    lines += [f"print {name}" for name in draw_probes(setup.stage)]
    lines += ["rusage totiter", ".endc", ".end", ""]
    return "\n".join(lines)


def draw_runs(setup, per_stage, tf, name):
    """tf, tr (s), the input pulse widths and the terms of every measured stage.

    Returns tf, tr and the widths as arrays over draw_stages(), and
    terms[role][term] as arrays over the same stages of each term's
    deviation from nominal, the mean over the role's fingers.
    """
    folder = setup.folder / name
    run = simulate(folder, "draws.sp", draw_deck(setup, per_stage, tf))
    source = f"{folder}/ngspice.log"
    edges = values(run.log, [f"{edge}_m{chain}_{index}" for chain in range(DRAW_CHAINS)
                             for index in range(1, DRAW_LENGTH) for edge in ["rise", "fall"]],
                   source)
    printed = {key.lower(): value for key, value in
               values(run.log, draw_probes(setup.stage), source).items()}
    tf, tr, widths = [], [], []
    terms = {role: {term: [] for term in TERMS} for role in ROLES}
    for chain, index in draw_stages():
        fall = edges[f"fall_{chain}_{index}"] - edges[f"rise_{chain}_{index - 1}"]
        rise = edges[f"rise_{chain}_{index}"] - edges[f"fall_{chain}_{index - 1}"]
        if fall <= 0 or rise <= 0:
            raise SimulationError(f"{source}: stage {index} of chain {chain} has an output "
                                  f"edge before its input edge")
        tf.append(fall)
        tr.append(rise)
        widths.append(abs(edges[f"fall_{chain}_{index - 1}"] -
                          edges[f"rise_{chain}_{index - 1}"]))
        for role in ROLES:
            devices = setup.stage.roles[role]
            for term in TERMS:
                names = probes(setup.stage, chain, index, role, term)
                deviation = [printed[name.lower()] - nominal_term(device, term)
                             for name, device in zip(names, devices)]
                terms[role][term].append(np.mean(deviation))
    terms = {role: {term: np.array(column) for term, column in table.items()}
             for role, table in terms.items()}
    return np.array(tf), np.array(tr), np.array(widths), terms, run


# ----------------------------------------------------------------------------
# Bias, launch and cell positions on the extracted array
# ----------------------------------------------------------------------------

def with_rusage(deck):
    """The deck with its iteration count printed once, at the end."""
    if re.search(r"^rusage totiter$", deck, re.M):
        return deck
    head_text, tail_text = deck.rsplit(".endc", 1)
    return head_text + "rusage totiter\n.endc" + tail_text


def settled_bias(folder, header, vdd):
    """Bias node voltages after the bias bench's start-up transient."""
    import balance
    run = simulate(folder / "bias", "bias.sp", with_rusage(balance.bias_deck(header, vdd)))
    names = [f"{name}_v" for name in balance.BIAS_NODES] + ["vbn_early"]
    table = values(run.log, names, f"{folder}/bias")
    if abs(table["vbn_v"] - table.pop("vbn_early")) > balance.SETTLED_V:
        raise SimulationError(f"{folder}/bias: VBN still moves at the end of the start-up")
    return {name[:-2]: value for name, value in table.items()}, run


LAUNCH_FALL  = 5e-9     # CLK falls this long after the operating point
LAUNCH_AFTER = 2.5      # run after CLK falls, in nominal tf, plus 2 ns
LAUNCH_EDITS = [
    # EN high from the start, the bias from its settled point, and an early
    # fall of CLK, in place of the bias's own 1.5 us start-up
    (r"^(venp\s+en_pin\s+0\s+)pwl\(.*\)$", r"\g<1>{vdd}"),
    (r"^(\.param\s+t_fall\s*=\s*)\S+$", rf"\g<1>{LAUNCH_FALL:.4g}"),
]


def launch_deck(folder, header, netlist, vdd, bias, tf):
    import ring
    circuit = (ROOT / ring.CIRCUIT).read_text()
    for pattern, replacement in LAUNCH_EDITS:
        circuit, count = re.subn(pattern, replacement, circuit, flags=re.M)
        if count != 1:
            raise SimulationError(f"{ring.CIRCUIT}: {count} lines match {pattern}")
    (folder / "ring_circuit.sp").write_text(circuit)
    half = vdd / 2
    return "\n".join([
        "* OCPUF ring without mismatch, launch of both edges", "",
        f".include {header}", f".include {netlist}", f".include {folder / 'ring_circuit.sp'}",
        "", f".nodeset v(vbn)={bias['vbn']:.6g}",
        *[f".nodeset v(xbias.{name})={value:.6g}" for name, value in bias.items()
          if name != "vbn"],
        ".control", "set num_threads=1", f"option {ring.OPTIONS[-1]}",
        "save v(clk) v(n0) v(n4) v(vbn)",
        f"tran 10p {LAUNCH_FALL + LAUNCH_AFTER * tf + 2e-9:.4g} 0 50p",
        "meas tran vbn_start find v(vbn) at=0",
        f"meas tran clk_fall when v(clk)={half:.6g} fall=1",
        f"meas tran a_cross when v(n0)={half:.6g} fall=1",
        f"meas tran b_cross when v(n4)={half:.6g} rise=1",
        "rusage totiter", ".endc", ".end", ""])


def launch_run(folder, header, netlist, vdd, bias, tf):
    """Times from CLK falling to edge A at n0 and edge B at n4 (s), in the
    ring bench's circuit on the extracted array without mismatch."""
    target = folder / "launch"
    target.mkdir(parents=True, exist_ok=True)
    run = simulate(target, "launch.sp", launch_deck(target, header, netlist, vdd, bias, tf),
                   ["set norefvalue", f"setcs sourcepath = ( $sourcepath '{ROOT}' )"])
    table = values(run.log, ["vbn_start", "clk_fall", "a_cross", "b_cross"], f"{target}")
    if abs(table["vbn_start"] - bias["vbn"]) > 2e-3:
        raise SimulationError(f"{target}: VBN starts at {table['vbn_start']:.4f} V, the bias "
                              f"run settled at {bias['vbn']:.4f} V")
    if not LAUNCH_FALL < table["clk_fall"] < LAUNCH_FALL + 2e-9:
        raise SimulationError(f"{target}: CLK falls at {table['clk_fall']:.4g} s")
    launch = (table["a_cross"] - table["clk_fall"], table["b_cross"] - table["clk_fall"])
    if min(launch) <= 0:
        raise SimulationError(f"{target}: an edge crosses before CLK falls")
    return launch, run


def position_deck(header, netlist, vdd, position, bias, stop):
    import balance
    return with_rusage(balance.array_deck(header, netlist, vdd, position, bias, balance.LATE,
                                          stop, balance.OPTIONS[0]))


def first_delays(t, nodes, vdd, t_release):
    """Delay and gap (s) of the first fall and rise of every stage that an
    input edge after the release causes. The gap is the time from the
    input's previous crossing after the release, inf where it has none."""
    half = vdd / 2
    delay = np.zeros((8, 2))
    gap = np.zeros((8, 2))
    for stage in range(8):
        v_in, v_out = nodes[stage - 1], nodes[stage]
        for column, (out, cause) in enumerate([("falling", "rising"), ("rising", "falling")]):
            found = None
            for t_out in crossings(t, v_out, half, out, start=t_release):
                inputs = crossings(t, v_in, half, cause, start=t_release, end=t_out)
                if inputs.size:
                    found = (t_out, inputs[-1])
                    break
            if found is None:
                raise WaveformError(f"stage {stage} has no {out} output edge caused by "
                                    f"its input after the release")
            earlier = crossings(t, v_in, half, "both", start=t_release, end=found[1])
            earlier = earlier[earlier < found[1]]
            delay[stage, column] = found[0] - found[1]
            gap[stage, column] = found[1] - earlier[-1] if earlier.size else np.inf
    return delay, gap


def position_runs(folder, header, netlist, vdd, bias, lap):
    """Delay and gap of every cell of the extracted array, [stage, cell,
    fall|rise], from eight runs that each select one cell in every stage."""
    import balance
    stop = balance.T_RELEASE + 1.1 * lap + 3e-9

    def one(position):
        target = folder / f"position{position}"
        run = simulate(target, "array.sp",
                       position_deck(header, netlist, vdd, position, bias, stop))
        names = [f"v(n{k})" for k in range(8)]
        record = load(target / "array.txt", ["time"] + names)
        delay, gap = first_delays(record["time"], [record[name] for name in names], vdd,
                                  balance.T_RELEASE)
        return delay, gap, run

    with ThreadPoolExecutor(2) as workers:
        results = list(workers.map(one, range(8)))
    delay = np.stack([result[0] for result in results], axis=1)
    gap = np.stack([result[1] for result in results], axis=1)
    return delay, gap, [result[2] for result in results]
