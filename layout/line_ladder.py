# Delay line and ladder layout

import os
import re
import sys

import klayout.db as db

SCHEMATIC = "circuits/line_ladder.spice"
TOP = "line_ladder"
GDS = "build/gds/line_ladder.gds"

STAGES = 16
PITCH = 10.0
JUNCTION = 3.74
FOLD = 4.88
DROP_JOG = 0.5
TAP_JOG = (PITCH + 2 * JUNCTION - FOLD) / 2
UNIT_PITCH = 0.85
TIER_UNITS = 10
TIER_PITCH = 7.2
STRAP_EXTRA = {"c": 2.6, "d": 0.7}
WIRE = 0.2
M1_WIRE = 0.21
VIA = 0.19
HALF = VIA / 2
END = HALF + 0.05
RAIL = 0.42
DEVICE_Y = 1.12
RAIL_GATE = -0.33
GATE_COLUMN = 0.45
GATE_MARGIN = 0.29
PAD = 0.36
WIDEST = 1.5
TALLEST = 2.0
FINGERS = {"n": 4, "p": 2}
CLEAR = 0.41
GAP = 0.4
FAST_TRACK = 1.0
SLOW_TRACK = 0.8
CHANNEL_MARGIN = 0.5
BAND_GAP = 2.4
LINE_OFFSET = 0.55
JOG_OFFSET = 1.35
RUN_OFFSET = 2.0
MIDDLE_SPREAD = 0.35
SUPPLY = ("vpwr", "vss")
EXITS = ("gb",)
BYPASS_X = -30.0
SHIELD_OFFSET = 0.8
SHIELD_BUS = 0.8
STRIP = 0.6
TAB_STEP = 2.0

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
    "m1pin": (8, 2), "m3pin": (30, 2), "m4pin": (50, 2),
}

# Stage tile, in the tile's own frame: x runs with the signal, and local
# heights run from each row's rail toward its channel. Row 1 holds the cell
# NMOS and the driver's mirror, row 2 the loads and the driver's input pair,
# row 3 the driver's PMOS and row 4 its bleeders and NMOS. The mirror node
# and the switching node of the driver each run straight up one column, so
# both drains, the mirror and the bleeders line up under each other.
# Entries: role, row, x, mirrored, left terminal, right terminal, gate side
TILE = [
    ("mn1", 1, 0.0, False, "d", "s", "chan"),
    ("mt", 1, 1.4, False, "d", "d", "rail"),
    ("mn2", 1, 4.44, True, "s", "d", "chan"),
    ("n3", 1, 5.84, True, "d", "s", "chan"),
    ("n4", 1, 7.69, True, "d", "s", "chan"),
    ("p1", 2, 6.43, False, "d", "s", "chan"),
    ("p2", 2, 8.28, False, "d", "s", "chan"),
    ("mp7", 2, 9.68, False, "s", "d", "rail"),
    ("mp6", 2, 11.08, True, "d", "s", "chan"),
    ("mp5", 2, 12.78, False, "s", "d", "rail"),
    ("mp4", 2, 14.18, True, "d", "s", "chan"),
    ("op", 3, 3.59, False, "d", "s", "rail"),
    ("ip", 3, 7.32, False, "d", "s", "chan"),
    ("on", 4, 3.59, False, "d", "s", "chan"),
    ("b1", 4, 4.99, False, "s", "d", "rail"),
    ("ip_n", 4, 7.32, False, "d", "s", "chan"),
    ("b2", 4, 8.72, False, "d", "s", "rail"),
]


CELL_ROLES = {"mn1": "xm1", "mn2": "xm2", "mt": "xm3", "mp4": "xm4", "mp5": "xm5", "mp6": "xm6", "mp7": "xm7"}
DRIVER_ROLES = {"p1": "xm1", "p2": "xm2", "n3": "xm3", "n4": "xm4", "b1": "xm5", "b2": "xm10",
                "ip_n": "xm6", "ip": "xm7", "on": "xm8", "op": "xm9"}
LOAD_ROLES = {"p1": "xm1", "p2": "xm2", "n3": "xm3", "n4": "xm4", "b1": "xm5", "b2": "xm6",
              "ip_n": "xm7", "ip": "xm8"}
CONVERTER_ROLES = {"p1": "xm1", "p2": "xm2", "n3": "xm3", "n4": "xm4", "b1": "xm7", "b2": "xm8",
                   "ip_n": "xinv1.xm1", "ip": "xinv1.xm2", "on": "xm5", "op": "xm6"}


# Read the schematic
def read_spice(path, subckts=None):
    subckts = {} if subckts is None else subckts
    folder = os.path.dirname(path)
    lines = []
    for raw in open(path):
        text = raw.split(";")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".include":
            read_spice(os.path.join(folder, words[1].strip("\"'")), subckts)
        elif head == ".subckt":
            current = {"ports": [w.lower() for w in words[2:]], "items": []}
            subckts[words[1].lower()] = current
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            params = dict(w.lower().split("=") for w in words[1:] if "=" in w)
            current["items"].append((head, nodes[:-1], nodes[-1], params))
    return subckts


def microns(text):
    scale = {"u": 1.0, "n": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([un]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def flatten(subckts, name, nets, prefix, devices):
    body = subckts[name]
    local = dict(zip(body["ports"], nets))
    for inst, nodes, model, params in body["items"]:
        mapped = [local.get(n, prefix + n) for n in nodes]
        path = prefix + inst
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices[path] = {"kind": model[-4], "w": microns(params["w"]), "l": microns(params["l"]),
                             "d": mapped[0], "g": mapped[1], "s": mapped[2], "ng": int(params.get("ng", 1)),
                             "parent": name}
        elif model == "rppd":
            devices[path] = {"kind": "r", "a": mapped[0], "b": mapped[1], "size": (params["w"], params["l"])}
        elif model == "cap_cmim":
            devices[path] = {"kind": "c", "a": mapped[0], "b": mapped[1], "size": (params["w"], params["l"])}
        else:
            flatten(subckts, model, mapped, path + ".", devices)
    return devices


# Shape helpers
class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {k: layout.layer(*v) for k, v in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, x, y, text):
        self.square(layer, x, y, 0.1)
        self.cell.shapes(self.index[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def stack(self, x, y, top):
        levels = ["m1", "m2", "m3", "m4", "m5"]
        for lower in range(levels.index(top)):
            self.square(f"via{lower + 1}", x, y, HALF)
            if lower:
                self.box(levels[lower], x - 0.19, y - 0.2, x + 0.19, y + 0.2)

    def stack_between(self, x, y, low, high):
        for level in range(low, high):
            self.square(f"via{level}", x, y, HALF)
            if level > low:
                self.box(f"m{level}", x - 0.19, y - 0.2, x + 0.19, y + 0.2)

    def vertical(self, layer, x, y0, y1):
        low, high = min(y0, y1), max(y0, y1)
        self.box(layer, x - WIRE / 2, low - END, x + WIRE / 2, max(high + END, low + 0.6))

    def horizontal(self, layer, y, x0, x1, width=WIRE):
        low, high = min(x0, x1), max(x0, x1)
        self.box(layer, low - END, y - width / 2, max(high + END, low + 0.6), y + width / 2)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, pcell, x, y, mirror=False):
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(0, mirror, db.DVector(x, y))))

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index[layer]))

    def insert_region(self, layer, region):
        self.cell.shapes(self.index[layer]).insert(region)

    def shapes_of(self, pcell, layer):
        out = []
        it = pcell.begin_shapes_rec(self.index[layer])
        while not it.at_end():
            out.append(it.shape().dbbox().transformed(it.dtrans()))
            it.next()
        return out


# Device footprints, read from the kit's own PCell geometry
class Footprint:
    def __init__(self, canvas, kind, w, l, fingers=1):
        model = "nmos" if kind == "n" else "pmos"
        self.fingers = fingers
        self.pcell = canvas.pcell(model, {"w": f"{w * fingers:g}u", "l": f"{l:g}u", "ng": str(fingers)})
        strips = sorted({(b.left, b.bottom, b.right, b.top): b for b in canvas.shapes_of(self.pcell, "m1")}.values(),
                        key=lambda b: b.left)
        self.all_strips = strips
        self.strips = [strips[0], strips[-1]]
        self.polys = sorted(canvas.shapes_of(self.pcell, "poly"), key=lambda b: b.left)
        self.gate = self.polys[0]
        self.act_top = max(b.top for b in canvas.shapes_of(self.pcell, "activ"))
        self.act_right = max(b.right for b in canvas.shapes_of(self.pcell, "activ"))
        if fingers == 1:
            self.x_gate = self.strips[1].center().x + GATE_COLUMN
            self.y_contact = self.act_top + 0.36
            self.width = self.x_gate + GATE_MARGIN
        else:
            self.x_gate = self.act_right + 0.35
            self.y_contact = RAIL_GATE
            self.width = self.act_right + 0.7


