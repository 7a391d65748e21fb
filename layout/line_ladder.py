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
STRAP_C = 0.3
STRAP_D = 0.9
TRACK = 1.0
COLUMN = 0.5
WIRE = 0.2
VIA = 0.19
HALF = VIA / 2
END = HALF + 0.05
SUPPLY = ("vpwr", "vss")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "m1pin": (8, 2), "m3pin": (30, 2), "m4pin": (50, 2),
}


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

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, pcell, x, y):
        self.cell.insert(db.DCellInstArray(pcell.cell_index(), db.DTrans(db.DVector(x, y))))

    def shapes_of(self, pcell, layer):
        out = []
        it = pcell.begin_shapes_rec(self.index[layer])
        while not it.at_end():
            out.append(it.shape().dbbox().transformed(it.dtrans()))
            it.next()
        return out

# Order one delay cell's devices from its own schematic, its two halves
# mirrored about the shared devices
def delay_cell(subckts, prefix):
    cell = subckts["delay_cell"]
    inp, inn, outp, outn = cell["ports"][:4]
    left, middle, right = [], [], []
    for inst, nodes, model, params in cell["items"]:
        nets = set(nodes[:3])
        side = left if nets & {inp, outn} else right if nets & {inn, outp} else middle
        side.append(prefix + inst)
    return left + middle + right[::-1]


