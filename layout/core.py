"""Nitcur core layout"""

import atexit
import math
import os
import re
import shutil
import sys
import tempfile
import time

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]

# The kit's cell library writes its preprocessed modules under fixed names in the
# temporary folder and deletes them, so two builds at once break each other: give
# this build a temporary folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="nitcur-layout-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCHEMATIC = os.path.join(ROOT, "circuits", "nitcur_core.sp")
TOP = "nitcur_core"

# Rows from bottom to top, each a kind and its items by instance name; a name
# without a dot takes the prefix of its block. A device named k times is drawn
# as k equal pieces, so that matched groups can interleave. "dummy" copies its
# nearest device's piece with every terminal on the body net; "tap" is a
# substrate tie in an NMOS row and a well tie in a PMOS row.
OUTPUT_STAGE = [
    ("nmos", "tap dummy a_sink cm_sink dummy tap a_follower_n cm_follower_n a_driver_n cm_driver_n tap"),
    ("nmos", "tap dummy o4_n1 o4_n2 o4_ndiode o4_n3 o4_n4 dummy tap"
             " dummy o1_n1 o1_ndiode o1_ndiode o1_n1 dummy tap"),
    ("nmos", "tap o4_ndiode_cascode o4_n1_cascode o4_n2_cascode o4_n3_cascode o4_n4_cascode"
             " o1_ndiode_cascode o1_n1_cascode tap"),
    ("pmos", "tap dummy o4_p1 o4_p2 o4_pdiode o4_p3 o4_p4 dummy tap"
             " dummy o1_p1 o1_pdiode o1_pdiode o1_p1 dummy tap"),
    ("pmos", "tap o4_pdiode_cascode o4_p1_cascode o4_p2_cascode o4_p3_cascode o4_p4_cascode"
             " o1_pdiode_cascode o1_p1_cascode tap"),
    ("pmos", "tap a_source cm_source tap a_follower_p tap cm_follower_p tap a_driver_p cm_driver_p"),
]