# One row of devices. Local heights run from the outer edge of its rail
# toward its channel.
class Row:
    def __init__(self, name, kind, sign):
        self.name = name
        self.kind = kind
        self.rail = "vss" if kind == "n" else "vpwr"
        self.sign = sign
        self.base = 0.0
        self.items = []

    def y(self, local):
        return self.base + self.sign * local

    def box(self, canvas, layer, x0, l0, x1, l1):
        canvas.box(layer, x0, self.y(l0), x1, self.y(l1))


def main():
    subckts = read_spice(SCHEMATIC)
    ports = subckts[TOP]["ports"]
    devices = flatten(subckts, TOP, ports, "", {})
    print(f"line_ladder: {len(devices)} devices from {SCHEMATIC}")

    # Draw the widest devices with several fingers, which keeps the rows low.
    # A device keeps the fingers that its schematic gives it, and the cell's
    # pair and loads stay single fingers, so that their gates and diode ties
    # face the output channel. Fingers outside the cell are split again until
    # they fit under the loads.
    for dev in devices.values():
        if dev["kind"] in "rc":
            continue
        if dev["ng"] > 1:
            dev["fingers"] = dev["ng"]
        elif dev["w"] > WIDEST and dev["parent"] != "delay_cell":
            dev["fingers"] = FINGERS[dev["kind"]]
        while dev["parent"] != "delay_cell" and dev["w"] / dev.get("fingers", 1) > TALLEST:
            dev["fingers"] *= 2
        dev["w"] /= dev.get("fingers", 1)

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    canvas = Canvas(layout, top)
    footprints = {}

    def footprint(name):
        dev = devices[name]
        key = (dev["kind"], dev["w"], dev["l"], dev.get("fingers", 1))
        if key not in footprints:
            footprints[key] = Footprint(canvas, *key)
        return footprints[key]

    # Rows of both halves, and the receiver's own row of PMOS
    rows = {}
    for half, side in (("top", 1), ("bottom", -1)):
        for index, kind, sign in ((1, "n", side), (2, "p", -side), (3, "p", side), (4, "n", -side)):
            rows[(half, index)] = Row(f"{half}{index}", kind, sign)
    rows[("top", "rx")] = Row("toprx", "p", -1)

    # Place one device: X is the left edge of its footprint
    def put(row, name, x, mirror, left, right, gate_side):
        fp = footprint(name)
        dev = devices[name]
        item = {"row": row, "name": name, "x": x, "fp": fp, "mirror": mirror, "left": left, "right": right,
                "gate": dev["g"], "gate_side": "rail" if fp.fingers > 1 else gate_side,
                "o": x + fp.width - fp.act_right if mirror else x}
        if item["gate_side"] == "rail":
            item["gcol"] = item["o"] - 0.35 if mirror else item["o"] + fp.act_right + 0.35
        else:
            item["gcol"] = x + fp.width - fp.x_gate if mirror else x + fp.x_gate
        row.items.append(item)
        return item

    def strip_x(item, side):
        fp = item["fp"]
        return item["o"] + fp.strips[0 if side == "left" else 1].center().x

    def pin_local(item, side):
        fp = item["fp"]
        if side == "gate":
            return DEVICE_Y + (RAIL_GATE if item["gate_side"] == "rail" else fp.y_contact)
        if fp.fingers > 1:
            return DEVICE_Y + fp.act_top + 0.28
        return DEVICE_Y + fp.strips[0].top - 0.1

    def pin(item, side, net=None):
        x = item["gcol"] if side == "gate" else strip_x(item, side)
        return {"net": net or item[side], "x": x, "row": item["row"], "local": pin_local(item, side),
                "strip": side != "gate", "item": item}

    # Place a stage-like tile. d is the direction of the signal in x.
    units = []

    def put_tile(half, x0, d, roles):
        unit = {"half": half, "x0": x0, "d": d, "items": {}}
        for role, row_index, x, mirror, left_term, right_term, gate_side in TILE:
            if role not in roles:
                continue
            name = roles[role]
            fp = footprint(name)
            dev = devices[name]
            gx = x0 + x if d > 0 else x0 - x - fp.width
            left, right = dev[left_term], dev[right_term]
            if d < 0:
                left, right = right, left
            item = put(rows[(half, row_index)], name, gx, mirror != (d < 0), left, right, gate_side)
            item["local_left"] = "left" if d > 0 else "right"
            item["local_right"] = "right" if d > 0 else "left"
            item["term_side"] = {left_term: item["local_left"], right_term: item["local_right"]}
            unit["items"][role] = item
        units.append(unit)
        return unit

    def roles_of(cell, driver, table):
        out = {role: cell + inst for role, inst in CELL_ROLES.items()}
        out.update({role: driver + inst for role, inst in table.items()})
        return {role: name for role, name in out.items() if name in devices}

    # The line runs left to right in the upper half and back in the lower
    # half. The lower stage 9 sits so that the outputs of stage 8 drop straight
    # onto its input gates, and the lower drivers reach their ladder taps
    # through one equal jog each.
    x_stage = {k: (k - 1) * PITCH - JUNCTION + TAP_JOG for k in range(1, 9)}
    x_nine = x_stage[8] + FOLD
    x_stage.update({k: x_nine - (k - 9) * PITCH for k in range(9, STAGES + 1)})
    for k in range(1, STAGES + 1):
        put_tile("top" if k <= 8 else "bottom", x_stage[k], 1 if k <= 8 else -1,
                 roles_of(f"x{k}.", f"xd{k}.", DRIVER_ROLES))
    split = put_tile("top", x_stage[1] - PITCH, 1, roles_of("xsplit.xcell.", "xload.", LOAD_ROLES))
    conv = put_tile("bottom", x_stage[16] - PITCH, -1, roles_of("xconv.xcell.", "xconv.", CONVERTER_ROLES))

    # The gate's output inverter and both splitters' input stages sit between
    # the two split cells, the dummy side drawn as the mirror image of the
    # line side. The gate's NAND stays with the receiver.
    def by_kind(names, kind):
        return [n for n in names if devices[n]["kind"] == kind]

    top_level = [n for n in devices if "." not in n and devices[n]["kind"] in "np"]
    gate = [n for n in top_level if int(n[2:]) in (21, 22)]
    bypass = [n for n in top_level if int(n[2:]) >= 23]
    receiver = [n for n in top_level if n not in gate + bypass]
    split_own = sorted(n for n in devices if n.startswith("xsplit.xm"))
    splitd_own = sorted(n for n in devices if n.startswith("xsplitd.xm"))

    def put_run(row, names, x, mirrored=()):
        for index, name in enumerate(names):
            if index and names[index - 1] in mirrored and name not in mirrored:
                x += 0.6
            fp = footprint(name)
            put(row, name, x, name in mirrored, None, None, "chan")["generic"] = True
            x += fp.width
        return x

    def run_width(names, mirrored=()):
        gaps = sum(0.6 for a, b in zip(names, names[1:]) if a in mirrored and b not in mirrored)
        return sum(footprint(n).width for n in names) + gaps

    # Keep the block its own mirror image about the gate: the dummy side's
    # devices are mirrored, and the PMOS input stages stand further out
    # than the NMOS ones, so that their supply ties clear each other
    runs = []
    for kind, row, spread in (("n", rows[("top", 1)], 0.0), ("p", rows[("top", 2)], MIDDLE_SPREAD)):
        middle = by_kind(gate, kind)
        front = by_kind(split_own, kind)
        runs.append((row, middle, front, by_kind(splitd_own, kind)[::-1], run_width(middle) / 2 + 0.6 + spread))
    half = max(inner + run_width(front) for _, _, front, _, inner in runs)
    centre = split["x0"] - 0.6 - half
    for row, middle, front, dummy, inner in runs:
        put_run(row, middle, centre - run_width(middle) / 2)
        put_run(row, front, centre + inner)
        put_run(row, dummy, centre - inner - run_width(front), set(dummy))
    middle_left = centre - half
    put_tile("top", middle_left - 0.6, -1, roles_of("xsplitd.xcell.", "xloadd.", LOAD_ROLES))
    convd = put_tile("top", middle_left - 0.6 - PITCH, -1, roles_of("xconvd.xcell.", "xconvd.", CONVERTER_ROLES))
    x_tiles = min(item["x"] for row in rows.values() for item in row.items) - 1.0
    strap_x = {"vss": x_tiles - 1.0, "vpwr": x_tiles - 2.0}

    # The clock receiver and latch keep their own pair of rows left of the straps
    receiver_n, receiver_p = by_kind(receiver, "n"), by_kind(receiver, "p")
    receiver_width = max(run_width(receiver_n), run_width(receiver_p))
    receiver_right = strap_x["vpwr"] - 3.0
    put_run(rows[("top", 1)], receiver_n, receiver_right - receiver_width)
    put_run(rows[("top", "rx")], receiver_p, receiver_right - receiver_width)

    # Place the filter's bypass gate and its inverter left of the lower tiles,
    # on the lower half's inner rails
    bypass_roles = {}
    for name in bypass:
        dev = devices[name]
        role = ("inv" if "runb" in (dev["d"], dev["s"]) else "pass") + dev["kind"]
        bypass_roles[role] = name
    bypass_items = {}
    for role, row in (("passn", rows[("bottom", 1)]), ("passp", rows[("bottom", 2)])):
        dev = devices[bypass_roles[role]]
        bypass_items[role] = put(row, bypass_roles[role], BYPASS_X, False, dev["d"], dev["s"], "rail")
        bypass_items[role]["pass"] = True
    inverter_x = BYPASS_X + footprint(bypass_roles["passn"]).width + 1.0
    for role, row in (("invn", rows[("bottom", 1)]), ("invp", rows[("bottom", 2)])):
        name = bypass_roles[role]
        bypass_items[role] = put(row, name, inverter_x, False, devices[name]["d"], row.rail, "chan")

    placed = [item["name"] for row in rows.values() for item in row.items]
    missing = [n for n in devices if devices[n]["kind"] in "np" and n not in placed]
    if missing or len(placed) != len(set(placed)):
        fail(f"line_ladder: devices not placed once: {missing[:8]}")
    print(f"line_ladder: stage pitch {PITCH} um, {len(placed)} transistors placed")

    # Choose the strips of the generic blocks: neighbours meet on a shared net,
    # and a diode's gate lies over its drain
    blocks = [item for row in rows.values() for item in row.items if item["left"] is None]
    for row in rows.values():
        row.items.sort(key=lambda item: item["x"])
        previous = None
        for index, item in enumerate(row.items):
            if item["left"] is not None:
                previous = item
                continue
            dev = devices[item["name"]]
            fp = item["fp"]
            following = row.items[index + 1] if index + 1 < len(row.items) else None
            touching = previous is not None and abs(previous["x"] + previous["fp"].width - item["x"]) < 1e-6
            left_before = previous["right"] if touching else None
            ahead = set()
            if following is not None and abs(item["x"] + fp.width - following["x"]) < 1e-6:
                other = devices[following["name"]]
                ahead = {other["s"], other["d"]}

            def score(left, right):
                useful = lambda net: net != row.rail
                under_gate = left if item["mirror"] else right
                return (2 * (left == left_before and useful(left)) + (under_gate == dev["g"] and useful(under_gate))
                        + (right in ahead and useful(right)))

            left, right = dev["s"], dev["d"]
            if fp.fingers > 1:
                left = right = dev["d"]
            elif score(dev["d"], dev["s"]) > score(left, right):
                left, right = dev["d"], dev["s"]
            item["left"], item["right"] = left, right
            previous = item

    # Give the dummy side's input stages the mirror image of the line side's strips
    by_name = {item["name"]: item for row in rows.values() for item in row.items}
    for name, item in by_name.items():
        twin = by_name.get(name.replace("xsplitd.", "xsplit.", 1))
        if name.startswith("xsplitd.") and item.get("generic") and twin is not None:
            rename = lambda net: net.replace("xsplit.", "xsplitd.", 1)
            item["left"], item["right"] = rename(twin["right"]), rename(twin["left"])

    # Bridge touching strips on one net, and tie diodes
    joined = {}

    def find(key):
        while joined.setdefault(key, key) != key:
            key = joined[key]
        return key

    def join(a, b):
        joined[find(a)] = find(b)

    for row in rows.values():
        for a, b in zip(row.items, row.items[1:]):
            touching = abs(a["x"] + a["fp"].width - b["x"]) < 1e-6
            if touching and a["right"] == b["left"] and b["left"] != row.rail:
                b["bridge"] = a
                join((b["name"], "left"), (a["name"], "right"))
        for item in row.items:
            under = "left" if item["mirror"] else "right"
            item["diode"] = (item["fp"].fingers == 1 and item["gate_side"] == "chan"
                             and item[under] == item["gate"] and item["gate"] != row.rail)
            if item["diode"]:
                join((item["name"], under), (item["name"], "gate"))
            if item["fp"].fingers > 1:
                join((item["name"], "left"), (item["name"], "right"))

    # Pins of the generic blocks, one for every joined group
    pins = {"top_a": [], "bottom_a": [], "top_b": [], "bottom_b": [], "top_rx": []}

    def channel_of(row):
        half = "top" if row.name.startswith("top") else "bottom"
        return f"{half}_{'a' if row.name[-1] in '12' else 'b'}"

    receiver_set = set(receiver)

    groups = {}
    for item in blocks:
        row = item["row"]
        for side in ("left", "right", "gate"):
            net = item[side]
            if side != "gate" and net == row.rail:
                continue
            groups.setdefault(find((item["name"], side)), []).append((item, side, net))
    count = {}
    for members in groups.values():
        count[members[0][2]] = count.get(members[0][2], 0) + 1
    for members in groups.values():
        net = members[0][2]
        if count[net] == 1 and net not in ports:
            continue
        item, side, _ = max(members, key=lambda m: (pin_local(m[0], m[1]), m[1] == "gate"))
        entry = pin(item, side, net)
        key = "top_rx" if item["name"] in receiver_set else channel_of(item["row"])
        pins[key].append(entry)

    # Tie each supply gate straight across the channel to the other row's
    # rail, from its contact or its pin, whichever meets no other stub; else
    # by a short track of its own to the nearest strip on that supply
    ties = []
    for key, entries in pins.items():
        for number, entry in enumerate([e for e in entries if e["net"] in SUPPLY]):
            half = key.split("_")[0]
            if key == "top_rx":
                other = rows[("top", "rx")] if entry["row"].kind == "n" else rows[("top", 1)]
            else:
                other = rows[(half, 2 if entry["row"].kind == "n" else 1)]
            item = entry["item"]
            gx = item["o"] + item["fp"].gate.center().x
            step = 1 if gx > entry["x"] else -1
            choices = [entry["x"] + step * shift for shift in (0.0, 0.15, 0.3, 0.45)
                       if abs(entry["x"] + step * shift - gx) >= END]
            free = [x for x in choices if all(abs(x - e["x"]) >= CLEAR for e in entries if e is not entry)]
            if free and item["fp"].fingers == 1:
                entries.remove(entry)
                ties.append({"net": entry["net"], "x": free[0], "pins": [entry], "rail": other, "crosses": {key}})
                continue
            best = None
            for row in rows.values():
                if row is entry["row"] or row.rail != entry["net"]:
                    continue
                for candidate in row.items:
                    if not candidate.get("generic") or candidate["fp"].fingers > 1:
                        continue
                    if (candidate["name"] in receiver_set) != (key == "top_rx"):
                        continue
                    for side in ("left", "right"):
                        x = strip_x(candidate, side)
                        if candidate[side] == entry["net"] and (best is None or abs(x - entry["x"]) < abs(best[0] - entry["x"])):
                            best = (x, candidate, side)
            entry["net"] = f"{entry['net']}.tie{number}"
            entries.append(pin(best[1], best[2], entry["net"]))

    # Tile pins, columns and local joins
    columns = []
    labels = []

    def lp(unit, role, side):
        item = unit["items"][role]
        if side == "gate":
            return pin(item, "gate")
        if side in ("d", "s"):
            return pin(item, item["term_side"][side])
        return pin(item, item["local_" + side])

    for unit in units:
        items = unit["items"]
        half = unit["half"]
        a, b = pins[f"{half}_a"], pins[f"{half}_b"]
        a += [lp(unit, "mn1", "d"), lp(unit, "mn2", "d"), lp(unit, "p1", "gate"), lp(unit, "p2", "gate"),
              lp(unit, "mp6", "d"), lp(unit, "mp5", "d"),
              lp(unit, "mn1", "gate"), lp(unit, "mn2", "gate")]
        b += [lp(unit, "ip_n", "left"), lp(unit, "ip", "left")]
        if "on" in items:
            b += [lp(unit, "on", "gate"), lp(unit, "op", "gate")]

        # Mirror and switching node columns
        mid = [lp(unit, "n3", "left"), lp(unit, "p1", "left"), lp(unit, "b1", "right")]
        sw = [lp(unit, "n4", "left"), lp(unit, "p2", "left"), lp(unit, "ip", "gate"), lp(unit, "ip_n", "gate")]
        crossed = {f"{half}_a", f"{half}_b"}
        columns += [{"net": mid[0]["net"], "x": mid[0]["x"], "pins": mid, "crosses": crossed},
                    {"net": sw[0]["net"], "x": sw[0]["x"], "pins": sw, "crosses": crossed}]
        if "on" in items:
            out = [lp(unit, "op", "left"), lp(unit, "on", "left")]
            columns.append({"net": out[0]["net"], "x": out[0]["x"], "pins": out, "unit": unit,
                            "crosses": {f"{half}_b"}})

    # Drop the outputs of stage 8 onto the input gates of stage 9
    eight, nine = units[7], units[8]
    drops = []
    for role in ("mn1", "mn2"):
        start = lp(eight, role, "d")
        target = [p for p in (lp(nine, "mn1", "gate"), lp(nine, "mn2", "gate")) if p["net"] == start["net"]][0]
        drops.append((start, target))
    pins["bottom_a"] = [p for p in pins["bottom_a"] if p["net"] not in ("o8p", "o8n")]

    # The gate's NAND output leaves the receiver's channel at its right end
    boundary = receiver_right + 0.8
    for index, net in enumerate(EXITS):
        pins["top_rx"].append({"net": net, "x": boundary + 0.6 * index, "virtual": True})
    runl_x = boundary + 0.6 * len(EXITS)
    pins["top_rx"].append({"net": "runl", "x": runl_x, "virtual": True})

    # Route the channels
    tracks = {}
    fast = {n for n in set(p["net"] for ps in pins.values() for p in ps)
            if re.fullmatch(r"o\d+[pn]|s0[pn]|d0[pn]|xconvd?\.c[pn]|v\w+\.tie\d+", n)}
    for key, entries in pins.items():
        here = [c for c in columns + ties if key in c["crosses"]]
        tracks[key] = route(entries, here, fast, FAST_TRACK if key.endswith("_a") else SLOW_TRACK,
                            1 if key.endswith("_a") else 0)

    # Size the channels and stack the rows
    def reach(row_list):
        return max((pin_local(item, "gate") + 0.13 if item["gate_side"] == "chan" else DEVICE_Y + item["fp"].act_top + 0.36)
                   for row in row_list for item in row.items)

    inner_a = reach([rows[("top", 1)], rows[("bottom", 1)]])
    outer_a = reach([rows[("top", 2)], rows[("bottom", 2)]])
    inner_b = reach([rows[("top", 3)], rows[("bottom", 3)]])
    outer_b = reach([rows[("top", 4)], rows[("bottom", 4)]])
    inner_rx = inner_a
    outer_rx = reach([rows[("top", "rx")]])

    def span(key, inner, outer):
        count = max([t["slot"] for t in tracks[key]] + [0]) + 1
        pitch = FAST_TRACK if key.endswith("_a") else SLOW_TRACK
        first = inner + CHANNEL_MARGIN
        return first, first + (count - 1) * pitch + CHANNEL_MARGIN + outer, pitch

    first_a, height_a, pitch_a = max(span("top_a", inner_a, outer_a), span("bottom_a", inner_a, outer_a))
    first_b, height_b, pitch_b = max(span("top_b", inner_b, outer_b), span("bottom_b", inner_b, outer_b))
    first_rx, height_rx, pitch_rx = span("top_rx", inner_rx + 0.25, outer_rx)
    for half, side in (("top", 1), ("bottom", -1)):
        rows[(half, 2)].base = rows[(half, 3)].base = side * height_a
        rows[(half, 4)].base = side * (height_a + height_b)
    rows[("top", "rx")].base = height_rx
    slot_y = {
        "top_a": lambda s: first_a + s * pitch_a, "bottom_a": lambda s: -(first_a + s * pitch_a),
        "top_b": lambda s: height_a + first_b + s * pitch_b, "bottom_b": lambda s: -(height_a + first_b + s * pitch_b),
        "top_rx": lambda s: first_rx + s * pitch_rx,
    }
    print(f"line_ladder: channels {height_a:.2f} and {height_b:.2f} um, "
          f"tracks {[max([t['slot'] for t in tracks[k]] + [-1]) + 1 for k in tracks]}")

    # Draw the devices, their bridges and ties
    for row in rows.values():
        for item in row.items:
            draw_device(canvas, row, item)

    # Local first-metal joins of each tile: the mirror gates, and the bleeder
    # of the switching node to the inverter gate
    for unit in units:
        items = unit["items"]
        row1 = items["mn1"]["row"]
        n3, n4 = items["n3"], items["n4"]
        y3 = DEVICE_Y + n3["fp"].y_contact
        y4 = DEVICE_Y + n4["fp"].y_contact
        x3 = n3["gcol"]
        x4 = n4["gcol"]
        row1.box(canvas, "m1", min(x3, x4) - 0.13, y3 - 0.13, max(x3, x4) + 0.13, y3 + 0.13)
        row1.box(canvas, "m1", x4 - 0.13, y3 - 0.13, x4 + 0.13, y4 + 0.13)
        inverter, bleeder = items["ip_n"], items["b2"]
        row4 = inverter["row"]
        xb = strip_x(bleeder, bleeder["local_left"])
        yi = DEVICE_Y + inverter["fp"].y_contact
        row4.box(canvas, "m1", min(xb, inverter["gcol"]) - 0.08, yi - 0.13, max(xb, inverter["gcol"]) + 0.08, yi + 0.13)
        row4.box(canvas, "m1", xb - 0.08, DEVICE_Y + bleeder["fp"].strips[0].top - 0.02, xb + 0.08, yi + 0.13)

    # Draw the pins' stubs and the tracks
    exits = {}
    for key, entries in pins.items():
        net_slot = {t["net"]: t for t in tracks[key]}
        landed = {}
        for entry in entries:
            if entry.get("virtual"):
                continue
            track = net_slot[entry["net"]]
            kind = track["net"] in fast or is_inner(entry)
            near = [x for x in landed.get((entry["net"], kind), []) if abs(x - entry["x"]) < 0.3]
            draw_stub(canvas, entry, slot_y[key](track["slot"]), track["net"] in fast, not near)
            landed.setdefault((entry["net"], kind), []).append(entry["x"])
        for track in tracks[key]:
            y = slot_y[key](track["slot"])
            if track["net"] in fast:
                canvas.horizontal("m1", y, track["x0"], track["x1"], M1_WIRE)
            else:
                canvas.horizontal("m3", y, track["x0"], track["x1"])
            if track["net"] in ports and track["net"] not in SUPPLY:
                labels.append(("m1pin" if track["net"] in fast else "m3pin", track["x0"] + 0.2, y, track["net"]))
            exits.setdefault(track["net"], []).append((key, y, track))

    # Join it to its track beside the inverter on metal 5, over the dummy tiles
    for index, net in enumerate(EXITS):
        x = boundary + 0.6 * index
        (_, y_rx, _), = [e for e in exits[net] if e[0] == "top_rx"]
        (_, y_a, track), = [e for e in exits[net] if e[0] == "top_a"]
        canvas.vertical("m4", x, y_rx, y_a)
        canvas.square("via3", x, y_rx, HALF)
        canvas.square("via4", x, y_a, HALF)
        canvas.box("m4", x - 0.19, y_a - 0.2, x + 0.19, y_a + 0.2)
        inner = [e["x"] for e in pins["top_a"] if e["net"] == net and not e.get("virtual") and is_inner(e)]
        drop = min(inner) if inner else track["x0"]
        canvas.horizontal("m5", y_a, x, drop)
        canvas.stack_between(drop, y_a, 3 if not inner else 4, 5)

    # Draw the columns, the supply ties and the drops
    for tie in ties:
        entry = tie["pins"][0]
        y0, y1 = entry["row"].y(entry["local"]), tie["rail"].y(RAIL / 2)
        canvas.square("via1", tie["x"], y0, HALF)
        canvas.square("via1", tie["x"], y1, HALF)
        canvas.vertical("m2", tie["x"], y0, y1)
    for column in columns:
        ys = sorted((p["row"].y(p["local"]) for p in column["pins"]), key=abs)
        x = column["x"]
        for p in column["pins"]:
            draw_pin_pad(canvas, p)
            canvas.square("via1", p["x"], p["row"].y(p["local"]), HALF)
        if not any(key.endswith("_a") for key in column["crosses"]):
            canvas.box("m2", x - WIRE / 2, min(ys) - END, x + WIRE / 2, max(ys) + END)
            continue

        # Cross the output channel on metal 3, which keeps the column away
        # from the outputs' metal 2 stubs beside it
        canvas.box("m2", x - 0.19, ys[0] - 0.2, x + 0.19, ys[0] + 0.2)
        for y in ys[:2]:
            canvas.square("via2", x, y, HALF)
        canvas.box("m3", x - WIRE / 2, min(ys[:2]) - END, x + WIRE / 2, max(ys[:2]) + END)
        canvas.box("m2", x - WIRE / 2, min(ys[1:]) - END, x + WIRE / 2, max(ys[1:]) + END)
    for start, target in drops:
        y0, y1 = start["row"].y(start["local"]), target["row"].y(target["local"])
        draw_pin_pad(canvas, start)
        canvas.square("via1", start["x"], y0, HALF)
        canvas.square("via1", target["x"], y1, HALF)
        if abs(start["x"] - target["x"]) < 1e-6:
            canvas.vertical("m2", start["x"], y0, y1)
        else:
            canvas.vertical("m2", start["x"], y0, -DROP_JOG)
            canvas.horizontal("m2", -DROP_JOG, start["x"], target["x"])
            canvas.vertical("m2", target["x"], -DROP_JOG, y1)

    # Rails, taps and wells
    y_edge = {"top": rows[("top", 4)].base, "bottom": rows[("bottom", 4)].base}
    for row in rows.values():
        if not row.items:
            continue
        x0 = min(item["x"] for item in row.items) - 0.5
        x1 = max(item["x"] + item["fp"].width for item in row.items)
        row.x0, row.x1 = x0, x1
        strap = strap_x[row.rail]
        if row.name == "toprx":
            rail_from, rail_to = x0, strap + 0.3
        else:
            rail_from, rail_to = min(strap - 0.3, x0), x1
        row.box(canvas, "m1", rail_from, 0, rail_to, RAIL)
        row.box(canvas, "activ", x0, 0, x1, RAIL)
        xc = x0 + 0.3
        while xc < x1 - 0.3:
            canvas.square("cont", xc, row.y(RAIL / 2), 0.08)
            xc += 0.5
        row.tallest = max(item["fp"].act_top for item in row.items)
        if row.kind == "n":
            row.box(canvas, "psd", x0 - 0.1, -0.1, x1 + 0.1, RAIL + 0.1)
        else:
            row.box(canvas, "nwell", x0 - 0.5, -0.4, x1 + 0.5, DEVICE_Y + row.tallest + 0.4)
            row.box(canvas, "psd", x0 + 0.3, DEVICE_Y - 0.3, x1 - 0.3, DEVICE_Y + row.tallest + 0.3)

    # Supply straps and their vias at every rail
    unit_w, unit_l = devices["xs1.xr1"]["size"]
    unit_cell = canvas.pcell("rppd", {"w": unit_w, "l": unit_l, "b": "0"})
    heads = sorted(canvas.shapes_of(unit_cell, "m1"), key=lambda b: b.bottom)
    bands = {}
    for half, side in (("top", 1), ("bottom", -1)):
        near = y_edge[half] + side * BAND_GAP
        origin = near - heads[0].bottom if side > 0 else near - heads[1].top
        bands[half] = {"side": side, "tiers": [origin, origin + side * TIER_PITCH],
                       "bridge": origin + (heads[0] if side > 0 else heads[1]).center().y}
    y_low = min(bands["bottom"]["tiers"]) - 2.0
    y_high = max(bands["top"]["tiers"]) + 8.0
    for net, x in strap_x.items():
        canvas.box("m4", x - 0.3, y_low, x + 0.3, y_high)
        canvas.label("m4pin", x, y_low + 0.5, net)
    done = []
    for row in rows.values():
        if not row.items:
            continue
        ry = row.y(RAIL / 2)
        if all(net != row.rail or abs(y - ry) > 0.5 for net, y in done):
            canvas.stack(strap_x[row.rail], ry, "m4")
            done.append((row.rail, ry))

    # Bias and supply gates on the rail side reach lines over the rails
    lines = {}
    for row in rows.values():
        for item in row.items:
            if item["gate_side"] != "rail" or item["gate"] not in ("vbn", "vbnf", "vbp", "vpwr"):
                continue
            net = item["gate"]
            if net == "vpwr":
                ly = row.base - row.sign * LINE_OFFSET
            else:
                ly = row.base
            gy = row.y(DEVICE_Y + RAIL_GATE)
            canvas.square("via1", item["gcol"], gy, HALF)
            canvas.vertical("m2", item["gcol"], gy, ly)
            canvas.square("via2", item["gcol"], ly, HALF)
            lines.setdefault((net, round(ly, 3)), []).append(item["gcol"])
    bias_left = min(x for (net, _), xs in lines.items() if net == "vbp" for x in xs) - 0.6
    vbp_y = [ly for net, ly in lines if net == "vbp"]
    canvas.vertical("m4", bias_left, min(vbp_y), max(vbp_y))
    for ly in vbp_y:
        canvas.square("via3", bias_left, ly, HALF)
    for (net, ly), xs in lines.items():
        x_from = strap_x["vpwr"] if net == "vpwr" else bias_left if net == "vbp" else min(xs)
        canvas.horizontal("m3", ly, x_from, max(xs))
        if net == "vpwr":
            canvas.square("via3", strap_x["vpwr"], ly, HALF)
            canvas.box("m3", strap_x["vpwr"] - 0.19, ly - 0.2, strap_x["vpwr"] + 0.19, ly + 0.2)
        elif net in ports and net not in [lab[3] for lab in labels]:
            labels.append(("m3pin", min(xs), ly, net))

    # Driver outputs to the ladder: the lower ones jog one way along the band,
    # the upper ones carry an equal open jog
    for column in columns:
        unit = column.get("unit")
        if unit is None:
            continue
        x = column["x"]
        outer = max((p for p in column["pins"]), key=lambda p: abs(p["row"].y(p["local"])))
        y_from = outer["row"].y(outer["local"])
        if unit is conv or unit is convd:
            net = "fb" if unit is conv else "ref"
            labels.append(("m1pin", x, outer["row"].y(outer["local"]), net))
            continue
        side = 1 if unit["half"] == "top" else -1
        jog_y = y_edge[unit["half"]] + side * JOG_OFFSET
        target = bands[unit["half"]]["bridge"]
        junction = x - side * TAP_JOG
        canvas.vertical("m2", x, y_from, jog_y)
        canvas.square("via2", x, jog_y, HALF)
        canvas.horizontal("m3", jog_y, x, junction)
        canvas.vertical("m3", junction, jog_y, target)
        canvas.stack(junction, target, "m3")

    # Draw the bias filter and its bypass gate
    passn, passp = bypass_items["passn"], bypass_items["passp"]
    invn, invp = bypass_items["invn"], bypass_items["invp"]
    row_n, row_p = passn["row"], passp["row"]
    y_runb = row_n.y(DEVICE_Y + passn["fp"].act_top + 0.9)
    y_vbn = y_runb - 0.8
    y_vbnf = y_vbn - 0.8
    y_runl = row_p.y(DEVICE_Y + passp["fp"].act_top + 1.5)
    y_filter = (y_vbnf + y_runl) / 2 - 0.3
    y_feed = -LINE_OFFSET - 0.05

    # Lay the resistor across the gap, its vbn end on the right
    head_right = invn["gcol"] + 1.2
    filter_w, filter_l = devices["xrf"]["size"]
    resistor = canvas.pcell("rppd", {"w": filter_w, "l": filter_l, "b": "0"})
    top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(
        1, False, db.DVector(head_right - 0.28, y_filter - microns(filter_w) / 2))))
    head_left = head_right - microns(filter_l) - 0.56

    # Feed vbn from the line's left end on metal 3 to the resistor and the pass gates
    (vbn_line, vbn_xs), = [((net, ly), xs) for (net, ly), xs in lines.items() if net == "vbn"]
    (vbnf_line, vbnf_xs), = [((net, ly), xs) for (net, ly), xs in lines.items() if net == "vbnf"]
    if min(vbn_xs) - max(vbnf_xs) < 1.0:
        fail("line_ladder: the vbn and vbnf lines overlap")
    x_vbn = min(vbn_xs)
    canvas.vertical("m3", x_vbn, y_feed, vbn_line[1])
    canvas.horizontal("m3", y_feed, head_right, x_vbn)
    canvas.square("via2", head_right, y_feed, HALF)
    canvas.vertical("m2", head_right, y_feed, y_filter)
    canvas.square("via2", head_right, y_vbn, HALF)
    canvas.square("via1", head_right, y_filter, HALF)
    canvas.horizontal("m3", y_vbn, min(passn["inner"][0], passp["inner"][0]), head_right)
    for item in (passn, passp):
        x, local = item["inner"]
        canvas.vertical("m2", x, item["row"].y(local), y_vbn)
        canvas.square("via2", x, y_vbn, HALF)

    # Run the vbnf line on to the resistor's other end and the pass gates
    canvas.horizontal("m3", vbnf_line[1], head_left, min(vbnf_xs))
    canvas.square("via2", head_left, vbnf_line[1], HALF)
    canvas.vertical("m2", head_left, vbnf_line[1], y_filter)
    canvas.square("via2", head_left, y_vbnf, HALF)
    canvas.square("via1", head_left, y_filter, HALF)
    canvas.horizontal("m3", y_vbnf, head_left, max(passn["outer"][0], passp["outer"][0]))
    for item in (passn, passp):
        x, local = item["outer"]
        canvas.square("via1", x, item["row"].y(local), HALF)
        canvas.vertical("m2", x, item["row"].y(local), y_vbnf)
        canvas.square("via2", x, y_vbnf, HALF)

    # Place the capacitor below the lower rows, its plate on the vss strap.
    # The top plate reaches the vbnf track through a top-metal tab beside the
    # plate, since metal 5 under the capacitor is the plate itself.
    cap_w, cap_l = devices["xcf"]["size"]
    cap = canvas.pcell("cmim", {"w": cap_w, "l": cap_l})
    size = microns(cap_w)
    cap_x = strap_x["vss"] + 1.4
    cap_top = rows[("bottom", 4)].base - 2.6
    canvas.place(cap, cap_x, cap_top - size)
    canvas.box("m4", strap_x["vss"] - 0.3, cap_top - size - 0.3, cap_x - 0.2, cap_top + 0.3)
    y = cap_top - size + 0.1
    while y < cap_top - 0.05:
        canvas.square("via4", cap_x - 0.3, y, HALF)
        y += 0.5
    tap_x = cap_x + size / 2
    tap_y = cap_top + 1.6
    canvas.box("tm1", tap_x - 0.82, cap_top - 0.5, tap_x + 0.82, tap_y + 0.63)
    canvas.square("topvia1", tap_x, tap_y, 0.21)
    canvas.square("m5", tap_x, tap_y, 0.31)
    canvas.square("via4", tap_x, tap_y, HALF)
    canvas.vertical("m4", tap_x, tap_y, y_vbnf)
    canvas.square("via3", tap_x, y_vbnf, HALF)

    # Join the inverter's drains to the NMOS pass gate
    drains = [pin(item, "left") for item in (invn, invp)]
    for entry in drains:
        draw_pin_pad(canvas, entry)
        canvas.square("via1", entry["x"], entry["row"].y(entry["local"]), HALF)
    canvas.vertical("m2", drains[0]["x"], *(e["row"].y(e["local"]) for e in drains))
    gate_y = row_n.y(DEVICE_Y + RAIL_GATE)
    canvas.square("via1", passn["gcol"], gate_y, HALF)
    canvas.vertical("m2", passn["gcol"], gate_y, y_runb)
    canvas.horizontal("m3", y_runb, passn["gcol"], drains[0]["x"])
    canvas.square("via2", passn["gcol"], y_runb, HALF)
    canvas.square("via2", drains[0]["x"], y_runb, HALF)

    # Bring runl from the receiver's track past the straps to the inverter and the PMOS pass gate
    gates = [pin(item, "gate") for item in (invn, invp)]
    for entry in gates:
        canvas.square("via1", entry["x"], entry["row"].y(entry["local"]), HALF)
    canvas.vertical("m2", gates[0]["x"], *(e["row"].y(e["local"]) for e in gates))
    gate_y = row_p.y(DEVICE_Y + RAIL_GATE)
    canvas.square("via1", passp["gcol"], gate_y, HALF)
    canvas.vertical("m2", passp["gcol"], gate_y, y_runl)
    (_, y_track, _), = [e for e in exits["runl"] if e[0] == "top_rx"]
    canvas.vertical("m4", runl_x, y_track, y_runl)
    canvas.square("via3", runl_x, y_track, HALF)
    canvas.square("via3", runl_x, y_runl, HALF)
    canvas.horizontal("m3", y_runl, runl_x, gates[0]["x"])
    for x in (passp["gcol"], gates[0]["x"]):
        canvas.square("via2", x, y_runl, HALF)

    # Draw the ladder
    draw_ladder(canvas, unit_cell, heads, PITCH, (TIER_UNITS - 1) * UNIT_PITCH + 0.9, bands)

    # Shield the tap runs
    draw_shields(canvas, bands, PITCH, strap_x["vss"], cap_x + size / 2)

    # Label the ports
    labelled = set()
    for layer, x, y, net in labels:
        if net in labelled:
            continue
        canvas.label(layer, x, y, net)
        labelled.add(net)
    missing = [p for p in ports if p not in labelled and p not in SUPPLY and not p.startswith("t")]
    if missing:
        fail(f"line_ladder: ports without a pin: {missing}")

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    box = top.dbbox()
    print(f"line_ladder: wrote {GDS}, {box.width():.1f} x {box.height():.1f} um")


