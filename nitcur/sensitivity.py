"""Nitcur mismatch sensitivity bench"""

import itertools
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from nitcur.bias_loops import inline, logical_lines
from nitcur.measure import MeasureError, format_figures, read_devices

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sensitivity.sp"
CORE_SCHEMATIC = ROOT / "circuits" / "nitcur_core.sp"
CORE = "nitcur_core"

# The deck's output current, its input source and the DC input step, in amperes
OUTPUT = "i(vload)"
SOURCE = "isignal"
INPUT_STEP = 20e-6

# Steps: a MOS threshold in volts, a MOS mobility and a MIM capacitance as factors
THRESHOLD_STEP = 1e-3
MOBILITY_STEP = 0.01
CAPACITANCE_STEP = 0.01

# Largest drift of the nominal point between the first and the last run of the loop
RESTORE_OFFSET = 1e-10
RESTORE_GAIN = 1e-6

# Where the kit keeps its mismatch
# The MOS sigmas are .params of sg13g2_moshv_mismatch.lib (sg13g2_moslv_mismatch.lib for
# low-voltage devices): MODEL_delvto_mm in V um and MODEL_factuo_mm in um, which
# sg13g2_moshv_mod_mismatch.lib divides by sqrt(m l w) in um2, and MODEL_dw_mm and
# MODEL_dl_mm in m, drawn once an instance whatever its size. The MIM sigma is
# cap_carea_mm of capacitors_mod_mismatch.lib, divided there by sqrt(l w) in um2.
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
MOS_MISMATCH = ("sg13g2_moshv_mismatch.lib", "sg13g2_moslv_mismatch.lib")
CAPACITOR_MISMATCH = "capacitors_mod_mismatch.lib"

# R3_CMC resistors carry their own mismatch: sw_mman=1 applies nsmm_rsh, nsmm_w and
# nsmm_l standard deviations of the model's smm_rsh (%um), smm_w and smm_l (um^1.5),
# which resistors_mod_mismatch.lib sets for each kind (rppd: 1.5 %um, 0.01, 0.01).
# The bench switches sw_mman on with all three at zero and steps each by one, so a
# resistor's sigma is the kit's own, contact resistance left out as the kit leaves it.
RESISTOR_DRAWS = ("nsmm_rsh", "nsmm_w", "nsmm_l")

# What the device listing asks of every device
QUANTITIES = ("w", "l", "mult", "delvto", "factuo", "sw_mman", *RESISTOR_DRAWS, "scale", "dc")

# Terms of the sum, as the report names them
TERMS = ("threshold", "mobility", "width", "length", "resistor", "capacitor")

# Devices that the report names one by one
LARGEST = 10


# Kit sigmas


def read_parameters(path):
    """Return {name: value} of the numeric .param lines of a kit library."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    parameters = {}
    for match in re.finditer(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text,
                             flags=re.MULTILINE | re.IGNORECASE):
        parameters[match[1].lower()] = float(match[2])
    return parameters


def read_capacitor_sigma(path):
    """Return the relative sigma of a MIM capacitor of 1 um2, from the kit's cap_cmim."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({error.strerror})") from None
    match = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", text)
    if not match:
        raise MeasureError(f"{path}: no cap_carea_mm draw")
    return float(match[1])


@dataclass
class Kit:
    """The kit's mismatch: MOS parameters by name and the MIM capacitor's sigma."""

    mos: dict
    capacitor: float

    @classmethod
    def load(cls, folder=KIT_MODELS):
        mos = {}
        for name in MOS_MISMATCH:
            mos |= read_parameters(Path(folder) / name)
        return cls(mos=mos, capacitor=read_capacitor_sigma(Path(folder) / CAPACITOR_MISMATCH))

    def mos_sigmas(self, model, width, length, multiplier):
        """Return the sigmas of a MOS: threshold in V, mobility, width and length as current factors."""
        prefix = model.removesuffix("_psp")
        names = [f"{prefix}_{part}_mm" for part in ("delvto", "factuo", "dw", "dl")]
        missing = [name for name in names if name not in self.mos]
        if missing:
            raise MeasureError(f"model {model}: the kit gives no {', '.join(missing)}")
        area = multiplier * width * length * 1e12
        threshold, mobility, width_draw, length_draw = (self.mos[name] for name in names)
        return {"threshold": threshold / math.sqrt(area),
                "mobility": mobility / math.sqrt(area),
                "width": width_draw / width,
                "length": length_draw / length}