# Columns from left to right, each of blocks from bottom to top
PLACEMENT = [
    [
        ("coa_a.out", OUTPUT_STAGE),
    ],
    [
        ("coa_a.tr", [
            ("cap", "ca bias.vcg_decoupling bias.vcm_decoupling"),
            ("nmos", "tap dummy inp_sink inn_sink inn_sink tap inp_sink inp_sink inn_sink bias.replica_sink tap"
                     " bias.replica_sink inn_sink inp_sink inp_sink tap inn_sink inn_sink inp_sink dummy tap"),
            ("nmos", "tap dummy inp_gate inn_gate inn_gate inp_gate inp_gate inn_gate bias.replica_gate tap"
                     " bias.replica_gate inn_gate inp_gate inp_gate inn_gate inn_gate inp_gate dummy tap"),
            ("nmos", "tap dummy inn_return_diode inn_return_output tap inn_return_output inn_return_diode"
                     " inn_return_diode inn_return_output tap inn_return_output inn_return_diode"
                     " inn_return_diode inn_return_output tap inn_return_output inn_return_diode dummy tap"),
            ("nmos", "tap dummy inn_return_diode_cascode inn_return_output_cascode inn_return_output_cascode"
                     " inn_return_diode_cascode inn_return_diode_cascode inn_return_output_cascode tap"
                     " inn_return_output_cascode inn_return_diode_cascode inn_return_diode_cascode"
                     " inn_return_output_cascode inn_return_output_cascode inn_return_diode_cascode dummy tap"),
            ("pmos", "tap dummy inp_mirror_diode inp_mirror_output inp_mirror_output inp_mirror_diode tap"
                     " inp_mirror_diode inp_mirror_output inp_mirror_output inp_mirror_diode tap"
                     " inp_mirror_diode inp_mirror_output inp_mirror_output inp_mirror_diode dummy tap"),
            ("pmos", "tap dummy inn_mirror_diode inn_mirror_output inn_mirror_output inn_mirror_diode tap"
                     " inn_mirror_diode inn_mirror_output inn_mirror_output inn_mirror_diode tap"
                     " inn_mirror_diode inn_mirror_output inn_mirror_output inn_mirror_diode dummy tap"),
            ("pmos", "tap inp_mirror_diode_cascode inp_mirror_diode_cascode inp_mirror_diode_cascode"
                     " inp_mirror_diode_cascode inp_mirror_diode_cascode inp_mirror_diode_cascode tap"
                     " inp_mirror_output_cascode inp_mirror_output_cascode inp_mirror_output_cascode"
                     " inp_mirror_output_cascode inp_mirror_output_cascode inp_mirror_output_cascode tap"
                     " inn_mirror_diode_cascode inn_mirror_diode_cascode inn_mirror_diode_cascode"
                     " inn_mirror_diode_cascode inn_mirror_diode_cascode inn_mirror_diode_cascode tap"
                     " inn_mirror_output_cascode inn_mirror_output_cascode inn_mirror_output_cascode"
                     " inn_mirror_output_cascode inn_mirror_output_cascode inn_mirror_output_cascode tap"),
        ]),
    ],
    [
        ("coa_b.tr", [
            ("cap", "ca"),
            ("nmos", "tap dummy inp_sink inn_sink tap inn_sink inp_sink dummy tap"
                     " dummy inp_gate inn_gate dummy tap"),
            ("nmos", "tap dummy inn_return_diode inn_return_output inn_return_output inn_return_diode dummy tap"
                     " inn_return_diode_cascode inn_return_output_cascode tap"),
            ("pmos", "tap dummy inp_mirror_diode inp_mirror_output inp_mirror_output inp_mirror_diode dummy tap"),
            ("pmos", "tap dummy inn_mirror_diode inn_mirror_output inn_mirror_output inn_mirror_diode dummy"
                     " inp_mirror_diode_cascode inp_mirror_output_cascode"
                     " inn_mirror_diode_cascode inn_mirror_output_cascode tap"),
        ]),
        ("bias", [
            ("resistor", "pin pin"
                         " vcm_upper vcm_upper vcm_upper vcm_upper vcm_upper vcm_upper vcm_upper vcm_upper"
                         " vcm_lower vcm_lower vcm_lower vcm_lower vcm_lower vcm_lower vcm_lower vcm_lower"),
            ("nmos", "tap dummy ref_source vbp_sink vbpc_sink amplifier_tail dummy tap"
                     " ref_cascode vbp_sink_cascode vbpc_sink_cascode vbnc_diode start tap"),
            ("nmos", "tap dummy amplifier_plus amplifier_minus amplifier_minus amplifier_plus dummy tap"),
            ("pmos", "tap vbp_source vbp_cascode vbpc_diode vbnc_source vbnc_cascode tap"
                     " dummy amplifier_diode amplifier_load amplifier_load amplifier_diode dummy tap"),
            ("pmos", "tap dummy replica_source replica_source dummy replica_cascode replica_cascode dummy tap"),
        ]),
    ],
    [
        ("coa_b.out", OUTPUT_STAGE),
    ],
]

# Spacings in um
DEVICE_GAP = 0.6          # between device boxes in a row
TAP_GAP = 1.0             # between a tie and a device
RESISTOR_GAP = 0.6        # between the pieces of one resistor
PART_GAP = 2.0            # between resistors or capacitors
WELL_GAP = 3.0            # between wells on different nets: NW.b1 1.8 um, NBL.d 2.2 um
WELL_MARGIN = 0.4         # beyond a group's boxes, for NW.e1 0.62 um around a tie
ROW_MARGIN = 0.7          # below the lowest box of a row
CHANNEL_CLEARANCE = 1.2   # between a row's items and its channel
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
TRUNK_PITCH = 0.9
TRUNK_WIDTH = 0.4
BUS_PITCH = 1.0
BUS_WIDTH = 0.4
COLUMN_GAP = 4.0
STRAP_WIDTH = 0.16

# Gate bar above the active area
BAR_LOW = 0.40
BAR_HIGH = 0.76

PORT_TEXT = (10, 25)
GRID = 0.005

LAYERS = {
    "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0),
}

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumkg])?(?!\w)", re.IGNORECASE)


# Schematic