# Stop the run where KLayout would swallow the reason
def fail(message):
    print(message, file=sys.stderr, flush=True)
    os._exit(1)


# Pack one channel's tracks. A fast net runs on metal 1 and reaches it on
# metal 2 from both rows; a slow net runs on metal 3, reached on metal 2
# from the outer row and on metal 4 from the inner row. Where an inner
# metal 2 stub and an outer one meet, the inner net's track must lie lower.
def route(entries, columns, fast, pitch, slow_from=0):
    preferred = {net: preferred_slot(net) for net in set(e["net"] for e in entries)}
    spans = {}
    for entry in entries:
        spans.setdefault(entry["net"], []).append(entry["x"])
    below = {net: set() for net in spans}
    real = [e for e in entries if not e.get("virtual")]
    outer_m2 = [e for e in real if not is_inner(e)]
    inner_m2 = [e for e in real if is_inner(e) and e["net"] in fast]
    for a in inner_m2:
        for b in outer_m2:
            if a["net"] != b["net"] and abs(a["x"] - b["x"]) < CLEAR:
                below[b["net"]].add(a["net"])
    for column in columns:
        for entry in real:
            if entry["net"] != column["net"] and abs(entry["x"] - column["x"]) < CLEAR:
                fail(f"line_ladder: pin of {entry['net']} at {entry['x']:.2f} "
                     f"against the column of {column['net']} at {column['x']:.2f}")
    ends = {net: (min(xs) - END, max(max(xs) + END, min(xs) - END + 0.8)) for net, xs in spans.items()}
    slots = []
    placed = {}
    remaining = sorted(spans, key=lambda n: (n not in fast, ends[n][0]))
    fixed = {}
    for net in [n for n in remaining if preferred[n] is not None]:
        slot = preferred[net]
        a, b = ends[net]
        if any(not (b + GAP <= ta or tb + GAP <= a) for ta, tb in fixed.get(slot, [])):
            fail(f"line_ladder: {net} overlaps another line output in its track")
        fixed.setdefault(slot, []).append((a, b))
        placed[net] = slot
        remaining.remove(net)
    for net, slot in placed.items():
        if any(placed.get(other, slot) >= slot for other in below[net]):
            fail(f"line_ladder: {net} must lie above {sorted(below[net])}")
    while remaining or len(slots) <= max(fixed, default=-1):
        slot = len(slots)
        taken = list(fixed.get(slot, []))
        for net in list(remaining):
            if any(placed.get(other, slot) >= slot for other in below[net]):
                continue
            if net not in fast and slot < slow_from:
                continue
            a, b = ends[net]
            if any(not (b + GAP <= ta or tb + GAP <= a) for ta, tb in taken):
                continue
            taken.append((a, b))
            placed[net] = slot
            remaining.remove(net)
        if not taken and remaining and slot >= len(fixed):
            fail(f"line_ladder: tracks cannot be ordered: {remaining[:6]}")
        slots.append(taken)
    return [{"net": net, "slot": placed[net], "x0": ends[net][0] + END, "x1": ends[net][1] - END} for net in spans]