# Netlists


@dataclass
class Leaf:
    """A kit device of a flattened netlist.

    path holds its instance names from the top, cells the subcircuit of each level
    above it, model its kit subcircuit, nets its nets by their flat names and local
    its nets as the subcircuit that holds it names them.
    """

    path: tuple
    cells: tuple
    model: str
    nets: tuple
    local: tuple


def instance_fields(line):
    """Return (name, nets, subcircuit) of an instance line, or None for another line."""
    fields = re.split(r"\s\$\s|;", f"{line} ", maxsplit=1)[0].lower().split()
    if not fields or not fields[0].startswith("x"):
        return None
    words = list(itertools.takewhile(lambda word: "=" not in word and word != "params:",
                                     fields[1:]))
    if len(words) < 2:
        return None
    return fields[0], tuple(words[:-1]), words[-1]


def read_cells(text):
    """Return {subcircuit: (ports, instances)} and the top-level instances of a netlist."""
    cells, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.lower().split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = tuple(itertools.takewhile(
                lambda word: "=" not in word and word != "params:", words[2:]))
            current = (words[1], ports, [])
        elif words[0] == ".ends" and current:
            cells[current[0]] = (current[1], current[2])
            current = None
        else:
            instance = instance_fields(line)
            if instance:
                (current[2] if current else top).append(instance)
    return cells, top


def flatten(cells, instances, separator=".", path=(), above=(), nets=None):
    """Return the kit devices under the instances.

    A port takes its parent's net; any other net is named by the instance path and
    its local name, joined by the separator, as ngspice ('.') or Magic ('_') does.
    """
    nets = {} if nets is None else nets
    leaves = []
    for name, local, cell in instances:
        flat = tuple(nets.get(net, separator.join((*path, net))) for net in local)
        if cell not in cells:
            leaves.append(Leaf((*path, name), above, cell, flat, local))
            continue
        ports, inner = cells[cell]
        if len(ports) != len(flat):
            raise MeasureError(f"{name}: {len(flat)} nets for the {len(ports)} ports of {cell}")
        leaves += flatten(cells, inner, separator, (*path, name), (*above, cell),
                          dict(zip(ports, flat)))
    return leaves


# Groups


def place_label(names):
    """Return the group of a device from its instance names below the core.

    The group is the core's instance that holds it, the block within that, and the
    first word of the device's own name: COA B's inn mirror reads coa_b tr inn.
    """
    names = [name.removeprefix("x") for name in names]
    label = [names[0]]
    if len(names) > 2:
        label.append(names[-2])
    label.append(names[-1].split("_")[0])
    return tuple(label)


def is_mos(model):
    return model.startswith("sg13_") and model.endswith(("_nmos", "_pmos"))


@dataclass
class Reference:
    """The schematic's core devices with their groups, and the nets that an extraction
    names differently: its own unnamed nets, and the schematic nets it lost."""

    devices: list
    unnamed: set
    lost: set

    def agree(self, extracted, schematic, pieces=False):
        """Tell whether an extracted net may be a schematic net.

        A resistor drawn in pieces has joints that the schematic lacks, so for
        pieces an unnamed net may stand for any net.
        """
        if extracted in self.unnamed:
            return pieces or schematic in self.lost
        return extracted == schematic

    def matches(self, device, reference):
        """Tell whether an extracted device may be a schematic device."""
        if device.model != reference.model or len(device.local) != len(reference.nets):
            return False
        if is_mos(device.model):
            drain, gate, source, bulk = device.local
            other_drain, other_gate, other_source, other_bulk = reference.nets
            if not (self.agree(gate, other_gate) and self.agree(bulk, other_bulk)):
                return False
            orders = [(other_drain, other_source), (other_source, other_drain)]
            return any(self.agree(drain, first) and self.agree(source, second)
                       for first, second in orders)
        return any(all(self.agree(mine, theirs, pieces=True)
                       for mine, theirs in zip(device.local, order))
                   for order in itertools.permutations(reference.nets))

    def label(self, device):
        """Return the group that every schematic device the extracted one may be shares."""
        labels = [label for reference, label in self.devices if self.matches(device, reference)]
        return common_label(labels) or ("ungrouped",)


