# Delay line and ladder layout

import math
import os
import re

import klayout.db as db

SCHEMATIC = "circuits/line_ladder.spice"
TOP = "line_ladder"
GDS = "build/gds/line_ladder.gds"

STAGES = 16
UNIT_PITCH = 0.85
UNIT_W = "0.5u"
UNIT_L = "5.4u"
TIER_UNITS = 10
TIER_PITCH = 7.2
BAND_GAP = 1.2
STRAP_EXTRA = {"c": 2.6, "d": 0.7}
TRACK = 0.8
RUN_OFFSET = 2.0
DUMMY_SIDE = [("xsplitd.", "xsplit."), ("xloadd.", "xload.")]
COLUMN = 0.5
WIRE = 0.2
VIA = 0.19
HALF = VIA / 2
END = HALF + 0.05
RAIL = 0.42
DEVICE_Y = 1.12
GATE_MARGIN = 0.29
PAD = 0.36
WIDEST = 2.0
FINGERS = {"n": 4, "p": 2}
GATE_COLUMN = 0.45
DP_OFFSET = 0.5
INNER_GAP = 1.1
OUTER_GAP = 0.75
SUPPLY = ("vpwr", "vss")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "m1pin": (8, 2), "m3pin": (30, 2), "m4pin": (50, 2),
}

# Pairs of rows in each half, from the middle of the block outward: the cells
# with the drivers' input pairs and mirrors, the rest of the drivers, and the
# clock receiver and gate, which are kept out of the cells' channel
PAIRS = [("a", ("cn", "n"), ("cp", "p")), ("b", ("dp", "p"), ("dn", "n")), ("c", ("fn", "n"), ("fp", "p"))]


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
                             "d": mapped[0], "g": mapped[1], "s": mapped[2]}
        elif model == "rppd":
            devices[path] = {"kind": "r", "a": mapped[0], "b": mapped[1]}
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

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, pcell, x, y, mirror=False):
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(0, mirror, db.DVector(x, y))))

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
        strips = [strips[0], strips[-1]]
        polys = sorted(canvas.shapes_of(self.pcell, "poly"), key=lambda b: b.left)
        gate = polys[0]
        self.act_top = max(b.top for b in canvas.shapes_of(self.pcell, "activ"))
        self.act_right = max(b.right for b in canvas.shapes_of(self.pcell, "activ"))
        self.strips = strips
        self.gate = gate
        self.polys = polys
        self.x_left = strips[0].center().x
        self.x_right = strips[1].center().x
        if fingers == 1:
            self.x_gate = self.x_right + GATE_COLUMN
            self.y_contact = self.act_top + 0.36
            self.width = self.x_gate + GATE_MARGIN
        else:
            # Join the fingers below the active and contact them beside it
            self.x_gate = self.act_right + 0.35
            self.y_contact = -0.33
            self.width = self.act_right + 0.7


# One row of devices. Local heights run from the outer edge of its rail
# toward the channel that it shares with the other row of its pair.
class Row:
    def __init__(self, group, role, kind, sign, inner):
        self.key = f"{group}_{role}"
        self.group = group
        self.role = role
        self.kind = kind
        self.rail = "vss" if kind == "n" else "vpwr"
        self.sign = sign
        self.inner = inner
        self.devices = []
        self.base = 0.0

    def y(self, local):
        return self.base + self.sign * local

    def box(self, canvas, layer, x0, l0, x1, l1):
        canvas.box(layer, x0, self.y(l0), x1, self.y(l1))


# Two rows facing one channel. The inner row reaches the tracks on metal 4
# and the outer row on metal 2, so that their stubs never meet.
class Pair:
    def __init__(self, group, name, inner, outer):
        self.key = f"{group}_{name}"
        self.inner = inner
        self.outer = outer
        self.pins = []
        self.tracks = {}
        self.track_y = []