# Line outputs keep fixed tracks: the n outputs of even and of odd stages
# nearest the inner row, since neighbouring ones overlap, and every p output
# two tracks further out, so that no output runs beside its own pair
def preferred_slot(net):
    match = re.fullmatch(r"o(\d+)([pn])", net)
    if match:
        stage, half = int(match.group(1)), match.group(2)
    else:
        special = {"s0": 0, "d0": 0, "xconv.c": 17, "xconvd.c": 1}
        for prefix, stage in special.items():
            if net[:-1] == prefix:
                half = net[-1]
                break
        else:
            return None
    return 3 if half == "p" else stage % 2


def is_inner(entry):
    return entry["row"].name[-1] in "13" or entry["row"].name == "top1"


def draw_pin_pad(canvas, entry):
    if entry["strip"]:
        row, x, local = entry["row"], entry["x"], entry["local"]
        row.box(canvas, "m1", x - HALF - 0.01, local - 0.3, x + HALF + 0.01, local + END)


# Take a pin to its track
def draw_stub(canvas, entry, ty, fast, land=True):
    row, x, local = entry["row"], entry["x"], entry["local"]
    y = row.y(local)
    draw_pin_pad(canvas, entry)
    canvas.square("via1", x, y, HALF)
    if fast:
        canvas.vertical("m2", x, y, ty)
        via = "via1"
    elif is_inner(entry):
        for layer, lower in (("m2", "via2"), ("m3", "via3")):
            canvas.box(layer, x - WIRE / 2, y - PAD, x + WIRE / 2, y + PAD)
            canvas.square(lower, x, y, HALF)
        canvas.vertical("m4", x, y, ty)
        via = "via3"
    else:
        canvas.vertical("m2", x, y, ty)
        via = "via2"
    if land:
        canvas.square(via, x, ty, HALF)


