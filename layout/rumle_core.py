#!/usr/bin/env python3

import argparse
import os
import subprocess
import tempfile

import klayout.db as db

# DEVICES
# name: kind, total w (um), l (um), fingers, drain, gate, source, body, slot of each finger.
# Every finger is drawn as a device of its own in its own guard ring, and slots set the row order
# from left to right. Switch slots run from the outer end to Xms, which faces the comparator.
# Comparator slots are numbered from the axis (slot 0), so slot -k is the mirror of slot k.
SWITCH = {
    "Xisn":  ("nfet", 0.42, 0.15, 1, "sampleb", "SAMPLE", "VSSA", "VSSA", [0]),
    "Xisp":  ("pfet", 1.0, 0.3, 1, "sampleb", "SAMPLE", "VDDA", "VDDA", [1]),
    "Xtna":  ("nfet", 0.42, 0.15, 1, "track", "sampleb", "VSSA", "VSSA", [2]),
    "Xtnb":  ("nfet", 0.42, 0.15, 1, "track", "PD", "VSSA", "VSSA", [3]),
    "Xtpa":  ("pfet", 2.0, 0.3, 1, "nor1", "PD", "VDDA", "VDDA", [4]),
    "Xtpb":  ("pfet", 2.0, 0.3, 1, "track", "sampleb", "nor1", "VDDA", [5]),
    "Xhn":   ("nfet", 1.0, 0.15, 1, "hold", "track", "VSSA", "VSSA", [6]),
    "Xhp":   ("pfet", 3.0, 0.3, 1, "hold", "track", "VDDA", "VDDA", [7]),
    "Xd1n":  ("nfet", 0.42, 0.5, 1, "delay1", "track", "VSSA", "VSSA", [8]),
    "Xd1p":  ("pfet", 0.84, 0.5, 1, "delay1", "track", "VDDA", "VDDA", [9]),
    "Xd2n":  ("nfet", 0.42, 0.5, 1, "delayed", "delay1", "VSSA", "VSSA", [10]),
    "Xd2p":  ("pfet", 0.84, 0.5, 1, "delayed", "delay1", "VDDA", "VDDA", [11]),
    "Xgna":  ("nfet", 0.42, 2.0, 1, "ground", "track", "VSSA", "VSSA", [12]),
    "Xgnb":  ("nfet", 0.42, 0.15, 1, "ground", "delayed", "VSSA", "VSSA", [13]),
    "Xgpa":  ("pfet", 0.42, 0.3, 1, "nor2", "track", "VDDA", "VDDA", [14]),
    "Xgpb":  ("pfet", 0.42, 0.3, 1, "ground", "delayed", "nor2", "VDDA", [15]),
    "Xmb":   ("nfet", 1.0, 0.15, 1, "bottom", "ground", "VSSA", "VSSA", [16]),
    "Xmx":   ("pfet", 0.5, 0.3, 1, "cascode", "hold", "VDDA", "VDDA", [17]),
    "Xmo2":  ("nfet", 1.0, 0.15, 1, "cascode", "hold", "VSSA", "VSSA", [18]),
    "Xmo1":  ("nlvt", 4.0, 0.15, 1, "gate", "VDDA", "cascode", "VSSA", [19]),
    "Xmpre": ("pfet", 0.5, 0.3, 1, "boost", "track", "VDDA", "VDDA", [20]),
    "Xmt":   ("pfet", 1.0, 0.3, 1, "top", "gate", "VDDA", "top", [21]),
    "Xmg":   ("pfet", 3.0, 0.3, 1, "gate", "boost", "top", "top", [22]),
    "Xmk":   ("nfet", 0.42, 0.15, 1, "boost", "track", "bottom", "VSSA", [23]),
    "Xmp":   ("nfet", 0.42, 0.15, 1, "boost", "gate", "bottom", "VSSA", [24]),
    "Xmin":  ("nfet", 2.0, 0.15, 1, "bottom", "gate", "IN", "VSSA", [25]),
    "Xms":   ("nlvt", 8.0, 0.15, 2, "OUT", "gate", "IN", "VSSA", [26, 27]),
}