def main():
    subckts = read_spice(SCHEMATIC)
    ports = subckts[TOP]["ports"]
    devices = flatten(subckts, TOP, ports, "", {})
    print(f"line_ladder: {len(devices)} devices from {SCHEMATIC}")

    # Draw the widest devices with several fingers, which keeps the rows low
    # and the stubs to the channel short
    for dev in devices.values():
        if dev["kind"] != "r" and dev["w"] > WIDEST:
            dev["fingers"] = FINGERS[dev["kind"]]
            dev["w"] /= dev["fingers"]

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

    def width(names):
        return sum(footprint(n).width for n in names)

    def members(prefix):
        return [n for n in devices if n.startswith(prefix) and "xcell." not in n and devices[n]["kind"] != "r"]

    # Sort a cell and its driver into the four rows. The cell's two halves lie
    # either side of its tail, the driver's input pair sits between the
    # cell's loads and its mirror beside the cell's NMOS. The driver's
    # bleeders, inverter and output stage go to the outer pair.
    def unit_rows(cell_prefix, driver_prefix):
        body = subckts["delay_cell"]
        inp, inn, outp, outn = body["ports"][:4]
        left, middle, right = {"n": [], "p": []}, [], {"n": [], "p": []}
        for inst, nodes, model, params in body["items"]:
            kind = model[-4]
            if kind == "n":
                side = left if nodes[1] == inp else right if nodes[1] == inn else None
            else:
                side = left if nodes[0] == outn else right
            if side is None:
                middle.append(cell_prefix + inst)
            else:
                side[kind].append(cell_prefix + inst)
        out_n = devices[left["n"][0]]["d"]
        out_p = devices[right["n"][0]]["d"]
        driver = members(driver_prefix)
        first = sorted((n for n in driver if devices[n]["kind"] == "p"
                        and devices[n]["g"] in (out_n, out_p)),
                       key=lambda n: devices[n]["g"] != out_n)
        firsts = [devices[n]["d"] for n in first]
        mirror = sorted((n for n in driver if devices[n]["kind"] == "n"
                         and devices[n]["d"] in firsts and devices[n]["l"] < 1.0),
                        key=lambda n: firsts.index(devices[n]["d"]))
        rest = [n for n in driver if n not in first and n not in mirror]
        return {
            "cn": left["n"] + middle + right["n"] + mirror,
            "cp": left["p"] + first + right["p"],
            "dp": [n for n in rest if devices[n]["kind"] == "p"],
            "dn": sorted((n for n in rest if devices[n]["kind"] == "n"), key=lambda n: devices[n]["l"]),
        }

    # Build the rows of both halves
    rows = {}
    pairs = {}
    for group, side in (("top", 1), ("bottom", -1)):
        for name, (inner, inner_kind), (outer, outer_kind) in PAIRS:
            row_in = Row(group, inner, inner_kind, side, True)
            row_out = Row(group, outer, outer_kind, -side, False)
            rows[(group, inner)] = row_in
            rows[(group, outer)] = row_out
            pairs[(group, name)] = Pair(group, name, row_in, row_out)

    # Place a unit at its slot. Neighbouring slots are mirror images, so each
    # cell output runs one pitch to the next cell's input on both sides. The
    # outer PMOS stay to one side of the slot centre, clear of the ladder column.
    def put_unit(group, cell_prefix, driver_prefix, centre, mirrored):
        lists = unit_rows(cell_prefix, driver_prefix)
        for role, names in lists.items():
            if not names:
                continue
            if mirrored:
                names = names[::-1]
            if role == "dp":
                x = centre + DP_OFFSET if mirrored else centre - DP_OFFSET - width(names)
            else:
                x = centre - width(names) / 2
            for name in names:
                rows[(group, role)].devices.append((name, x, mirrored))
                x += footprint(name).width

    # A mirrored device followed by a plain one would bring their actives
    # together, so a gap goes between them
    def put_block(group, n_names, p_names, centre, mirrored=()):
        for role, names in (("fn", n_names), ("fp", p_names)):
            gaps = [0.6 if a in mirrored and b not in mirrored else 0.0 for a, b in zip(names, names[1:])] + [0.0]
            x = centre - (width(names) + sum(gaps)) / 2
            for name, gap in zip(names, gaps):
                rows[(group, role)].devices.append((name, x, name in mirrored))
                x += footprint(name).width + gap

    def probe_half(cell_prefix, driver_prefix):
        lists = unit_rows(cell_prefix, driver_prefix)
        return max(width(lists["cn"]), width(lists["cp"])) / 2

    half = max(probe_half(f"x{k}.", f"xd{k}.") for k in range(1, STAGES + 1))
    tier = (TIER_UNITS - 1) * UNIT_PITCH + 0.9
    pitch = math.ceil(max(tier + 0.8, 2 * half + 0.5) * 10 - 1e-6) / 10
    print(f"line_ladder: stage pitch {pitch} um, widest stage {2 * half:.2f} um, segment {tier:.2f} um")

    # Stages, the split and the converter
    for k in range(1, STAGES + 1):
        if k <= 8:
            put_unit("top", f"x{k}.", f"xd{k}.", (k - 1) * pitch, k % 2 == 1)
        else:
            put_unit("bottom", f"x{k}.", f"xd{k}.", (17 - k) * pitch, k % 2 == 1)
    put_unit("bottom", "xconv.xcell.", "xconv.", 0.0, True)
    put_unit("top", "xsplit.xcell.", "xload.", -pitch, False)

    # The gate and both splitters' input stages sit between the two split
    # cells, the dummy side drawn as the mirror image of the line side
    def by_kind(names, kind):
        return [n for n in names if devices[n]["kind"] == kind]

    top_level = [n for n in devices if "." not in n and devices[n]["kind"] != "r"]
    gate = [n for n in top_level if int(n[2:]) >= 17]
    receiver = [n for n in top_level if n not in gate]
    split_own = members("xsplit.")
    splitd_own = members("xsplitd.")
    middle_n = by_kind(splitd_own, "n")[::-1] + by_kind(gate, "n") + by_kind(split_own, "n")
    middle_p = by_kind(splitd_own, "p")[::-1] + by_kind(gate, "p") + by_kind(split_own, "p")
    middle_half = max(width(middle_n), width(middle_p)) / 2
    middle_centre = -pitch - half - 0.5 - middle_half
    put_block("top", middle_n, middle_p, middle_centre, set(splitd_own))
    splitd_centre = middle_centre - middle_half - 0.5 - half
    put_unit("top", "xsplitd.xcell.", "xloadd.", splitd_centre, True)
    put_unit("top", "xconvd.xcell.", "xconvd.", splitd_centre - pitch, False)
    receiver_n, receiver_p = by_kind(receiver, "n"), by_kind(receiver, "p")
    receiver_half = max(width(receiver_n), width(receiver_p)) / 2
    put_block("top", receiver_n, receiver_p, splitd_centre - pitch - half - 1.0 - receiver_half)

    for key in [k for k, pair in pairs.items() if not pair.inner.devices or not pair.outer.devices]:
        del rows[(key[0], pairs[key].inner.role)], rows[(key[0], pairs[key].outer.role)], pairs[key]

    placed = [n for r in rows.values() for n, _, _ in r.devices]
    missing = [n for n in devices if devices[n]["kind"] != "r" and n not in placed]
    if missing or len(placed) != len(set(placed)):
        raise SystemExit(f"line_ladder: devices not placed once: {missing[:8]}")

    pair_of = {}
    for pair in pairs.values():
        pair_of[pair.inner.key] = pair
        pair_of[pair.outer.key] = pair

    # Shared rails: the middle one, the one between the pairs of each half,
    # and the outer one of each half
    def rail_key(row):
        name = pair_of[row.key].key[-1]
        if row.inner:
            return {"a": "rail_mid", "b": f"rail_{row.group}_ab", "c": f"rail_{row.group}_b"}[name]
        return {"a": f"rail_{row.group}_ab", "b": f"rail_{row.group}_b", "c": f"rail_{row.group}_c"}[name]

    order = ["band_bottom", "rail_bottom_c", "bottom_c", "rail_bottom_b", "bottom_b", "rail_bottom_ab", "bottom_a",
             "rail_mid", "top_a", "rail_top_ab", "top_b", "rail_top_b", "top_c", "rail_top_c", "band_top"]
    x_min = min(x for r in rows.values() for _, x, _ in r.devices) - 1.0
    strap_x = {"vss": x_min - 1.5, "vpwr": x_min - 2.5}

    # Turn every device so that neighbours meet on a shared net, which a
    # short first-metal bridge then joins, and tie each diode's gate to its
    # drain. Every group of terminals so joined keeps a single pin.
    parent = {}

    def find(item):
        while parent[item] != item:
            parent[item] = parent[parent[item]]
            item = parent[item]
        return item

    def join(a, b):
        parent[find(a)] = find(b)

    drawn = []
    for row in rows.values():
        row.devices.sort(key=lambda item: item[1])
        previous = None
        for index, (name, x, mirror) in enumerate(row.devices):
            dev = devices[name]
            fp = footprint(name)
            following = row.devices[index + 1] if index + 1 < len(row.devices) else None
            touching = previous is not None and abs(previous["x"] + previous["fp"].width - x) < 1e-6
            left_before = previous["right"] if touching else None
            ahead = set()
            if following and abs(x + fp.width - following[1]) < 1e-6:
                ahead = {devices[following[0]]["s"], devices[following[0]]["d"]}

            def score(left, right):
                useful = lambda net: net != row.rail
                under_gate = left if mirror else right
                return (2 * (left == left_before and useful(left)) + (under_gate == dev["g"] and useful(under_gate))
                        + (right in ahead and useful(right)))

            left, right = dev["s"], dev["d"]
            if fp.fingers > 1:
                left = right = dev["d"]
            elif score(dev["d"], dev["s"]) > score(left, right):
                left, right = dev["d"], dev["s"]
            # A mirrored device has its gate column on its left
            under_gate = "left" if mirror else "right"
            item = {"row": row, "name": name, "x": x, "fp": fp, "left": left, "right": right,
                    "gate": dev["g"], "bridge": touching and left == left_before and left != row.rail,
                    "diode": (left, right)[under_gate == "right"] == dev["g"] and dev["g"] != row.rail,
                    "under_gate": under_gate,
                    "o": x + fp.width - fp.act_right if mirror else x,
                    "gcol": x + fp.width - fp.x_gate if mirror else x + fp.x_gate}
            for term in ("left", "right", "gate"):
                parent[(name, term)] = (name, term)
            if item["bridge"]:
                join((name, "left"), (previous["name"], "right"))
            if item["diode"]:
                join((name, under_gate), (name, "gate"))
            if fp.fingers > 1:
                item["diode"] = False
                join((name, "left"), (name, "right"))
            drawn.append(item)
            previous = item

    # Pick one pin for every joined group, the one nearest the channel
    def pin_of(item, term):
        fp = item["fp"]
        if term == "gate":
            return item["gcol"], DEVICE_Y + fp.y_contact
        strip = fp.strips[0 if term == "left" else 1]
        if fp.fingers > 1:
            return item["o"] + strip.center().x, DEVICE_Y + fp.act_top + 0.28
        return item["o"] + strip.center().x, DEVICE_Y + strip.top - 0.1

    groups = {}
    for item in drawn:
        for term in ("left", "right", "gate"):
            net = item[term]
            if term != "gate" and net == item["row"].rail:
                continue
            groups.setdefault(find((item["name"], term)), []).append((item, term, net))
    count = {}
    for members_of in groups.values():
        count[members_of[0][2]] = count.get(members_of[0][2], 0) + 1
    pins = []
    for members_of in groups.values():
        if count[members_of[0][2]] == 1 and members_of[0][2] not in ports:
            continue
        item, term, net = max(members_of, key=lambda m: (pin_of(m[0], m[1])[1], m[1] == "gate"))
        x, local = pin_of(item, term)
        pins.append({"row": item["row"], "net": net, "x": x, "local": local, "strip": term != "gate"})

    # Bias gates, and supply gates away from the middle rail, reach tracks over
    # the rails, out of the channels
    biases = {"vbn", "vbp"}
    anchors = {}
    blocked = {}
    rail_nets = {}
    for pin in pins:
        row, net = pin["row"], pin["net"]
        pair = pair_of[row.key]
        if row.inner:
            blocked.setdefault(pair.key, []).append((pin["x"], net))
        if net in biases or (net in SUPPLY and rail_key(row) != "rail_mid"):
            key = rail_key(row)
            pin["rail"] = key
            rail_nets.setdefault((key, net), []).append(pin["x"])
            anchors.setdefault(net, {}).setdefault(key, []).append(pin["x"])
            continue
        pair.pins.append((net, pin["x"], row.inner))
        anchors.setdefault(net, {}).setdefault(pair.key, []).append(pin["x"])

    # Join each driver output to its junction on the ladder
    junction_x = {}
    for k in range(1, STAGES + 1):
        net = f"t{4 * (k - 1)}"
        band = "band_top" if k <= 8 else "band_bottom"
        junction_x[net] = ((k - 1) if k <= 8 else (17 - k)) * pitch
        anchors.setdefault(net, {})[band] = [junction_x[net]]

    # Choose an m4 column for every net that spans several pairs. A column
    # keeps clear of the inner rows' stubs of other nets in every pair it
    # touches, and starts from a pin of its own net where it can.
    columns = {}
    taken = []
    for net in sorted(anchors, key=lambda n: (n not in junction_x, n)):
        if net in SUPPLY:
            continue
        levels = [order.index(key) for key in anchors[net]]
        if len(set(levels)) < 2:
            continue
        lo, hi = min(levels), max(levels)
        crossed = [order[i] for i in range(lo, hi + 1)]

        def free(x):
            if x < x_min:
                return False
            for key in crossed:
                for bx, bnet in blocked.get(key, []):
                    if abs(x - bx) < COLUMN - 1e-6 and (bnet != net or abs(x - bx) > 1e-6):
                        return False
            return all(abs(x - tx) >= COLUMN - 1e-6 or th < lo or tl > hi for tx, tl, th in taken)

        if net in junction_x:
            x = junction_x[net]
        else:
            xs = [x for v in anchors[net].values() for x in v]
            centre = sum(xs) / len(xs)
            own = sorted((x for key, v in anchors[net].items() for x in v
                          if any(abs(bx - x) < 1e-6 and bnet == net for bx, bnet in blocked.get(key, []))),
                         key=lambda x: abs(x - centre))
            start = round(centre / 0.05) * 0.05
            grid = (start + (s // 2 + 1) * 0.05 * (1 if s % 2 else -1) if s else start for s in range(40000))
            # The dummy side takes the mirror image of its line side's column
            mirror = [2 * middle_centre - columns[net.replace(d, l, 1)][0] for d, l in DUMMY_SIDE
                      if net.startswith(d) and net.replace(d, l, 1) in columns]
            x = next(x for x in mirror + own + list(grid) if free(x))
        columns[net] = (x, lo, hi)
        taken.append((x, lo, hi))

    # Pack the channel tracks, then order them across the channel so that
    # each net lies nearest the side where most of its stubs and its column
    # come from
    for pair in pairs.values():
        spans, pulls = {}, {}
        for net, xc, inner in pair.pins:
            spans.setdefault(net, []).append(xc)
            pulls.setdefault(net, []).append(0.0 if inner else 1.0)
        level = order.index(pair.key)
        middle = order.index("rail_mid")
        for net in spans:
            if net in SUPPLY:
                spans[net].append(strap_x[net])
            if net in columns:
                x, lo, hi = columns[net]
                spans[net].append(x)
                outward = (hi > level) if level > middle else (lo < level)
                inward = (lo < level) if level > middle else (hi > level)
                pulls[net] += [1.0] * outward + [0.0] * inward
        used = []
        for net in sorted(spans, key=lambda n: (max(spans[n]) - min(spans[n]), min(spans[n]))):
            a, b = min(spans[net]) - END, max(spans[net]) + END
            b = max(b, a + 0.8)
            for taken_here in used:
                if all(b + 0.4 <= ta or tb + 0.4 <= a for ta, tb, _ in taken_here):
                    taken_here.append((a, b, net))
                    break
            else:
                used.append([(a, b, net)])
        ranked = sorted(used, key=lambda t: sum(sum(pulls[n]) / len(pulls[n]) for _, _, n in t) / len(t))
        pair.count = max(1, len(ranked))
        pair.tracks = {net: (i, a, b) for i, t in enumerate(ranked) for a, b, net in t}

    # Size the pairs and stack them outward from the middle. Pairs share the
    # rails between them.
    for pair in pairs.values():
        for row in (pair.inner, pair.outer):
            row.tallest = max(footprint(n).act_top for n, _, _ in row.devices)
        pair.start = DEVICE_Y + pair.inner.tallest + INNER_GAP
        pair.height = pair.start + (pair.count - 1) * TRACK + OUTER_GAP + pair.outer.tallest + DEVICE_Y
    edge = {}
    for group, side in (("top", 1), ("bottom", -1)):
        y = 0.0
        for name, _, _ in PAIRS:
            if (group, name) not in pairs:
                continue
            pair = pairs[(group, name)]
            pair.inner.base = y
            pair.outer.base = y + side * pair.height
            pair.track_y = [y + side * (pair.start + i * TRACK) for i in range(pair.count)]
            y = pair.outer.base
        edge[group] = y

    # Keep both bands equally far out, so that every driven tap has the same column
    reach = max(abs(y) for y in edge.values())
    edge = {"top": reach, "bottom": -reach}

    # Place the rail tracks on their rails, one beside the other and clear of
    # the via stacks that join the rails to their straps
    rail_y = {}
    stacks = {}
    for row in rows.values():
        stacks.setdefault(rail_key(row), (row.rail, row.y(RAIL / 2)))
    for row in rows.values():
        key = rail_key(row)
        for net in sorted({n for (k, n) in rail_nets if k == key}):
            if (key, net) in rail_y:
                continue
            here = [y for (k, _), y in rail_y.items() if k == key]
            if net in SUPPLY:
                here += [y for other, y in stacks.values() if other != net]
            for offset in (0.0, 0.5, -0.5, 1.0, -1.0):
                y = row.base + row.sign * (RAIL / 2) * (0 if key == "rail_mid" else 1) + row.sign * offset
                if all(abs(y - other) > 0.55 for other in here):
                    rail_y[(key, net)] = y
                    break

    # Lay out the ladder bands outside the rows
    unit = canvas.pcell("rppd", {"w": UNIT_W, "l": UNIT_L, "b": "0"})
    heads = sorted(canvas.shapes_of(unit, "m1"), key=lambda b: b.bottom)
    bands = {}
    for group, side in (("top", 1), ("bottom", -1)):
        near = edge[group] + side * BAND_GAP
        origin = near - heads[0].bottom if side > 0 else near - heads[1].top
        bands[group] = {"side": side, "tiers": [origin, origin + side * TIER_PITCH],
                        "bridge": origin + (heads[0] if side > 0 else heads[1]).center().y}

    def anchor_y(key, net):
        if key.startswith("band"):
            return bands[key[5:]]["bridge"]
        if key.startswith("rail"):
            return rail_y[(key, net)]
        pair = next(p for p in pairs.values() if p.key == key)
        return pair.track_y[pair.tracks[net][0]]

    # Draw the devices, their bridges and their pins
    for item in drawn:
        row, x, fp, name, o = item["row"], item["x"], item["fp"], item["name"], item["o"]
        canvas.place(fp.pcell, o, row.y(DEVICE_Y), row.sign < 0)
        if fp.fingers > 1:
            draw_fingers(canvas, row, item)
        else:
            g = fp.gate
            gx = o + g.center().x
            yc = DEVICE_Y + fp.y_contact
            row.box(canvas, "poly", o + g.left, DEVICE_Y + g.top - 0.01, o + g.right, yc)
            row.box(canvas, "poly", min(o + g.left, gx - 0.15), yc - 0.15, max(o + g.right, gx + 0.15), yc + 0.15)
            canvas.square("cont", gx, row.y(yc), 0.08)
            row.box(canvas, "m1", min(gx - 0.13, item["gcol"] - END), yc - 0.13,
                    max(gx + 0.13, item["gcol"] + END), yc + 0.13)
            for term, strip in (("left", fp.strips[0]), ("right", fp.strips[1])):
                if item[term] == row.rail:
                    xc = o + strip.center().x
                    row.box(canvas, "m1", xc - 0.08, RAIL - 0.01, xc + 0.08, DEVICE_Y + strip.bottom + 0.01)
        if item["bridge"]:
            left_of = next(d for d in drawn if d["row"] is row and abs(d["x"] + d["fp"].width - x) < 1e-6)
            x0 = left_of["o"] + left_of["fp"].strips[1].left
            row.box(canvas, "m1", x0, DEVICE_Y + 0.02, o + fp.strips[0].right, DEVICE_Y + 0.22)
        if item["diode"]:
            strip = fp.strips[0 if item["under_gate"] == "left" else 1]
            row.box(canvas, "m1", o + strip.left, DEVICE_Y + strip.top - 0.01, o + strip.right,
                    DEVICE_Y + fp.y_contact)
    for pin in pins:
        row, x, local = pin["row"], pin["x"], pin["local"]
        if pin.get("rail"):
            target = rail_y[(pin["rail"], pin["net"])]
        else:
            pair = pair_of[row.key]
            target = pair.track_y[pair.tracks[pin["net"]][0]]
        stub(canvas, row, x, local, target, pin["strip"])

    # Draw the tracks, the m4 columns and the supply straps
    for pair in pairs.values():
        for net, (i, a, b) in pair.tracks.items():
            ty = pair.track_y[i]
            canvas.box("m3", a, ty - WIRE / 2, b, ty + WIRE / 2)
            if net in SUPPLY:
                canvas.square("via3", strap_x[net], ty, HALF)
    for (key, net), xs in rail_nets.items():
        y = rail_y[(key, net)]
        xs = list(xs)
        if net in columns:
            xs.append(columns[net][0])
        if net in SUPPLY:
            xs.append(strap_x[net])
            canvas.square("via3", strap_x[net], y, HALF)
        canvas.box("m3", min(xs) - END, y - WIRE / 2, max(max(xs) + END, min(xs) + 0.8), y + WIRE / 2)
    for net, (x, lo, hi) in columns.items():
        ys = [anchor_y(key, net) for key in anchors[net]]
        canvas.box("m4", x - WIRE / 2, min(ys) - END, x + WIRE / 2, max(ys) + END)
        for key in anchors[net]:
            ay = anchor_y(key, net)
            if key.startswith("band"):
                canvas.stack(x, ay, "m4")
            else:
                canvas.square("via3", x, ay, HALF)

    # Draw the rails, taps and wells
    y_low = min(bands["bottom"]["tiers"]) - 2.0
    y_high = max(bands["top"]["tiers"]) + 8.0
    for net, x in strap_x.items():
        canvas.box("m4", x - 0.3, y_low, x + 0.3, y_high)
        canvas.label("m4pin", x, y_low + 0.5, net)
    strap_vias = []
    for row in rows.values():
        x0 = min(x for _, x, _ in row.devices) - 0.5
        x1 = max(x + footprint(n).width for n, x, _ in row.devices)
        row.box(canvas, "m1", strap_x[row.rail] - 0.3, 0, x1, RAIL)
        row.box(canvas, "activ", x0, 0, x1, RAIL)
        xc = x0 + 0.3
        while xc < x1 - 0.3:
            canvas.square("cont", xc, row.y(RAIL / 2), 0.08)
            xc += 0.5

        # Rails shared by two rows take one via stack, since two would leave a notch
        ry = row.y(RAIL / 2)
        if all(net != row.rail or abs(y - ry) > 1.0 for net, y in strap_vias):
            canvas.stack(strap_x[row.rail], ry, "m4")
            strap_vias.append((row.rail, ry))
        if row.kind == "n":
            row.box(canvas, "psd", x0 - 0.1, -0.1, x1 + 0.1, RAIL + 0.1)
        else:
            row.box(canvas, "nwell", x0 - 0.5, -0.4, x1 + 0.5, DEVICE_Y + row.tallest + 0.4)
            row.box(canvas, "psd", x0 + 0.3, DEVICE_Y - 0.3, x1 - 0.3, DEVICE_Y + row.tallest + 0.3)

    # Draw the ladder
    draw_ladder(canvas, unit, heads, pitch, tier, bands)

    # Label the ports
    labelled = set()
    for pair in pairs.values():
        for net, (i, a, b) in pair.tracks.items():
            if net in ports and net not in labelled and net not in SUPPLY:
                canvas.label("m3pin", a + 0.2, pair.track_y[i], net)
                labelled.add(net)
    for (key, net), xs in rail_nets.items():
        if net in ports and net not in labelled and net not in SUPPLY:
            canvas.label("m3pin", min(xs) - END + 0.2, rail_y[(key, net)], net)
            labelled.add(net)
    missing = [p for p in ports if p not in labelled and p not in SUPPLY and not p.startswith("t")]
    if missing:
        raise SystemExit(f"line_ladder: ports without a pin: {missing}")

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    box = top.dbbox()
    print(f"line_ladder: wrote {GDS}, {box.width():.1f} x {box.height():.1f} um")


# Join the fingers of a wide device: poly below the active to a contact
# beside it, the outer and middle strips above it, the others to the rail
def draw_fingers(canvas, row, item):
    x, fp, gcol = item["o"], item["fp"], item["gcol"]
    bottom = DEVICE_Y + fp.polys[0].bottom
    row.box(canvas, "poly", min(x + fp.polys[0].left, gcol - 0.15), bottom - 0.3,
            max(x + fp.polys[-1].right, gcol + 0.15), bottom + 0.01)
    canvas.square("cont", gcol, row.y(DEVICE_Y + fp.y_contact), 0.08)
    row.box(canvas, "m1", gcol - 0.13, DEVICE_Y + fp.y_contact - 0.19, gcol + 0.13, DEVICE_Y + fp.y_contact + 0.17)
    top = DEVICE_Y + fp.act_top
    for index, strip in enumerate(fp.all_strips):
        if index % 2:
            row.box(canvas, "m1", x + strip.left, RAIL - 0.01, x + strip.right, DEVICE_Y + strip.bottom + 0.01)
        else:
            row.box(canvas, "m1", x + strip.left, top - 0.01, x + strip.right, top + 0.36)
    row.box(canvas, "m1", x + fp.all_strips[0].left, top + 0.2, x + fp.all_strips[-1].right, top + 0.36)


# Take a pin to a track: metal 2 from an outer row, a via stack and metal 4
# from an inner row
def stub(canvas, row, x, local, ty, strip):
    y = row.y(local)
    canvas.square("via1", x, y, HALF)
    if strip:
        row.box(canvas, "m1", x - HALF - 0.01, local - 0.3, x + HALF + 0.01, local + END)
    if row.inner:
        for layer, via in (("m2", "via2"), ("m3", "via3")):
            canvas.box(layer, x - WIRE / 2, y - PAD, x + WIRE / 2, y + PAD)
            canvas.square(via, x, y, HALF)
        canvas.box("m4", x - WIRE / 2, min(y, ty) - END, x + WIRE / 2, max(max(y, ty) + END, min(y, ty) + 0.6))
        canvas.square("via3", x, ty, HALF)
    else:
        canvas.box("m2", x - WIRE / 2, min(y, ty) - END, x + WIRE / 2, max(max(y, ty) + END, min(y, ty) + 0.6))
        canvas.square("via2", x, ty, HALF)


# Ladder: sixteen graded segments, each folded into two tiers of ten units
# with a dummy at both ends of each tier. The near tier holds the seven a-b
# units and the d-e unit, the far tier the five b-c and three c-d units, so
# the driven taps a and e lie on the side facing the drivers and b and d
# cross between the tiers where they face each other.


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


main()