# Draw one transistor with its gate contact, rail ties, bridge and diode tie
def draw_device(canvas, row, item):
    fp, o, gcol = item["fp"], item["o"], item["gcol"]
    canvas.place(fp.pcell, o, row.y(DEVICE_Y), row.sign < 0)
    if item.get("pass"):
        draw_pass(canvas, row, item)
    elif fp.fingers > 1:
        draw_fingers(canvas, row, item)
    else:
        g = fp.gate
        if item["gate_side"] == "rail":
            yc = DEVICE_Y + RAIL_GATE
            bottom = DEVICE_Y + g.bottom
            row.box(canvas, "poly", min(o + g.left, gcol - 0.15), min(bottom - 0.3, yc - 0.15),
                    max(o + g.right, gcol + 0.15), bottom + 0.01)
            canvas.square("cont", gcol, row.y(yc), 0.08)
            row.box(canvas, "m1", gcol - 0.13, yc - 0.19, gcol + 0.13, yc + 0.17)
        else:
            gx = o + g.center().x
            yc = DEVICE_Y + fp.y_contact
            row.box(canvas, "poly", o + g.left, DEVICE_Y + g.top - 0.01, o + g.right, yc)
            row.box(canvas, "poly", min(o + g.left, gx - 0.15), yc - 0.15, max(o + g.right, gx + 0.15), yc + 0.15)
            canvas.square("cont", gx, row.y(yc), 0.08)
            row.box(canvas, "m1", min(gx - 0.13, gcol - END), yc - 0.13, max(gx + 0.13, gcol + END), yc + 0.13)
        for side, strip in (("left", fp.strips[0]), ("right", fp.strips[1])):
            if item[side] == row.rail:
                xc = o + strip.center().x
                row.box(canvas, "m1", xc - 0.08, RAIL - 0.01, xc + 0.08, DEVICE_Y + strip.bottom + 0.01)
    if item.get("bridge"):
        left_of = item["bridge"]
        x0 = left_of["o"] + left_of["fp"].all_strips[-1].left
        row.box(canvas, "m1", x0, DEVICE_Y + 0.02, o + fp.strips[0].right, DEVICE_Y + 0.22)
    if item.get("diode"):
        strip = fp.strips[0 if item["mirror"] else 1]
        row.box(canvas, "m1", o + strip.left, DEVICE_Y + strip.top - 0.01, o + strip.right, DEVICE_Y + fp.y_contact)