COMPARATOR = {
    "Xg1":   ("pfet", 0.42, 0.15, 1, "GN", "PD", "VDDA", "VDDA", [-15]),
    "Xcgn":  ("nfet", 2.0, 1.5, 1, "VSSA", "GN", "VSSA", "VSSA", [-16]),
    "Xg2":   ("pfet", 0.42, 0.5, 1, "EVAL", "CLKC", "GN", "VDDA", [-14]),
    "Xg3":   ("nfet", 0.42, 0.15, 1, "EVAL", "CLKC", "VSSA", "VSSA", [-13]),
    "Xg4":   ("nfet", 0.42, 0.15, 1, "EVAL", "PD", "VSSA", "VSSA", [-12]),
    "Xg5":   ("pfet", 0.84, 0.15, 1, "RST", "EVAL", "VDDA", "VDDA", [13]),
    "Xg6":   ("nfet", 0.42, 0.15, 1, "RST", "EVAL", "VSSA", "VSSA", [14]),
    "Xdis":  ("nfet", 1.0, 0.15, 1, "TAIL", "RST", "VSSA", "VSSA", [12]),
    "Xweak": ("nfet", 0.42, 4.0, 1, "TAIL", "EVAL", "VSSA", "VSSA", [15]),
    "Xbnn2": ("nfet", 0.42, 0.15, 1, "OUTN", "BN", "VSSA", "VSSA", [-11]),
    "Xbnp2": ("pfet", 0.84, 0.15, 1, "OUTN", "BN", "VDDA", "VDDA", [-10]),
    "Xbnn1": ("nfet", 0.42, 0.15, 1, "BN", "LN", "VSSA", "VSSA", [-9]),
    "Xbnp1": ("pfet", 0.42, 0.15, 1, "BN", "LN", "VDDA", "VDDA", [-8]),
    "Xrln":  ("pfet", 1.5, 0.15, 1, "LN", "EVAL", "VDDA", "VDDA", [-7]),
    "Xlpp":  ("pfet", 0.5, 0.15, 1, "LN", "LP", "VDDA", "VDDA", [-6]),
    "Xrdp":  ("pfet", 0.7, 0.15, 1, "DP", "EVAL", "VDDA", "VDDA", [-5]),
    "Xlnp":  ("nfet", 0.42, 0.15, 1, "LN", "LP", "DP", "VSSA", [-4]),
    "Xlnn":  ("nfet", 0.42, 0.15, 1, "LP", "LN", "DN", "VSSA", [4]),
    "Xrdn":  ("pfet", 0.7, 0.15, 1, "DN", "EVAL", "VDDA", "VDDA", [5]),
    "Xlpn":  ("pfet", 0.5, 0.15, 1, "LP", "LN", "VDDA", "VDDA", [6]),
    "Xrlp":  ("pfet", 1.5, 0.15, 1, "LP", "EVAL", "VDDA", "VDDA", [7]),
    "Xbpp1": ("pfet", 0.42, 0.15, 1, "BP", "LP", "VDDA", "VDDA", [8]),
    "Xbpn1": ("nfet", 0.42, 0.15, 1, "BP", "LP", "VSSA", "VSSA", [9]),
    "Xbpp2": ("pfet", 0.84, 0.15, 1, "OUTP", "BP", "VDDA", "VDDA", [10]),
    "Xbpn2": ("nfet", 0.42, 0.15, 1, "OUTP", "BP", "VSSA", "VSSA", [11]),
    # input pair, each split into halves in an ABBA row with a dummy at each end
    "Xdummy": ("nfet", 1.0, 0.55, 2, "VSSA", "VSSA", "VSSA", "VSSA", [-3, 3]),
    "Xinp":  ("nfet", 1.0, 0.55, 2, "DP", "INP", "xpair/SRC", "VSSA", [-2, 2]),
    "Xinn":  ("nfet", 1.0, 0.55, 2, "DN", "INN", "xpair/SRC", "VSSA", [-1, 1]),
    "Xtail": ("nfet", 2.0, 0.15, 1, "xpair/SRC", "EVAL", "TAIL", "VSSA", [0]),
}