# Device footprints, read from the kit's own PCell geometry
class Footprint:
    def __init__(self, canvas, kind, w, l):
        model = "nmos" if kind == "n" else "pmos"
        self.pcell = canvas.pcell(model, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"})
        strips = sorted(canvas.shapes_of(self.pcell, "m1"), key=lambda b: b.left)
        strips = [strips[0], strips[-1]]
        gate = canvas.shapes_of(self.pcell, "poly")[0]
        self.act_top = max(b.top for b in canvas.shapes_of(self.pcell, "activ"))
        self.strips = strips
        self.gate = gate
        self.x_left = strips[0].center().x
        self.x_right = strips[1].center().x
        self.x_gate = self.x_right + COLUMN
        self.y_contact = self.act_top + 0.36
        self.width = self.x_gate + COLUMN


class Row:
    def __init__(self, group, kind):
        self.key = f"{group}_{kind}"
        self.kind = kind
        self.rail = "vss" if kind == "n" else "vpwr"
        self.devices = []
        self.pins = []
        self.tracks = {}


def main():
    subckts = read_spice(SCHEMATIC)
    ports = subckts[TOP]["ports"]
    devices = flatten(subckts, TOP, ports, "", {})

    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    canvas = Canvas(layout, top)
    print(f"line_ladder: {len(devices)} devices from {SCHEMATIC}")

    # Group the devices into units
    def members(prefix):
        return [n for n in devices if n.startswith(prefix) and "xcell." not in n and devices[n]["kind"] != "r"]

    # The gate sits between the two splitters, and each splitter output has its
    # driver load and next cell input beside it, so s0 and d0 carry equal wiring.
    # The dummy side is drawn as the mirror image of the line side.
    front = [n for n in devices if "." not in n and devices[n]["kind"] != "r"]
    gate = [n for n in front if int(n[2:]) >= 17]
    receiver = [n for n in front if n not in gate]
    units_top_front = [receiver,
                       (delay_cell(subckts, "xconvd.xcell.") + members("xconvd."))[::-1],
                       members("xloadd.")[::-1],
                       (members("xsplitd.") + delay_cell(subckts, "xsplitd.xcell."))[::-1],
                       gate,
                       members("xsplit.") + delay_cell(subckts, "xsplit.xcell."),
                       members("xload.")]
    units_bottom_front = [delay_cell(subckts, "xconv.xcell.") + members("xconv.")]

    def stage_unit(k):
        return delay_cell(subckts, f"x{k}.") + members(f"xd{k}.")

    footprints = {}

    def footprint(name):
        dev = devices[name]
        key = (dev["kind"], dev["w"], dev["l"])
        if key not in footprints:
            footprints[key] = Footprint(canvas, *key)
        return footprints[key]

    def unit_width(names):
        return max(sum(footprint(n).width for n in names if devices[n]["kind"] == kind)
                   for kind in "np")

    # Size the column pitch from the stages and the ladder segment
    block = 17 * UNIT_PITCH + 0.5
    widest = max(unit_width(stage_unit(k)) for k in range(1, STAGES + 1))
    pitch = math.ceil(max(block + 2.0, widest + 1.5) * 2) / 2
    print(f"line_ladder: column pitch {pitch} um, widest stage {widest:.2f} um")

    # Place the units in the rows
    rows = {(g, k): Row(g, k) for g in ("bottom", "top") for k in "np"}

    def put(group, names, x_start):
        for kind in "np":
            x = x_start
            for name in names:
                if devices[name]["kind"] != kind:
                    continue
                rows[(group, kind)].devices.append((name, x))
                x += footprint(name).width

    def put_right_aligned(group, units, x_end):
        x = x_end - sum(unit_width(u) + 1.0 for u in units)
        for names in units:
            put(group, names, x)
            x += unit_width(names) + 1.0

    for k in range(1, STAGES + 1):
        column = (k - 1) if k <= 8 else (17 - k)
        group = "top" if k <= 8 else "bottom"
        names = stage_unit(k)
        put(group, names, column * pitch - unit_width(names) / 2)
    put_right_aligned("top", units_top_front, -pitch / 2 - 0.5)
    put_right_aligned("bottom", units_bottom_front, pitch / 2 - 0.5)

    order = ["bottom_n", "bottom_p", "band_bottom", "band_top", "top_n", "top_p"]
    by_key = {row.key: row for row in rows.values()}
    x_min = min(x for r in rows.values() for _, x in r.devices) - 1.0
    strap_x = {"vss": x_min - 1.5, "vpwr": x_min - 2.5}

    # Collect the pins of every net
    anchors = {}
    for row in rows.values():
        for name, x in row.devices:
            dev = devices[name]
            fp = footprint(name)
            for term, xc in (("s", x + fp.x_left), ("d", x + fp.x_right), ("g", x + fp.x_gate)):
                net = dev[term]
                if term != "g" and net == row.rail:
                    continue
                row.pins.append((net, xc))
                anchors.setdefault(net, {}).setdefault(row.key, []).append(xc)

    # Join each driver output to its junction on the ladder
    junction_x = {}
    for k in range(1, STAGES + 1):
        net = f"t{4 * (k - 1)}"
        band = "band_top" if k <= 8 else "band_bottom"
        x = ((k - 1) if k <= 8 else (17 - k)) * pitch
        junction_x[net] = x
        anchors.setdefault(net, {})[band] = [x]

    # Choose an m4 column for every net that spans several levels
    def levels_of(net):
        return [order.index(key) for key in anchors[net]]

    columns = {}
    taken = []
    margin = (pitch - block) / 2
    blocks = [(k * pitch + margin - 0.8, (k + 1) * pitch - margin + 0.8) for k in range(8)]
    for net in sorted(anchors, key=lambda n: (n not in junction_x, n)):
        if net in SUPPLY:
            continue
        lv = levels_of(net)
        if len(set(lv)) < 2:
            continue
        lo, hi = min(lv), max(lv)
        if net in junction_x:
            x = junction_x[net]
        else:
            xs = [x for v in anchors[net].values() for x in v]
            want = round(sum(xs) / len(xs) / COLUMN) * COLUMN
            for step in range(0, 4000):
                x = want + (step // 2 + 1) * COLUMN * (1 if step % 2 else -1) if step else want
                if x < x_min or (lo <= 2 and hi >= 3 and any(a <= x <= b for a, b in blocks)):
                    continue
                if all(abs(x - tx) >= TRACK - 1e-6 or th < lo or tl > hi for tx, tl, th in taken):
                    break
        columns[net] = (x, lo, hi)
        taken.append((x, lo, hi))

    # Pack the channel tracks
    for row in rows.values():
        spans = {}
        for net, xc in row.pins:
            spans.setdefault(net, []).append(xc)
        for net in spans:
            if net in columns:
                spans[net].append(columns[net][0])
            if net in SUPPLY:
                spans[net].append(strap_x[net])
        # Give the shortest nets the tracks nearest the devices, so that local
        # nets keep short columns and the long ones run above them
        used = []
        for net in sorted(spans, key=lambda n: (max(spans[n]) - min(spans[n]), min(spans[n]))):
            a, b = min(spans[net]) - END, max(spans[net]) + END
            b = max(b, a + 0.8)
            for i, taken_here in enumerate(used):
                if all(b + 0.4 <= ta or tb + 0.4 <= a for ta, tb in taken_here):
                    break
            else:
                i = len(used)
                used.append([])
            used[i].append((a, b))
            row.tracks[net] = (i, a, b)
        row.count = max(1, len(used))

    # Stack the rows and the ladder bands
    y = 0.0
    band_y = {}
    for item in order:
        if item.startswith("band"):
            if item == "band_bottom":
                y += 1.0 + 0.61
                band_y[item] = y
                y += 7.12
                band_y["band_top"] = y
                y += 6.01 + 1.0
            continue
        row = by_key[item]
        row.rail_y = (y, y + 0.42)
        row.y0 = y + 1.12
        tallest = max(footprint(n).act_top for n, _ in row.devices)
        row.channel = row.y0 + tallest + 0.36 + 0.13 + 0.45
        row.track_y = [row.channel + 0.3 + i * TRACK for i in range(row.count)]
        y = row.track_y[-1] + 0.5 + 0.5

    def anchor_y(key, net):
        if key == "band_top":
            return band_y["band_top"] - 0.28
        if key == "band_bottom":
            return band_y["band_bottom"] + 5.68
        row = by_key[key]
        return row.track_y[row.tracks[net][0]]

    # Draw the devices and their pins
    for row in rows.values():
        for name, x in row.devices:
            dev = devices[name]
            fp = footprint(name)
            y0 = row.y0
            canvas.place(fp.pcell, x, y0)
            g = fp.gate
            gx = x + g.center().x
            yc = y0 + fp.y_contact
            canvas.box("poly", x + g.left, y0 + g.top - 0.01, x + g.right, yc)
            canvas.box("poly", min(x + g.left, gx - 0.15), yc - 0.15, max(x + g.right, gx + 0.15), yc + 0.15)
            canvas.square("cont", gx, yc, 0.08)
            canvas.box("m1", gx - 0.13, yc - 0.13, x + fp.x_gate + END, yc + 0.13)
            for term, strip in (("s", fp.strips[0]), ("d", fp.strips[1])):
                net = dev[term]
                xc = x + strip.center().x
                if net == row.rail:
                    canvas.box("m1", xc - 0.08, row.rail_y[1] - 0.01, xc + 0.08, y0 + strip.bottom + 0.01)
                    continue
                ym = y0 + strip.center().y
                canvas.box("m1", xc - HALF - 0.01, ym - 0.3, xc + HALF + 0.01, ym + END)
                column_up(canvas, row, net, xc, ym)
            column_up(canvas, row, dev["g"], x + fp.x_gate, yc)

    # Draw the tracks, the m4 columns and the supply straps
    for row in rows.values():
        for net, (i, a, b) in row.tracks.items():
            ty = row.track_y[i]
            canvas.box("m3", a, ty - WIRE / 2, b, ty + WIRE / 2)
            if net in SUPPLY:
                canvas.square("via3", strap_x[net], ty, HALF)
    for net, (x, lo, hi) in columns.items():
        ys = [anchor_y(key, net) for key in anchors[net]]
        canvas.box("m4", x - WIRE / 2, min(ys) - END, x + WIRE / 2, max(ys) + END)
        for key in anchors[net]:
            ay = anchor_y(key, net)
            if key.startswith("band"):
                canvas.square("via1", x, ay, HALF)
                canvas.box("m2", x - 0.19, ay - 0.2, x + 0.19, ay + 0.2)
                canvas.square("via2", x, ay, HALF)
                canvas.box("m3", x - 0.19, ay - 0.2, x + 0.19, ay + 0.2)
            canvas.square("via3", x, ay, HALF)

    # Draw the rails, taps and wells
    y_low = rows[("bottom", "n")].rail_y[0] - 1.0
    y_high = rows[("top", "p")].track_y[-1] + 1.0
    for net, x in strap_x.items():
        canvas.box("m4", x - 0.3, y_low, x + 0.3, y_high)
        canvas.label("m4pin", x, y_low + 0.5, net)
    for row in rows.values():
        x0 = min(x for _, x in row.devices) - 0.5
        x1 = max(x + footprint(n).width for n, x in row.devices)
        r0, r1 = row.rail_y
        canvas.box("m1", strap_x[row.rail] - 0.3, r0, x1, r1)
        canvas.box("activ", x0, r0, x1, r1)
        xc = x0 + 0.3
        while xc < x1 - 0.3:
            canvas.square("cont", xc, (r0 + r1) / 2, 0.08)
            xc += 0.5
        ry = (r0 + r1) / 2
        canvas.square("via1", strap_x[row.rail], ry, HALF)
        canvas.box("m2", strap_x[row.rail] - 0.19, ry - 0.2, strap_x[row.rail] + 0.19, ry + 0.2)
        canvas.square("via2", strap_x[row.rail], ry, HALF)
        canvas.box("m3", strap_x[row.rail] - 0.19, ry - 0.2, strap_x[row.rail] + 0.19, ry + 0.2)
        canvas.square("via3", strap_x[row.rail], ry, HALF)
        tallest = max(footprint(n).act_top for n, _ in row.devices)
        if row.kind == "n":
            canvas.box("psd", x0 - 0.1, r0 - 0.1, x1 + 0.1, r1 + 0.1)
        else:
            canvas.box("nwell", x0 - 0.5, r0 - 0.4, x1 + 0.5, row.y0 + tallest + 0.4)

    # Draw the ladder
    draw_ladder(canvas, pitch, band_y)

    # Label the ports
    labelled = set()
    for row in rows.values():
        for net, (i, a, b) in row.tracks.items():
            if net in ports and net not in labelled and net not in SUPPLY:
                canvas.label("m3pin", a + 0.2, row.track_y[i], net)
                labelled.add(net)
    missing = [p for p in ports if p not in labelled and p not in SUPPLY and not p.startswith("t")]
    if missing:
        raise SystemExit(f"line_ladder: ports without a pin: {missing}")

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    box = top.dbbox()
    print(f"line_ladder: wrote {GDS}, {box.width():.1f} x {box.height():.1f} um")


def column_up(canvas, row, net, x, y):
    canvas.square("via1", x, y, HALF)
    i = row.tracks[net][0]
    ty = row.track_y[i]
    canvas.box("m2", x - WIRE / 2, y - END, x + WIRE / 2, ty + END)
    canvas.square("via2", x, ty, HALF)


# Ladder: sixteen graded segments in two bands, driven sides facing each other
SEGMENT = [("a", "b")] * 7 + [("b", "c")] * 5 + [("c", "d")] * 3 + [("d", "e")]


def draw_ladder(canvas, pitch, band_y):
    unit = canvas.pcell("rppd", {"w": UNIT_W, "l": UNIT_L, "b": "0"})
    heads = sorted(canvas.shapes_of(unit, "m1"), key=lambda b: b.bottom)
    block = 17 * UNIT_PITCH + 0.5
    margin = (pitch - block) / 2
    for k in range(1, STAGES + 1):
        first = 4 * (k - 1)
        names = {"a": f"t{first}", "b": f"t{first + 1}", "c": f"t{first + 2}", "d": f"t{first + 3}",
                 "e": f"t{(first + 4) % 64}"}
        if k <= 8:
            y0 = band_y["band_top"]
            x_left = (k - 1) * pitch + margin
            flip = False
            side_a, side_b = heads[0], heads[1]
        else:
            y0 = band_y["band_bottom"]
            x_left = (16 - k) * pitch + margin
            flip = True
            side_a, side_b = heads[1], heads[0]

        def unit_x(i):
            return x_left + (17 - i if flip else i) * UNIT_PITCH

        for i in range(18):
            canvas.place(unit, unit_x(i), y0)

        def strap(first_unit, last_unit, head, net, label, extra=0.0):
            xs = [unit_x(first_unit), unit_x(last_unit)]
            x0, x1 = min(xs) + head.left, max(xs) + head.right
            canvas.box("m1", x0, y0 + head.bottom, x1, y0 + head.top)
            if extra:
                edge = head.bottom if head.bottom < 0 else head.top
                outward = -extra if head.bottom < 0 else extra
                canvas.box("m1", x0, y0 + edge, x1, y0 + edge + outward)
            if label:
                canvas.label("m1pin", (x0 + x1) / 2, y0 + head.center().y, net)

        # Widen the two shorter tap straps outward, so that the three
        # interpolated taps of a segment carry equal wiring
        strap(0, 7, side_a, names["a"], False)
        strap(8, 15, side_a, names["c"], True, STRAP_C)
        strap(16, 17, side_a, names["e"], False)
        strap(1, 12, side_b, names["b"], True)
        strap(13, 16, side_b, names["d"], True, STRAP_D)

        # Tie each dummy's far head to its near head
        for i in (0, 17):
            x = unit_x(i) + 0.25
            ya, yb = y0 + side_a.center().y, y0 + side_b.center().y
            canvas.square("via1", x, ya, HALF)
            canvas.square("via1", x, yb, HALF)
            canvas.box("m2", x - WIRE / 2, min(ya, yb) - END, x + WIRE / 2, max(ya, yb) + END)
            canvas.box("m1", unit_x(i) + side_b.left, y0 + side_b.bottom, unit_x(i) + side_b.right, y0 + side_b.top)

        # Join the driven straps across the gaps between segments
        ya0, ya1 = y0 + side_a.bottom, y0 + side_a.top
        left_end = x_left + side_a.left
        right_end = x_left + 17 * UNIT_PITCH + side_a.right
        column = (k - 1) if k <= 8 else (16 - k)
        canvas.box("m1", column * pitch - 0.25, ya0, left_end + 0.1, ya1)
        canvas.box("m1", right_end - 0.1, ya0, (column + 1) * pitch + 0.25, ya1)

    # Close the ring at both folds
    low = band_y["band_bottom"] + heads[1].bottom
    high = band_y["band_top"] + heads[0].top
    for x in (0.0, 8 * pitch):
        canvas.box("m1", x - 0.25, low, x + 0.25, high)


main()