# Tie the fingers' poly below the active to a gate contact beside it
def draw_finger_gate(canvas, row, item):
    x, fp, gcol = item["o"], item["fp"], item["gcol"]
    bottom = DEVICE_Y + fp.polys[0].bottom
    row.box(canvas, "poly", min(x + fp.polys[0].left, gcol - 0.15), bottom - 0.3,
            max(x + fp.polys[-1].right, gcol + 0.15), bottom + 0.01)
    canvas.square("cont", gcol, row.y(DEVICE_Y + RAIL_GATE), 0.08)
    row.box(canvas, "m1", gcol - 0.13, DEVICE_Y + RAIL_GATE - 0.19, gcol + 0.13, DEVICE_Y + RAIL_GATE + 0.17)


# Join the fingers of a wide device: poly below the active to a contact
# beside it, the outer and middle strips above it, the others to the rail
def draw_fingers(canvas, row, item):
    x, fp = item["o"], item["fp"]
    draw_finger_gate(canvas, row, item)
    top = DEVICE_Y + fp.act_top
    for index, strip in enumerate(fp.all_strips):
        if index % 2:
            row.box(canvas, "m1", x + strip.left, RAIL - 0.01, x + strip.right, DEVICE_Y + strip.bottom + 0.01)
        else:
            row.box(canvas, "m1", x + strip.left, top - 0.01, x + strip.right, top + 0.36)
    row.box(canvas, "m1", x + fp.all_strips[0].left, top + 0.2, x + fp.all_strips[-1].right, top + 0.36)