# MIM CAPACITORS
# block: name, w, l (um), top plate, bottom plate, devices whose mean x sets the centre
CAPS = {
    "switch": ("Xcb", 10.0, 10.0, "top", "bottom", ["Xmb", "Xmt", "Xmg", "Xmk", "Xmp", "Xmin"]),
    "comparator": ("Xctail", 7.0, 7.0, "TAIL", "VSSA", ["Xtail"]),
}

# PORTS OF EACH INSTANCE
PORTS = {
    "xswp": {"IN": "VINP", "OUT": "TOPP"},
    "xswn": {"IN": "VINN", "OUT": "TOPN"},
    "xcmp": {"INP": "TOPP", "INN": "TOPN"},
}
GLOBAL = ["SAMPLE", "CLKC", "PD", "OUTP", "OUTN", "VDDA", "VSSA"]
SUPPLIES = ["VDDA", "VSSA"]

# CHANNEL ROWS
# Rows count up from the device row, and a number stands for that entry of each block's own list.
# The integrating and latch nodes take the lowest rows for the shortest stubs, in the order DP LP
# LN DN between ground rows, so that each side has the same neighbours. EVAL, whose many gates make
# it the longest net, comes next. TOPP and TOPN sit above them between ground rows, so that no
# clock runs beside them.
LOCAL_ROWS = {
    "switch": ["gate", "top", "bottom", "boost", "cascode", "IN", "track", "hold", "ground",
               "delayed", "delay1", "sampleb", "nor1", "nor2"],
    "comparator": ["DP", "LP", "LN", "DN", "EVAL", "xpair/SRC", "TAIL", "RST", "BN", "BP", "OUTN",
                   "OUTP", "GN", "CLKC"],
}
ROWS = ["VSSA", 0, 1, 2, 3, "VSSA", 4, 5, 6, 7, "VSSA", "TOPP", "VSSA", "TOPN", "VSSA",
        8, 9, 10, 11, 12, 13, "VDDA", "PD", "SAMPLE"]

# Stubs of both nets of a pair rise to the upper row of the two, so that each has the same length.
EVEN_STUBS = [("xcmp/DP", "xcmp/DN"), ("xcmp/LP", "xcmp/LN")]

# Differential nets are drawn to the same length, each spanning the union of its own extent
# and the mirror of its partner's.
PAIRS = [("TOPP", "TOPN"), ("VINP", "VINN"), ("OUTP", "OUTN"), ("xcmp/DP", "xcmp/DN"),
         ("xcmp/LP", "xcmp/LN"), ("xcmp/BP", "xcmp/BN")]

# GEOMETRY (um)
GAP = 1.3            # between device outlines, over the 1.27 um nwell spacing
BLOCK_GAP = 4.0      # between the switch rows and the comparator row
PITCH = 0.75         # channel rows
TRACK = 0.34         # met3 track width, over via2 with its enclosure
STUB = 0.14          # met2 stub width, widened to PAD at each via
PAD = 0.28           # met2 around a via
CHANNEL_GAP = 1.0    # device tops to the first row
CAP_GAP = 2.0        # last row to the capacitor's met3
STRAP = 0.6          # met4 strap to a capacitor

KINDS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8",
         "nlvt": "sky130_fd_pr__nfet_01v8_lvt"}

LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li": (67, 20), "m1": (68, 20),
          "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
          "m4": (71, 20), "m3label": (70, 5)}

SLOT = 100.0  # spacing of the generated devices in Magic's scratch cell


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def device_keys():
    keys = []
    for table in (SWITCH, COMPARATOR):
        for kind, w, l, fingers, *_ in table.values():
            key = (kind, round(w / fingers, 3), l)
            if key not in keys:
                keys.append(key)
    return keys