def common_label(labels):
    """Return the longest start that all labels share; none for no labels."""
    common = []
    for parts in zip(*labels):
        if len(set(parts)) != 1:
            break
        common.append(parts[0])
    return tuple(common)


def schematic_reference(text, extracted_instances):
    """Return the Reference of the schematic's core against an extracted core's instances."""
    cells, _ = read_cells(text)
    if CORE not in cells:
        raise MeasureError(f"no subcircuit {CORE} in the schematic")
    ports, instances = cells[CORE]
    leaves = flatten(cells, instances, separator="_", nets={port: port for port in ports})
    schematic_nets = {net for leaf in leaves for net in leaf.nets}
    extracted_nets = {net for _, nets, _ in extracted_instances for net in nets}
    return Reference(devices=[(leaf, place_label(leaf.path)) for leaf in leaves],
                     unnamed=extracted_nets - schematic_nets,
                     lost=schematic_nets - extracted_nets)


class Grouper:
    """Names the group of each device of the simulated deck.

    A device inside the core's hierarchy takes its place there. A device of a flat
    extracted core takes the group that every schematic device it may be shares,
    by model and nets, or 'ungrouped' when they share none. A device outside the
    core takes its instance path.
    """

    def __init__(self, deck_text, schematic_text):
        cells, top = read_cells(deck_text)
        self.leaves = {".".join(leaf.path): leaf for leaf in flatten(cells, top)}
        self.reference = None
        if CORE in cells:
            _, instances = cells[CORE]
            if all(cell not in cells for _, _, cell in instances):
                self.reference = schematic_reference(schematic_text, instances)

    def leaf(self, name):
        """Return the leaf of a device as ngspice names it (type.path.inner)."""
        path = ".".join(name.lower().split(".")[1:-1])
        if path not in self.leaves:
            raise MeasureError(f"{name}: no instance {path} in the deck")
        return self.leaves[path]

    def label(self, name):
        leaf = self.leaf(name)
        if CORE not in leaf.cells:
            return tuple(part.removeprefix("x") for part in leaf.path)
        below = leaf.path[leaf.cells.index(CORE) + 1:]
        if len(below) > 1 or self.reference is None:
            return place_label(below)
        return self.reference.label(leaf)

    def is_dummy(self, name):
        """Tell whether a MOS has its drain, gate and source on one net, so carries nothing."""
        drain, gate, source, *_ = self.leaf(name).nets
        return drain == gate == source


# Steps


@dataclass
class Step:
    """One change of one device: the parameter, its nominal and stepped values, and
    the sigma of each term per unit of the output's change."""

    device: str
    group: tuple
    parameter: str
    nominal: float
    value: float
    terms: dict


def number(quantities, name, device):
    """Return a quantity of the listing as a finite number."""
    text = quantities.get(name, "?")
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{device}: {name} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{device}: {name} is not a finite number")
    return value