# Join a pass device's fingers: the gate as a tail's, the outer and middle
# strips above the active on metal 1, the others across it on metal 2
def draw_pass(canvas, row, item):
    x, fp = item["o"], item["fp"]
    draw_finger_gate(canvas, row, item)
    top = DEVICE_Y + fp.act_top
    middle = DEVICE_Y + fp.act_top / 2
    strips = fp.all_strips
    for index, strip in enumerate(strips):
        xc = x + strip.center().x
        if index % 2:
            row.box(canvas, "m1", xc - HALF - 0.01, middle - HALF - 0.05, xc + HALF + 0.01, middle + HALF + 0.05)
            canvas.square("via1", xc, row.y(middle), HALF)
        else:
            row.box(canvas, "m1", x + strip.left, top - 0.01, x + strip.right, top + 0.36)
    row.box(canvas, "m1", x + strips[0].left, top + 0.2, x + strips[-1].right, top + 0.36)
    odd = [x + strip.center().x for strip in strips[1::2]]
    row.box(canvas, "m2", odd[0] - HALF - 0.05, middle - WIRE / 2, odd[-1] + HALF + 0.05, middle + WIRE / 2)
    outer = x + strips[0].center().x
    row.box(canvas, "m1", outer - HALF - 0.01, top - 0.02, outer + HALF + 0.01, top + 0.28 + END)
    item["outer"] = (outer, top + 0.28)
    item["inner"] = (odd[-1], middle)