def generate(keys, folder):
    """Runs the kit's generators in Magic and returns the GDS of a scratch cell holding them."""
    lines = ["cellname create scratch", "load scratch"]
    for index, (kind, w, l) in enumerate(keys):
        lines += [f"box values {index * SLOT}um 0um {index * SLOT}um 0um",
                  f"magic::gencell sky130::{KINDS[kind]} d{index} w {w} l {l} nf 1 guard 1 viagt 100 botc 0"]
    for index, (name, w, l, *_rest) in enumerate(CAPS.values()):
        lines += [f"box values {(len(keys) + index) * SLOT}um 0um {(len(keys) + index) * SLOT}um 0um",
                  f"magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 c{index} w {w} l {l}"]
    gds = os.path.join(folder, "devices.gds")
    lines += [f"gds write {gds}", "quit -noprompt"]
    script = os.path.join(folder, "devices.tcl")
    with open(script, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    with open(os.path.join(folder, "magic.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script],
                       stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, check=True)
    return gds


def boxes(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    return [shape.dbox for shape in cell.shapes(index).each() if shape.is_box() or shape.is_polygon()]


def terminals(layout, cell):
    """Finds a MOSFET's terminals in its own coordinates."""
    diff = boxes(layout, cell, "diff")
    poly = boxes(layout, cell, "poly")
    metal = boxes(layout, cell, "m1")
    tap = boxes(layout, cell, "tap")
    stripes = sorted((m for m in metal if any(m.overlaps(d) for d in diff)), key=lambda b: b.center().x)
    gates = [m for m in metal if m not in stripes and any(m.overlaps(p) for p in poly)]
    gate = max(gates, key=lambda b: b.center().y)
    ring = max((m for m in metal if m not in stripes and m not in gates), key=lambda b: b.width())
    left = min(tap, key=lambda b: b.center().x)
    right = max(tap, key=lambda b: b.center().x)
    return {"drain": stripes[0], "source": stripes[-1], "gate": gate, "ring": ring,
            "left_x": left.center().x, "right_x": right.center().x, "bbox": cell.dbbox()}


def cap_terminals(layout, cell):
    plates = sorted(boxes(layout, cell, "m4"), key=lambda b: b.width())
    return {"top": plates[-1], "bottom": plates[0], "bbox": cell.dbbox(),
            "m3": boxes(layout, cell, "m3")[0]}


class Core:
    def __init__(self, layout, cells):
        self.layout = layout
        self.top = layout.create_cell("rumle_core")
        self.cells = cells
        self.stubs = {}     # net: list of (x, y of the stub foot)
        self.straps = []    # (net, x, width, y of the plate edge)
        self.extra = {}     # net: more x that its track must reach

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                               snap(max(x1, x2)), snap(max(y1, y2))))

    def via1(self, x, y, vertical):
        # 0.085 um of enclosure along the wire, 0.055 um across it
        along, across = 0.16, 0.13
        mx, my = (across, along) if vertical else (along, across)
        self.box("m1", x - mx, y - my, x + mx, y + my)
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def place(self, key, x, mirror):
        cell, pins = self.cells[key]
        # tops of every device in line, at y = 0
        trans = db.DCplxTrans(1, 180 if mirror else 0, mirror, x, -pins["bbox"].top)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return trans, pins

    def mosfet(self, key, x, mirror, nets):
        trans, pins = self.place(key, x, mirror)
        drain, gate, source, body = nets

        for net, stripe in ((drain, pins["drain"]), (source, pins["source"])):
            foot = trans * db.DPoint(stripe.center().x, stripe.top - 0.16)
            self.via1(foot.x, foot.y, True)
            self.stubs.setdefault(net, []).append((foot.x, foot.y))

        # gate and body vias sit over the left and right sides of the guard ring
        bar = pins["gate"]
        gx = pins["left_x"]
        a = trans * db.DPoint(gx, bar.bottom)
        b = trans * db.DPoint(bar.right, bar.top)
        self.box("m1", a.x, a.y, b.x, b.y)
        foot = trans * db.DPoint(gx, bar.center().y)
        self.via1(foot.x, foot.y, False)
        self.stubs.setdefault(gate, []).append((foot.x, foot.y))

        ring = pins["ring"]
        foot = trans * db.DPoint(pins["right_x"], ring.center().y)
        self.via1(foot.x, foot.y, False)
        self.stubs.setdefault(body, []).append((foot.x, foot.y))

    def cap(self, key, x, y, mirror, top_net, bottom_net):
        cell, pins = self.cells[key]
        trans = db.DCplxTrans(1, 180 if mirror else 0, mirror, x, y)
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        for net, plate in ((top_net, pins["top"]), (bottom_net, pins["bottom"])):
            centre = trans * plate.center()
            edge = (trans * db.DPoint(0, plate.bottom)).y
            width = min(STRAP, plate.width())
            self.straps.append((net, centre.x, width, edge))
            self.extra.setdefault(net, []).append(centre.x)


def local_name(net):
    """The block and the net's name inside it."""
    if "/" in net:
        instance, local = net.split("/", 1)
        return ("comparator" if instance == "xcmp" else "switch"), local
    for instance, ports in PORTS.items():
        for inner, outer in ports.items():
            if outer == net:
                return ("comparator" if instance == "xcmp" else "switch"), inner
    return "comparator", net


def row_of(net):
    """Channel rows of a flat net name."""
    rows = [index for index, name in enumerate(ROWS) if name == net]
    if rows:
        return rows
    block, local = local_name(net)
    return [ROWS.index(LOCAL_ROWS[block].index(local))]


def flat(instance, net):
    if net in PORTS[instance]:
        return PORTS[instance][net]
    if net in GLOBAL:
        return net
    return f"{instance}/{net}"


def build(out, label_style):
    with tempfile.TemporaryDirectory() as folder:
        keys = device_keys()
        gds = generate(keys, folder)
        source = db.Layout()
        source.read(gds)

    scratch = source.cell("scratch")
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}
    caps = {}
    for instance in scratch.each_inst():
        slot = int(round(instance.dtrans.disp.x / SLOT))
        child = source.cell(instance.cell_index)
        target = layout.create_cell(child.name)
        target.copy_tree(child)
        if slot < len(keys):
            cells[keys[slot]] = (target, terminals(layout, target))
        else:
            name = list(CAPS)[slot - len(keys)]
            caps[name] = (target, cap_terminals(layout, target))
    cells.update({("cap", name): value for name, value in caps.items()})

    core = Core(layout, cells)

    # comparator row, from its axis outwards
    def fingers(table):
        for name, (kind, w, l, count, d, g, s, b, slots) in table.items():
            for finger, slot in enumerate(slots):
                yield slot, name, finger, (kind, round(w / count, 3), l), (d, g, s, b)

    comparator = sorted(fingers(COMPARATOR))
    width = {slot: cells[key][1]["bbox"].width() for slot, _n, _f, key, _nets in comparator}
    if len(width) != len(comparator) or 0 not in width:
        raise SystemExit("comparator slots must be unique and include the axis, slot 0")
    centre = {0: 0.0}
    for side in (1, -1):
        previous = 0
        for slot in sorted((s for s in width if s * side > 0), key=abs):
            step = width[previous] / 2 + GAP + width[slot] / 2
            centre[slot] = centre[previous] + side * step
            previous = slot
    for slot, name, finger, key, nets in comparator:
        mirror = slot < 0
        x = snap(centre[slot], 0.01)
        core.mosfet(key, x, mirror, [flat("xcmp", n) for n in nets])
    half = max(abs(centre[s]) + width[s] / 2 for s in centre)

    # switch rows, P left of the comparator and N its mirror image
    switch = sorted(fingers(SWITCH))
    x = -half - BLOCK_GAP
    placed = []
    for slot, name, finger, key, nets in reversed(switch):
        w = cells[key][1]["bbox"].width()
        x -= w / 2
        placed.append((name, finger, key, nets, snap(x, 0.01)))
        x -= w / 2 + GAP
    for instance, mirror in (("xswp", False), ("xswn", True)):
        for name, finger, key, nets, xp in placed:
            core.mosfet(key, -xp if mirror else xp, mirror, [flat(instance, n) for n in nets])

    # channel
    def row_y(row):
        return CHANNEL_GAP + TRACK / 2 + row * PITCH

    # capacitors above the channel
    cap_base = row_y(len(ROWS) - 1) + TRACK / 2 + CAP_GAP
    for block, (name, w, l, top_net, bottom_net, near) in CAPS.items():
        cell, pins = cells[("cap", block)]
        y = cap_base - pins["m3"].bottom
        if block == "switch":
            xs = [xp for n, f, k, nets, xp in placed if n in near]
            xc = sum(xs) / len(xs)
            for instance, mirror in (("xswp", False), ("xswn", True)):
                core.cap(("cap", block), snap(-xc if mirror else xc, 0.01), snap(y), mirror,
                         flat(instance, top_net), flat(instance, bottom_net))
        else:
            core.cap(("cap", block), 0.0, snap(y), False, flat("xcmp", top_net), flat("xcmp", bottom_net))

    # extents, with mirrored partners
    extent = {}
    for net, feet in core.stubs.items():
        xs = [x for x, _y in feet] + core.extra.get(net, [])
        extent[net] = [min(xs), max(xs)]
    pairs = PAIRS + [(net, "xswn/" + net[5:]) for net in extent if net.startswith("xswp/")]
    for a, b in pairs:
        if a in extent and b in extent:
            lo = min(extent[a][0], -extent[b][1])
            hi = max(extent[a][1], -extent[b][0])
            extent[a] = [lo, hi]
            extent[b] = [-hi, -lo]

    # tracks on met3
    track_rows = {}
    for net, (lo, hi) in extent.items():
        rows = row_of(net)
        track_rows[net] = rows
        if hi - lo < 1.0:
            lo, hi = (lo + hi) / 2 - 0.5, (lo + hi) / 2 + 0.5
        for row in rows:
            y = row_y(row)
            core.box("m3", lo - 0.3, y - TRACK / 2, hi + 0.3, y + TRACK / 2)

    # stubs on met2, from each terminal up to its row
    # Supply stubs stop at the lowest row of their net, and only the outermost two rise through
    # every row, to join the shield rows. Long supply stubs beside signal stubs would load them.
    reach = {net: max(rows) for net, rows in track_rows.items()}
    for a, b in EVEN_STUBS:
        reach[a] = reach[b] = max(reach[a], reach[b])
    for net, feet in core.stubs.items():
        rows = track_rows[net]
        ends = {min(x for x, _y in feet), max(x for x, _y in feet)}
        for x, y in feet:
            top = reach[net]
            if net in SUPPLIES and x not in ends:
                top = min(rows)
            core.box("m2", x - STUB / 2, y, x + STUB / 2, row_y(top))
            core.box("m2", x - PAD / 2, y - 0.16, x + PAD / 2, y + 0.16)
            for row in rows:
                if row <= top:
                    yr = row_y(row)
                    core.box("m2", x - PAD / 2, yr - 0.185, x + PAD / 2, yr + 0.185)
                    core.box("via2", x - 0.1, yr - 0.1, x + 0.1, yr + 0.1)

    # straps on met4, from each plate down to its row
    for net, x, width, edge in core.straps:
        y = row_y(max(track_rows[net]))
        core.box("m4", x - width / 2, y - 0.165, x + width / 2, edge + 0.5)
        core.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    # labels
    label = layout.layer(*LAYERS["m3label"])
    for net, (lo, hi) in extent.items():
        text = label_style(net)
        if text:
            y = row_y(track_rows[net][0])
            core.top.shapes(label).insert(db.DText(text, db.DTrans(db.DVector(snap(lo), snap(y)))))

    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out)
    return core


def label_text(net):
    return net


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds/rumle_core.gds")
    args = parser.parse_args()
    build(args.out, label_text)


if __name__ == "__main__":
    main()