def plan_steps(devices, kit, grouper):
    """Return the steps of every mismatched device, the lines that prepare the resistors,
    and the names of the MOS left out as dummies.

    A MOS steps its threshold and its mobility; the mobility's change stands for its
    width and length errors too, as current factors dW/W and -dL/L. A resistor steps
    each of its kit draws by one sigma. A MIM capacitor steps its scale.
    """
    steps, preparation, dummies = [], [], []
    for name, quantities in devices.items():
        model = quantities.get("model", "").split(":")[-1].lower()
        if model.endswith("_psp"):
            if grouper.is_dummy(name):
                dummies.append(name)
                continue
            group = grouper.label(name)
            sigma = kit.mos_sigmas(model, number(quantities, "w", name),
                                   number(quantities, "l", name), number(quantities, "mult", name))
            threshold = number(quantities, "delvto", name)
            mobility = number(quantities, "factuo", name)
            steps.append(Step(name, group, "delvto", threshold, threshold + THRESHOLD_STEP,
                              {"threshold": sigma["threshold"] / THRESHOLD_STEP}))
            steps.append(Step(name, group, "factuo", mobility, mobility * (1 + MOBILITY_STEP),
                              {term: sigma[term] / MOBILITY_STEP
                               for term in ("mobility", "width", "length")}))
        elif quantities.get("sw_mman", "?").strip("?"):
            group = grouper.label(name)
            if number(quantities, "sw_mman", name) == 0:
                preparation += [f"alter @{name}[{draw}]=0" for draw in RESISTOR_DRAWS]
                preparation.append(f"alter @{name}[sw_mman]=1")
                draws = {draw: 0.0 for draw in RESISTOR_DRAWS}
            else:
                draws = {draw: number(quantities, draw, name) for draw in RESISTOR_DRAWS}
            for draw, nominal in draws.items():
                steps.append(Step(name, group, draw, nominal, nominal + 1, {"resistor": 1.0}))
        elif model == "cmim_core":
            # The kit's cap_cmim hands its core l/sf and w/sf, so these are in um.
            area = number(quantities, "w", name) * number(quantities, "l", name)
            scale = number(quantities, "scale", name)
            steps.append(Step(name, grouper.label(name), "scale", scale,
                              scale * (1 + CAPACITANCE_STEP),
                              {"capacitor": kit.capacitor / math.sqrt(area) / CAPACITANCE_STEP}))
    if not steps:
        raise MeasureError("no device with mismatch in the listing")
    return steps, preparation, dummies


def source_level(devices):
    """Return the rest level of the input source, in amperes."""
    if SOURCE not in devices:
        raise MeasureError(f"no source {SOURCE} in the listing")
    return number(devices[SOURCE], "dc", SOURCE)


def point_lines(index, rest):
    """Return the lines that record the output at rest and at the input step.

    A DC sweep of two points takes the second from the first, which halves the
    cost of two operating points.
    """
    return [f"dc {SOURCE} {rest!r} {rest + INPUT_STEP!r} {INPUT_STEP!r}",
            f'echo "step {index}" >> steps.txt', f"wrdata steps.txt {OUTPUT}", "destroy all"]


def steps_control(steps, preparation, rest):
    """Return the control section that runs the nominal point, every step and the
    nominal point again, each at rest and at the input step."""
    lines = [".control", "set appendwrite", *preparation]
    lines += point_lines(0, rest)
    for index, step in enumerate(steps, 1):
        lines.append(f"alter @{step.device}[{step.parameter}]={step.value!r}")
        lines += point_lines(index, rest)
        lines.append(f"alter @{step.device}[{step.parameter}]={step.nominal!r}")
    lines += point_lines(len(steps) + 1, rest)
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# Records