# Ladder: sixteen graded segments, each folded into two tiers of ten units
# with a dummy at both ends of each tier.
def draw_ladder(canvas, unit, heads, pitch, tier, bands):
    margin = (pitch - tier) / 2 + 0.2
    for k in range(1, STAGES + 1):
        first = 4 * (k - 1)
        names = {"a": f"t{first}", "b": f"t{first + 1}", "c": f"t{first + 2}", "d": f"t{first + 3}",
                 "e": f"t{(first + 4) % 64}"}
        band = bands["top" if k <= 8 else "bottom"]
        side = band["side"]
        flip = k > 8
        column = (k - 1) if k <= 8 else (16 - k)
        x_left = column * pitch + margin
        near_head, far_head = (heads[0], heads[1]) if side > 0 else (heads[1], heads[0])

        def unit_x(i):
            return x_left + (TIER_UNITS - 1 - i if flip else i) * UNIT_PITCH

        def strap(y0, first_unit, last_unit, head, net, extra=0.0, label=False):
            xs = [unit_x(first_unit), unit_x(last_unit)]
            x0, x1 = min(xs) + head.left, max(xs) + head.right
            canvas.box("m1", x0, y0 + head.bottom, x1, y0 + head.top)
            if extra:
                outward = head.top > 2.0
                edge = head.top if outward else head.bottom
                canvas.box("m1", x0, y0 + edge, x1, y0 + edge + (extra if outward else -extra))
            if label:
                canvas.label("m1pin", (x0 + x1) / 2, y0 + head.center().y, net)

        def dummy(y0, i, near_net_head):
            x = unit_x(i) + 0.25
            ya, yb = y0 + near_head.center().y, y0 + far_head.center().y
            canvas.square("via1", x, ya, HALF)
            canvas.square("via1", x, yb, HALF)
            canvas.box("m2", x - WIRE / 2, min(ya, yb) - END, x + WIRE / 2, max(ya, yb) + END)
            other = far_head if near_net_head else near_head
            canvas.box("m1", unit_x(i) + other.left, y0 + other.bottom, unit_x(i) + other.right, y0 + other.top)

        near_y, far_y = band["tiers"]
        for y0 in (near_y, far_y):
            for i in range(TIER_UNITS):
                canvas.place(unit, unit_x(i), y0)

        # Strap the near tier: a and e face the drivers, b and d face the far tier
        strap(near_y, 0, 7, near_head, names["a"], label=True)
        strap(near_y, 8, 9, near_head, names["e"])
        strap(near_y, 1, 7, far_head, names["b"], label=True)
        strap(near_y, 8, 8, far_head, names["d"], label=True)
        dummy(near_y, 0, True)
        dummy(near_y, 9, True)

        # Strap the far tier: b and d face the near tier, c lies outside
        strap(far_y, 0, 5, near_head, names["b"])
        strap(far_y, 6, 9, near_head, names["d"], STRAP_EXTRA["d"])
        strap(far_y, 1, 8, far_head, names["c"], STRAP_EXTRA["c"], label=True)
        dummy(far_y, 0, True)
        dummy(far_y, 9, True)

        # Join b and d across the tiers
        for i in (3, 8):
            x = unit_x(i) + 0.25
            ya, yb = near_y + far_head.center().y, far_y + near_head.center().y
            canvas.square("via1", x, ya, HALF)
            canvas.square("via1", x, yb, HALF)
            canvas.box("m2", x - WIRE / 2, min(ya, yb) - END, x + WIRE / 2, max(ya, yb) + END)

        # Join the driven straps across the gaps between segments
        ya0, ya1 = near_y + near_head.bottom, near_y + near_head.top
        left_end = x_left + near_head.left
        right_end = x_left + (TIER_UNITS - 1) * UNIT_PITCH + near_head.right
        canvas.box("m1", column * pitch - 0.3, ya0, left_end + 0.1, ya1)
        canvas.box("m1", right_end - 0.1, ya0, (column + 1) * pitch + 0.3, ya1)

    # Give every driven tap an equal m5 run across the block. The runs at both
    # folds close the ring, and the others end open, so that the two fold
    # taps carry no more wiring than the rest.
    top_y, bottom_y = bands["top"]["bridge"], bands["bottom"]["bridge"]
    for column in range(9):
        x = column * pitch
        if column in (0, 8):
            canvas.stack(x, top_y, "m5")
            canvas.stack(x, bottom_y, "m5")
            canvas.box("m5", x - WIRE / 2, bottom_y - END, x + WIRE / 2, top_y + END)
            continue
        for y, offset in ((top_y, -RUN_OFFSET), (bottom_y, RUN_OFFSET)):
            canvas.stack(x, y, "m5")
            far = bottom_y if y == top_y else top_y
            canvas.box("m5", min(x, x + offset) - WIRE / 2, y - END, max(x, x + offset) + WIRE / 2, y + END)
            canvas.box("m5", x + offset - WIRE / 2, min(y, far) - END, x + offset + WIRE / 2, max(y, far) + END)


# Shield every tap run with vss lines on metal 5 at both sides and a
# metal 4 strip below, hung from the shields by short tabs. The strips and
# shields give way wherever other wiring on their layer passes, and the
# shields reach the vss strap and the capacitor plate through one bus above
# and one below the runs.
def draw_shields(canvas, bands, pitch, vss_x, plate_x):
    top_y, bottom_y = bands["top"]["bridge"], bands["bottom"]["bridge"]
    runs = [0.0, 8 * pitch] + [c * pitch + side * RUN_OFFSET for c in range(1, 8) for side in (-1, 1)]
    low, high = bottom_y - SHIELD_BUS, top_y + SHIELD_BUS
    dbu = canvas.layout.dbu

    def region_of(boxes):
        region = db.Region()
        for box in boxes:
            region.insert(db.DBox(*box).to_itype(dbu))
        return region

    # Draw the shields on metal 5
    keep_m5 = canvas.region("m5").sized(int(0.25 / dbu))
    lines = region_of((x + side * SHIELD_OFFSET - WIRE / 2, low, x + side * SHIELD_OFFSET + WIRE / 2, high)
                      for x in runs for side in (-1, 1))
    shields = (lines - keep_m5).merged()
    shields = db.Region([piece for piece in shields.each() if piece.area() * dbu ** 2 >= 1.0])
    buses = region_of([(vss_x - 0.3, high - 0.2, max(runs) + SHIELD_OFFSET + WIRE / 2, high + 0.2),
                       (plate_x, low - 0.2, max(runs) + SHIELD_OFFSET + WIRE / 2, low + 0.2)])
    shields = shields.interacting(buses)
    canvas.insert_region("m5", shields + buses)
    canvas.square("via4", vss_x, high, HALF)

    # Draw the strips on metal 4, each hung from a shield by tabs
    keep_m4 = canvas.region("m4").sized(int(0.3 / dbu))
    shield_m5 = canvas.region("m5")
    for x in runs:
        strip = region_of([(x - STRIP / 2, bottom_y, x + STRIP / 2, top_y)]) - keep_m4
        strip = strip.sized(-int(0.1 / dbu)).sized(int(0.1 / dbu))
        for piece in strip.each_merged():
            if piece.area() * dbu ** 2 < 0.5:
                continue
            box = piece.bbox().to_dtype(dbu)
            hung = []
            y = box.bottom + 0.5
            while y < box.top - 0.5:
                for side in (-1, 1):
                    xs = x + side * SHIELD_OFFSET
                    tab = region_of([(min(x, xs - 0.15), y - 0.15, max(x, xs + 0.15), y + 0.15)])
                    via = region_of([(xs - HALF, y - HALF - 0.05, xs + HALF, y + HALF + 0.05)])
                    if (tab & keep_m4).is_empty() and (via - shield_m5).is_empty():
                        hung.append((tab, xs, y))
                        break
                y += TAB_STEP
            if not hung:
                continue
            canvas.insert_region("m4", db.Region(piece))
            for tab, xs, y in hung:
                canvas.insert_region("m4", tab)
                canvas.square("via4", xs, y, HALF)


main()