def evaluate(text, scope):
    """Value of a SPICE parameter, a number with a scale or a {expression}."""
    expression = NUMBER.sub(
        lambda match: repr(float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1)),
        text.strip("{}"))
    return eval(expression, {"sqrt": math.sqrt, "__builtins__": {}}, dict(scope))


def read_subcircuits(path, subcircuits):
    """Add the .subckt definitions of a file and its includes."""
    lines = []
    for raw in open(path, encoding="ascii"):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            read_subcircuits(os.path.join(os.path.dirname(path), words[1]), subcircuits)
        elif keyword == ".subckt":
            split = [word.lower() for word in words].index("params:") if "params:" in line.lower() else len(words)
            defaults = dict(word.split("=", 1) for word in words[split + 1:])
            current = subcircuits[words[1]] = (words[2:split], defaults, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            current[2].append((words[0].lower(), nodes[:-1], nodes[-1], params))
    return subcircuits


def flatten(subcircuits, name, nets, scope, path, devices):
    """Append the leaf devices of one subcircuit, with their nets and sizes."""
    ports, defaults, body = subcircuits[name]
    local = {key: evaluate(value, {}) for key, value in defaults.items()}
    local.update(scope)
    mapping = dict(zip(ports, nets))
    # a wrapper of one instance adds no name
    named = len(body) > 1
    for instance, nodes, model, params in body:
        values = {key: evaluate(value, local) for key, value in params.items()}
        outer = [mapping.get(node, path + "." + node if path else node) for node in nodes]
        child = (path + "." if path else "") + instance[1:] if named else path
        if model in subcircuits:
            flatten(subcircuits, model, outer, values, child, devices)
        else:
            devices[child] = dict(model=model, nets=outer, **values)


def schematic_devices():
    subcircuits = read_subcircuits(SCHEMATIC, {})
    devices = {}
    flatten(subcircuits, TOP, subcircuits[TOP][0], {}, "", devices)
    return subcircuits[TOP][0], devices


# Layout


class Drawing:
    """The top cell, its layers and the kit's cells."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(TOP)
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.cells = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None or cell.bbox().empty():
                sys.exit(f"core: the kit's {name} {params} came out empty")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))

    def box(self, layer, box):
        self.top.shapes(self.layers[layer]).insert(
            db.DBox(snap(box.left), snap(box.bottom), snap(box.right), snap(box.top)))

    def label(self, net, x, y):
        self.top.shapes(self.layout.layer(*PORT_TEXT)).insert(db.DText(net, db.DTrans(snap(x), snap(y))))

    def via(self, bottom, top, x, y):
        self.place(self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1,
                              vt1_columns=1, vt1_rows=1), x, y)

    def shapes(self, cell, layer):
        """Boxes of one layer in a kit cell, left to right."""
        index = self.layout.find_layer(*LAYERS[layer])
        return sorted((shape.dbox for shape in cell.shapes(index).each() if not shape.is_text()),
                      key=lambda box: (box.left, box.bottom))


def size(value):
    """A length in m as the kit's string, on the 5 nm grid."""
    return f"{snap(value * 1e6):.3f}".rstrip("0").rstrip(".") + "u"


def snap(value):
    """A coordinate in um on the 5 nm drawing grid."""
    return round(value / GRID) * GRID


class Item:
    """One thing of a row: its kit cell, the nets and terminals it brings."""

    def __init__(self, kind, name, cell, bulk=None):
        self.kind, self.name, self.cell, self.bulk = kind, name, cell, bulk
        self.terminals = []   # (net, x, y) from the origin; straps rise from there
        self.extra = []       # (layer, box) from the origin
        self.vias = []        # (bottom layer, top layer, x, y) from the origin
        self.top = 0.0
        self.active_top = 0.0


def mos_item(drawing, kind, name, device, pieces, nets):
    """A MOS piece with its gate bar; nets are drain, gate, source and bulk."""
    width, length, fingers = device["w"], device["l"], int(device.get("ng", 1))
    if fingers % pieces and pieces % fingers:
        sys.exit(f"core: {name} has {fingers} fingers and cannot be drawn in {pieces} pieces")
    piece_fingers = max(fingers // pieces, 1)
    cell = drawing.pcell("nmosHV" if kind == "nmos" else "pmosHV", w=size(width / pieces),
                         l=size(length), ng=str(piece_fingers))
    if kind == "nmos" and nets[3] != "vss":
        sys.exit(f"core: {name} has its body on {nets[3]}, but every NMOS sits in the substrate")
    item = Item(kind, name, cell, nets[3])
    finger_width = width / pieces / piece_fingers * 1e6
    stripes = [box for box in drawing.shapes(cell, "Metal1") if box.height() > finger_width / 2]
    gates = drawing.shapes(cell, "GatPoly")
    if len(stripes) != piece_fingers + 1 or len(gates) != piece_fingers:
        sys.exit(f"core: {name}: the kit's cell has {len(stripes)} stripes and {len(gates)} gates")
    drain, gate, source = nets[:3]
    # alternate source and drain stripes
    for index, stripe in enumerate(stripes):
        item.terminals.append((source if index % 2 == 0 else drain, stripe.center().x, stripe.top))
    # join the fingers by a bar above the active area
    for poly in gates:
        item.extra.append(("GatPoly", db.DBox(poly.left, poly.top - 0.01, poly.right, finger_width + BAR_HIGH)))
    item.extra.append(("GatPoly", db.DBox(gates[0].left, finger_width + BAR_LOW,
                                          gates[-1].right, finger_width + BAR_HIGH)))
    contact = db.DPoint(gates[0].center().x, finger_width + (BAR_LOW + BAR_HIGH) / 2)
    item.vias.append(("GatPoly", "Metal1", contact.x, contact.y))
    item.terminals.append((gate, contact.x, contact.y))
    item.top = finger_width + BAR_HIGH
    item.active_top = finger_width
    return item


def tap_item(drawing, kind, net, height):
    """A tie as tall as the row's active areas."""
    cell = drawing.pcell("ptap1" if kind == "nmos" else "ntap1", w="1u", l=size(height * 1e-6))
    item = Item("tap", "tap", cell, net)
    item.terminals.append((net, 0.5, height - 0.3))
    item.top = height
    return item


def resistor_item(drawing, name, device, pieces):
    """One straight piece of a resistor; its heads are Metal1, bottom then top."""
    cell = drawing.pcell("rppd", w=size(device["w"]), l=size(device["l"] / pieces), b="0")
    item = Item("resistor", name, cell)
    item.heads = drawing.shapes(cell, "Metal1")
    item.top = item.heads[-1].top
    return item


def capacitor_item(drawing, name, device):
    """A MIM with both plates lifted to Metal1 above its top edge."""
    cell = drawing.pcell("cmim", w=size(device["w"]), l=size(device["l"]))
    item = Item("cap", name, cell)
    top_plate, bottom_plate = device["nets"]
    plate = drawing.shapes(cell, "Metal5")[0]
    side = drawing.shapes(cell, "TopMetal1")[0].right
    # lift the bottom plate on a Metal5 tab at the left
    item.extra.append(("Metal5", db.DBox(0.5, plate.top - 0.1, 2.5, plate.top + 2.4)))
    item.vias.append(("Metal1", "Metal5", 1.5, plate.top + 1.9))
    item.terminals.append((bottom_plate, 1.5, plate.top + 1.9))
    # lift the top plate on a TopMetal1 tab at the right, clear of the bottom plate
    item.extra.append(("TopMetal1", db.DBox(side - 3.5, side - 1.0, side - 1.5, plate.top + 4.6)))
    item.vias.append(("Metal1", "TopMetal1", side - 2.5, plate.top + 3.7))
    item.terminals.append((top_plate, side - 2.5, plate.top + 3.7))
    # give the stacks' lone middle pads their least area
    for x, y in ((1.5, plate.top + 1.9), (side - 2.5, plate.top + 3.7)):
        for layer in ("Metal2", "Metal3", "Metal4"):
            item.extra.append((layer, db.DBox(x - 0.2, y - 0.2, x + 0.2, y + 0.2)))
    item.top = plate.top + 4.6
    return item


def build_row(drawing, devices, prefix, kind, text):
    """Items of one row from its text, with dummies and ties sized to their neighbours."""
    names = [word if word in ("dummy", "tap") or "." in word else prefix + "." + word
             for word in text.split()]
    pieces = {name: names.count(name) for name in names}
    items = []
    for name in names:
        if name in ("dummy", "tap"):
            items.append(name)
            continue
        if name not in devices:
            sys.exit(f"core: {name} is placed but not in the schematic")
        device = devices[name]
        if kind in ("nmos", "pmos"):
            model = "sg13_hv_nmos" if kind == "nmos" else "sg13_hv_pmos"
            if device["model"] != model:
                sys.exit(f"core: {name} is a {device['model']} in a {kind} row")
            items.append(mos_item(drawing, kind, name, device, pieces[name], device["nets"]))
        elif kind == "resistor":
            if pieces[name] % 2:
                sys.exit(f"core: {name} needs an even number of pieces, so that both ends are at the top")
            items.append(resistor_item(drawing, name, device, pieces[name]))
        else:
            items.append(capacitor_item(drawing, name, device))
    # size dummies and ties from their neighbouring devices
    real = [(index, item) for index, item in enumerate(items) if isinstance(item, Item)]
    height = max(item.active_top for index, item in real)
    for index, word in enumerate(items):
        if isinstance(word, Item):
            continue
        # take the nearest device; a tie between two takes the one after, a dummy the one before
        lean = 0.5 if word == "tap" else -0.5
        neighbour = min(real, key=lambda pair: abs(pair[0] - index - lean))[1]
        if word == "tap":
            items[index] = tap_item(drawing, kind, neighbour.bulk, height)
        else:
            items[index] = mos_item(drawing, kind, "dummy", devices[neighbour.name],
                                    pieces[neighbour.name], [neighbour.bulk] * 4)
    # bring each resistor's ends to its first and last piece
    if kind == "resistor":
        runs = {}
        for item in items:
            runs.setdefault(item.name, []).append(item)
        for name, run in runs.items():
            first, last = devices[name]["nets"][:2]
            for item, net in ((run[0], first), (run[-1], last)):
                item.terminals.append((net, item.heads[-1].center().x, item.heads[-1].center().y))
    return items


def gap_between(kind, previous, item):
    """Space between the boxes of two neighbours in a row."""
    if kind == "pmos" and item.bulk != previous.bulk:
        return WELL_GAP
    if "tap" in (item.kind, previous.kind):
        return TAP_GAP
    if kind == "resistor":
        return RESISTOR_GAP if item.name == previous.name else PART_GAP
    if kind == "cap":
        return PART_GAP
    return DEVICE_GAP


def place_row(drawing, kind, items, left, base):
    """Place a row's items from the left; return its terminals, right edge and top."""
    x = left
    previous = None
    for item in items:
        box = item.cell.dbbox()
        if previous is not None:
            x += gap_between(kind, previous, item)
        item.origin = db.DPoint(x - box.left, base + ROW_MARGIN)
        drawing.place(item.cell, item.origin.x, item.origin.y)
        for layer, shape in item.extra:
            drawing.box(layer, shape.moved(item.origin.x, item.origin.y))
        for bottom, top, via_x, via_y in item.vias:
            drawing.via(bottom, top, item.origin.x + via_x, item.origin.y + via_y)
        item.box = box.moved(item.origin.x, item.origin.y)
        x = item.box.right
        previous = item
    top = max(item.origin.y + item.top for item in items)
    # join the pieces of each resistor alternately at the bottom and the top
    if kind == "resistor":
        for index in range(len(items) - 1):
            this, following = items[index], items[index + 1]
            if this.name != following.name:
                continue
            number = [item for item in items if item.name == this.name].index(this)
            end = 0 if number % 2 == 0 else 1
            head = this.heads[end].moved(this.origin.x, this.origin.y)
            other = following.heads[end].moved(following.origin.x, following.origin.y)
            drawing.box("Metal1", db.DBox(head.left, head.bottom, other.right, head.top))
    # cover the row's HV devices with one thick-oxide shape
    if kind in ("nmos", "pmos"):
        drawing.box("ThickGateOx", db.DBox(items[0].box.left - 2 * WELL_MARGIN, base + 0.05,
                                           items[-1].box.right + 2 * WELL_MARGIN, top + 0.4))
    # give each group of neighbours on one bulk net one well
    if kind == "pmos":
        groups = []
        for item in items:
            if groups and groups[-1][0].bulk == item.bulk:
                groups[-1].append(item)
            else:
                groups.append([item])
        for group in groups:
            if not any(item.kind == "tap" for item in group):
                sys.exit(f"core: the well of {group[0].name} on {group[0].bulk} has no tie")
            drawing.box("NWell", db.DBox(group[0].box.left - WELL_MARGIN, base + 0.05,
                                         group[-1].box.right + WELL_MARGIN, top + 0.4))
    terminals = [(net, item.origin.x + x, item.origin.y + y) for item in items for net, x, y in item.terminals]
    return terminals, x, top


def stacks(built):
    """Places of the capacitors' via stacks, whose middle pads a trunk must miss."""
    return [item.origin.x + x for kind, items, nets in built if kind == "cap"
            for item in items for bottom, top, x, y in item.vias]


def place_trunks(placed, trunk_nets, leaving, left, right, avoid):
    """Stand each net's Metal3 trunk over the middle of its terminals, in the first free slot."""
    spans = {}
    middles = {}
    for terminals, tracks in placed:
        for net, y in tracks.items():
            if net in trunk_nets:
                low, high = spans.get(net, (y, y))
                spans[net] = (min(low, y), max(high, y))
                middles.setdefault(net, []).extend(x for other, x, _ in terminals if other == net)
    # a net that leaves the column runs up to the buses above it
    for net in leaving:
        if net in spans:
            spans[net] = (spans[net][0], math.inf)
    slots = [left + 1.0 + index * TRUNK_PITCH for index in range(int((right - left - 2.0) / TRUNK_PITCH) + 1)]
    slots = [x for x in slots if all(abs(x - other) > 1.0 for other in avoid)]
    taken = {x: [] for x in slots}
    trunks = {}
    # seat the longest trunks first
    for net in sorted(trunk_nets, key=lambda net: (spans[net][0] - spans[net][1], net)):
        low, high = spans[net]
        middle = sorted(middles[net])[len(middles[net]) // 2]
        for x in sorted(taken, key=lambda x: abs(x - middle)):
            if all(high + 1.0 < other_low or other_high + 1.0 < low for other_low, other_high in taken[x]):
                break
        else:
            # add a slot beside the column when every slot is taken
            x = max(max(taken) if taken else right, right) + TRUNK_PITCH
            taken[x] = []
        taken[x].append((low, high))
        trunks[net] = x
    return trunks


def build_columns(drawing, devices):
    """Every row's items and nets, column by column, before anything is placed."""
    columns = []
    for blocks in PLACEMENT:
        built = []
        for prefix, rows in blocks:
            for kind, text in rows:
                items = build_row(drawing, devices, prefix, kind, text)
                nets = {net for item in items for net, _, _ in item.terminals}
                built.append((kind, items, nets))
        columns.append((" and ".join(prefix for prefix, rows in blocks), built))
    return columns


def place_column(drawing, built, left):
    """Place a column's rows with a channel of tracks above each; return them, its right edge and top."""
    base = 0.0
    right = left
    placed = []
    for kind, items, nets in built:
        terminals, row_right, row_top = place_row(drawing, kind, items, left, base)
        right = max(right, row_right)
        channel = row_top + CHANNEL_CLEARANCE
        order = sorted(nets, key=lambda net: (net not in ("vss", "vdd"), net))
        tracks = {net: channel + index * TRACK_PITCH for index, net in enumerate(order)}
        placed.append((terminals, tracks))
        base = channel + (len(order) - 1) * TRACK_PITCH + CHANNEL_CLEARANCE
    return placed, right, base


def wire_column(drawing, placed, trunks, ports, labelled):
    """Strap the terminals to their tracks and the tracks to their trunks; return each trunk's track heights."""
    heights = {}
    for terminals, tracks in placed:
        # strap each terminal up to its net's track
        for net, x, y in terminals:
            drawing.box("Metal1", db.DBox(x - STRAP_WIDTH / 2, y, x + STRAP_WIDTH / 2, tracks[net] + 0.1))
            drawing.via("Metal1", "Metal2", x, tracks[net])
        # run each track from its first strap to its last, and to its trunk
        for net, y in tracks.items():
            xs = [x for other, x, _ in terminals if other == net]
            if net in trunks:
                xs.append(trunks[net])
                drawing.via("Metal2", "Metal3", trunks[net], y)
                heights.setdefault(net, []).append(y)
            # keep a short track above Metal2's least area
            low, high = min(xs) - 0.2, max(max(xs) + 0.2, min(xs) + 0.4)
            drawing.box("Metal2", db.DBox(low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2))
            if net in ports and net not in labelled:
                labelled.add(net)
                drawing.label(net, low + 0.2, y)
    return heights


def draw(drawing, devices, ports):
    """Place every column, wire it, and join the columns by buses above them."""
    columns = build_columns(drawing, devices)
    # find the nets that leave a column
    found = {}
    for name, built in columns:
        for kind, items, nets in built:
            for net in nets:
                found.setdefault(net, set()).add(name)
    leaving = sorted(net for net, names in found.items() if len(names) > 1)
    reach = {}
    labelled = set()
    left = 0.0
    tops = []
    for name, built in columns:
        print(f"core: placing {name} in {len(built)} rows", flush=True)
        rows_of = {}
        for kind, items, nets in built:
            for net in nets:
                rows_of[net] = rows_of.get(net, 0) + 1
        trunk_nets = sorted(net for net in rows_of if rows_of[net] > 1 or net in leaving)
        placed, right, top = place_column(drawing, built, left)
        tops.append(top)
        trunks = place_trunks(placed, trunk_nets, leaving, left, right, stacks(built))
        heights = wire_column(drawing, placed, trunks, ports, labelled)
        for net, x in trunks.items():
            reach.setdefault(net, []).append((x, heights[net]))
        left = max([right] + [x + TRUNK_WIDTH for x in trunks.values()]) + COLUMN_GAP
    # run each trunk to its top track or to its bus above the columns
    bus_base = max(tops) + 2.0
    buses = {net: bus_base + index * BUS_PITCH for index, net in enumerate(leaving)}
    for net, trunks in reach.items():
        for x, ys in trunks:
            high = buses.get(net, max(ys))
            drawing.box("Metal3", db.DBox(x - TRUNK_WIDTH / 2, min(ys) - 0.2, x + TRUNK_WIDTH / 2, high + 0.2))
            if net in buses:
                drawing.via("Metal3", "Metal4", x, buses[net])
        if net in buses:
            xs = [x for x, _ in trunks]
            drawing.box("Metal4", db.DBox(min(xs) - 0.3, buses[net] - BUS_WIDTH / 2,
                                          max(xs) + 0.3, buses[net] + BUS_WIDTH / 2))
    missing = set(ports) - labelled
    if missing:
        sys.exit(f"core: ports with no track: {' '.join(sorted(missing))}")


def check_placed(devices):
    """Every schematic device placed."""
    placed = set()
    for prefix, rows in (block for blocks in PLACEMENT for block in blocks):
        for kind, text in rows:
            placed.update(word if "." in word else prefix + "." + word
                          for word in text.split() if word not in ("dummy", "tap"))
    missing = sorted(set(devices) - placed)
    if missing:
        sys.exit(f"core: not placed: {' '.join(missing)}")


def main():
    start = time.time()
    output = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "nitcur_core.gds")
    ports, devices = schematic_devices()
    print(f"core: {len(devices)} devices read from {os.path.relpath(SCHEMATIC, ROOT)}", flush=True)
    check_placed(devices)
    drawing = Drawing()
    draw(drawing, devices, ports)
    os.makedirs(os.path.dirname(output), exist_ok=True)
    drawing.layout.write(output)
    box = drawing.top.dbbox()
    print(f"core: {box.width():.1f} x {box.height():.1f} um written to {output} "
          f"in {time.time() - start:.1f} s", flush=True)


if __name__ == "__main__":
    main()