def read_nodes(path):
    """Return {node: volts} of ngspice's 'print all' at an operating point, without
    branch currents and device-internal nodes."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    nodes = {}
    for number_, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasureError(f"{path}, line {number_}: '{line.strip()}' is not 'name = value'")
        if "#" in match[1]:
            continue
        try:
            nodes[match[1]] = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}, line {number_}: '{match[2]}' is not a number") from None
    if not nodes:
        raise MeasureError(f"{path}: no node voltage")
    return nodes


def read_steps(path, count, rest):
    """Return [(output at rest, output at the input step)] of steps 0 to count - 1.

    The record holds a line 'step K' before the two rows of each step's sweep,
    each the input current and the output; a step whose sweep failed has its
    line and no rows.
    """
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    rows, index = {}, None
    for fields in lines:
        if len(fields) == 2 and fields[0] == "step" and fields[1].isdigit():
            index = int(fields[1])
            if index in rows:
                raise MeasureError(f"{path}: step {index} appears twice")
            rows[index] = []
            continue
        if index is None:
            raise MeasureError(f"{path}: '{' '.join(fields)}' before any step")
        try:
            values = [float(value) for value in fields]
        except ValueError:
            raise MeasureError(f"{path}, step {index}: '{' '.join(fields)}' is not two numbers") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}, step {index}: '{' '.join(fields)}' is not two numbers")
        rows[index].append(values)

    # check every step's two points
    points = []
    for index in range(count):
        if not rows.get(index):
            raise MeasureError(f"{path}: no output for step {index} of {count}")
        inputs = [value for value, _ in rows[index]]
        expected = [rest, rest + INPUT_STEP]
        if len(inputs) != 2 or any(abs(got - want) > 1e-3 * INPUT_STEP
                                   for got, want in zip(inputs, expected)):
            raise MeasureError(f"{path}, step {index}: the sweep holds input currents "
                               f"{inputs}, not {expected}")
        points.append((rows[index][0][1], rows[index][1][1]))
    if len(rows) != count:
        raise MeasureError(f"{path}: {len(rows)} steps where {count} were run")
    return points


# Sums


@dataclass
class Contribution:
    """One term of one device: the output offset in amperes and the relative DC gain
    that one sigma of it moves."""

    device: str
    group: tuple
    term: str
    offset: float
    gain: float


def contributions(steps, outputs):
    """Return the contribution of every term of every step, and the nominal offset and gain.

    outputs holds the nominal point, each step's point and the nominal point again.
    """
    if len(outputs) != len(steps) + 2:
        raise MeasureError(f"{len(outputs)} points for {len(steps)} steps and two nominal ones")
    rest, stepped = outputs[0]
    gain = (stepped - rest) / INPUT_STEP
    if gain == 0:
        raise MeasureError("the nominal DC gain is zero")
    last_rest, last_stepped = outputs[-1]
    if (abs(last_rest - rest) > RESTORE_OFFSET
            or abs((last_stepped - last_rest) / INPUT_STEP / gain - 1) > RESTORE_GAIN):
        raise MeasureError(
            f"the nominal point moved from {rest:.6g} A to {last_rest:.6g} A during the steps, "
            "so a device was not put back")
    rows = []
    for step, (step_rest, step_stepped) in zip(steps, outputs[1:-1]):
        offset_change = step_rest - rest
        gain_change = (step_stepped - step_rest) / INPUT_STEP / gain - 1
        for term, factor in step.terms.items():
            rows.append(Contribution(step.device, step.group, term,
                                     offset_change * factor, gain_change * factor))
    return rows, rest, gain


def root_sum(values):
    """Return the root of the sum of squares."""
    return math.sqrt(sum(value * value for value in values))


def shares(rows, key):
    """Return {key: (offset sigma, gain sigma)} of the rows gathered by key, largest offset first."""
    gathered = {}
    for row in rows:
        gathered.setdefault(key(row), []).append(row)
    sums = {name: (root_sum(row.offset for row in members), root_sum(row.gain for row in members))
            for name, members in gathered.items()}
    return dict(sorted(sums.items(), key=lambda item: (-item[1][0], str(item[0]))))


def report(rows, rest, gain):
    """Return the figures and the lines of notes of the sums."""
    figures = {"offset_sigma_ua": 1e6 * root_sum(row.offset for row in rows),
               "gain_sigma_pct": 100 * root_sum(row.gain for row in rows),
               "offset_ua": 1e6 * rest,
               "dc_gain": gain}
    offset_variance = sum(row.offset ** 2 for row in rows) or 1.0

    def line(name, offset, gain_sigma):
        return (f"{name:<24} {1e6 * offset:9.4f} uA {100 * gain_sigma:8.4f} % "
                f"{100 * offset ** 2 / offset_variance:6.1f} % of the offset variance")

    notes = ["by term"]
    by_term = shares(rows, lambda row: row.term)
    notes += [line(term, *by_term[term]) for term in TERMS if term in by_term]
    notes.append("by block")
    notes += [line(block[0], *sums) for block, sums in
              shares(rows, lambda row: row.group[:1]).items()]
    notes.append("by group")
    notes += [line(" ".join(group), *sums) for group, sums in
              shares(rows, lambda row: row.group).items()]
    notes.append("largest devices")
    notes += [line(".".join(device.split(".")[1:-1]), *sums) for device, sums in
              list(shares(rows, lambda row: row.device).items())[:LARGEST]]
    return figures, notes


# Runs


def run_ngspice(folder, name, text, records):
    """Write and run one deck in the folder; fail unless it wrote every record cleanly."""
    for record in records:
        (folder / record).unlink(missing_ok=True)
    (folder / f"{name}.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                         capture_output=True, text=True)
    log = folder / f"{name}.log"
    log.write_text(run.stdout + run.stderr)
    missing = [record for record in records if not (folder / record).exists()]
    errors = [line for line in (run.stdout + run.stderr).splitlines()
              if re.match(r"\s*(error|fatal)\b", line, flags=re.IGNORECASE)
              or "timestep too small" in line.lower()]
    if run.returncode != 0 or missing or errors:
        detail = errors[0] if errors else f"missing {', '.join(missing)}" if missing else ""
        raise MeasureError(f"ngspice failed on {name}.sp ({detail.strip()}), see {log}")


def simulate(folder, header, cells, body, schematic):
    """Run the operating point and the steps; return the contributions, offset and gain."""
    folder = Path(folder)
    deck = f"* Mismatch sensitivity\n{header}\n{cells}\n{body}\n"

    # list the devices at the operating point
    print("sensitivity: running the operating point", flush=True)
    listing = ".control\nset numdgt=10\nop\nset altshow\n" \
              f"show all : {' '.join(QUANTITIES)} > devices.txt\nprint all > nodes.txt\n.endc\n.end\n"
    run_ngspice(folder, "point", deck + listing, ["devices.txt", "nodes.txt"])
    devices = read_devices(folder / "devices.txt")
    nodes = read_nodes(folder / "nodes.txt")

    # plan one step a parameter
    grouper = Grouper(f"{cells}\n{body}", schematic)
    steps, preparation, dummies = plan_steps(devices, Kit.load(), grouper)
    stepped = {step.device for step in steps}
    print(f"sensitivity: {len(steps)} steps of {len(stepped)} devices, "
          f"{len(steps) + 2} sweeps of two operating points; {len(dummies)} MOS left out, "
          "whose drain, gate and source are one net", flush=True)
    ungrouped = sorted({step.device for step in steps if step.group == ("ungrouped",)})
    if ungrouped:
        print(f"sensitivity: {len(ungrouped)} devices fit no group: {', '.join(ungrouped)}",
              flush=True)

    # step every parameter from the nominal point
    # Each operating point starts from the nominal one's node voltages, which spares
    # ngspice its gmin stepping and makes a step ten times faster.
    nodesets = "\n".join(f".nodeset v({node})={volts!r}" for node, volts in nodes.items())
    rest = source_level(devices)
    control = steps_control(steps, preparation, rest)
    run_ngspice(folder, "steps", f"{deck}{nodesets}\n{control}", ["steps.txt"])
    outputs = read_steps(folder / "steps.txt", len(steps) + 2, rest)
    return contributions(steps, outputs)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    names = {name.lower() for name in
             re.findall(r"^\.subckt\s+(\S+)", cells, flags=re.IGNORECASE | re.MULTILINE)}
    try:
        body = inline(DECK, names).partition("\n")[2]
        schematic = inline(CORE_SCHEMATIC, set())
        rows, rest, gain = simulate(folder, header, cells, body, schematic)
        figures, notes = report(rows, rest, gain)
        text = format_figures(figures)
    except MeasureError as error:
        print(f"sensitivity: error: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"sensitivity: {note}")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
