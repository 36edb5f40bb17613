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

# The comparator sits below the switch row in two bands that face a channel between them, band U
# above and band D below. Its two halves are mirror images about x = 0: columns -1 to -7 hold the
# side of DP, LN, BN and OUTN, and columns 1 to 7 their partners. The input pair is a cross-coupled
# quad in columns -1 and 1, and the cross-driven devices a second quad in columns -2 and 2, so that
# DP and DN each have three stubs from either band. With the second quad in band D alone, DN's stubs
# crossed LN more often than DP's crossed LP, which moved the trip point by more than the bench's
# 0.1 LSB decisions allow. The clock gate and the tail fill columns -8 to -12. A place is (band,
# column, flipped), and a device right of the axis is drawn as the mirror image of its partner.
COMPARATOR = {
    "Xinp":  ("nlvt", 0.84, 1.0, 2, "DP", "INP", "xpair/SRC", "VSSA", [("U", -1, False), ("D", 1, True)]),
    "Xinn":  ("nlvt", 0.84, 1.0, 2, "DN", "INN", "xpair/SRC", "VSSA", [("D", -1, True), ("U", 1, False)]),
    "Xcp":   ("nlvt", 0.84, 3.3, 2, "DP", "INN", "xpair/SRC", "VSSA", [("U", -2, False), ("D", 2, True)]),
    "Xcn":   ("nlvt", 0.84, 3.3, 2, "DN", "INP", "xpair/SRC", "VSSA", [("D", -2, True), ("U", 2, False)]),
    "Xlnp":  ("nlvt", 0.42, 0.15, 1, "LN", "LP", "DP", "VSSA", [("U", -3, False)]),
    "Xlnn":  ("nlvt", 0.42, 0.15, 1, "LP", "LN", "DN", "VSSA", [("U", 3, False)]),
    "Xrdp":  ("pfet", 0.7, 0.15, 1, "DP", "EVAL", "VDDA", "VDDA", [("D", -3, True)]),
    "Xrdn":  ("pfet", 0.7, 0.15, 1, "DN", "EVAL", "VDDA", "VDDA", [("D", 3, True)]),
    "Xbnn1": ("nfet", 0.42, 0.15, 1, "BN", "LN", "VSSA", "VSSA", [("U", -4, False)]),
    "Xbpn1": ("nfet", 0.42, 0.15, 1, "BP", "LP", "VSSA", "VSSA", [("U", 4, False)]),
    "Xlpp":  ("pfet", 0.5, 0.15, 1, "LN", "LP", "VDDA", "VDDA", [("D", -4, True)]),
    "Xlpn":  ("pfet", 0.5, 0.15, 1, "LP", "LN", "VDDA", "VDDA", [("D", 4, True)]),
    "Xbnn2": ("nfet", 0.42, 0.15, 1, "OUTN", "BN", "VSSA", "VSSA", [("U", -5, False)]),
    "Xbpn2": ("nfet", 0.42, 0.15, 1, "OUTP", "BP", "VSSA", "VSSA", [("U", 5, False)]),
    "Xrln":  ("pfet", 2.2, 0.15, 1, "LN", "EVAL", "VDDA", "VDDA", [("D", -5, False)]),
    "Xrlp":  ("pfet", 2.2, 0.15, 1, "LP", "EVAL", "VDDA", "VDDA", [("D", 5, False)]),
    "Xbnp1": ("pfet", 0.42, 0.15, 1, "BN", "LN", "VDDA", "VDDA", [("U", -6, False)]),
    "Xbpp1": ("pfet", 0.42, 0.15, 1, "BP", "LP", "VDDA", "VDDA", [("U", 6, False)]),
    "Xbnp2": ("pfet", 0.84, 0.15, 1, "OUTN", "BN", "VDDA", "VDDA", [("U", -7, False)]),
    "Xbpp2": ("pfet", 0.84, 0.15, 1, "OUTP", "BP", "VDDA", "VDDA", [("U", 7, False)]),
    "Xtail": ("nfet", 2.0, 0.15, 1, "xpair/SRC", "EVAL", "TAIL", "VSSA", [("U", -8, False)]),
    "Xdis":  ("nfet", 1.0, 0.15, 1, "TAIL", "RST", "VSSA", "VSSA", [("D", -8, True)]),
    "Xweak": ("nfet", 0.42, 0.5, 1, "TAIL", "EVAL", "VSSA", "VSSA", [("U", -9, True)]),
    "Xg4":   ("nfet", 0.42, 0.15, 1, "EVAL", "PD", "VSSA", "VSSA", [("D", -9, False)]),
    "Xg2":   ("pfet", 0.42, 0.5, 1, "EVAL", "CLKC", "GN", "VDDA", [("U", -10, False)]),
    "Xg3":   ("nfet", 0.42, 0.15, 1, "EVAL", "CLKC", "VSSA", "VSSA", [("D", -10, True)]),
    "Xg5":   ("pfet", 0.84, 0.15, 1, "RST", "EVAL", "VDDA", "VDDA", [("U", -11, False)]),
    "Xg6":   ("nfet", 0.42, 0.15, 1, "RST", "EVAL", "VSSA", "VSSA", [("D", -11, False)]),
    "Xg1":   ("pfet", 0.42, 0.15, 1, "GN", "PD", "VDDA", "VDDA", [("U", -12, False)]),
    "Xcgn":  ("nfet", 2.0, 1.5, 1, "VSSA", "GN", "VSSA", "VSSA", [("D", -12, False)]),
}

HALF = 7   # columns of each half

# MIM CAPACITORS
# name, w, l (um), top plate, bottom plate
SWITCH_CAP = ("Xcb", 10.0, 10.0, "top", "bottom")
TAIL_CAP = ("Xctail", 7.0, 7.0, "TAIL", "VSSA")
SWITCH_CAP_NEAR = ["Xmb", "Xmt", "Xmg", "Xmk", "Xmp", "Xmin"]   # whose mean x sets its centre

# PORTS OF EACH INSTANCE
PORTS = {
    "xswp": {"IN": "VINP", "OUT": "TOPP"},
    "xswn": {"IN": "VINN", "OUT": "TOPN"},
    "xcmp": {"INP": "TOPP", "INN": "TOPN"},
}
GLOBAL = ["SAMPLE", "CLKC", "PD", "OUTP", "OUTN", "VDDA", "VSSA"]
SUPPLIES = ["VDDA", "VSSA"]

# SWITCH CHANNEL
# Rows count up from the switch row, and a number stands for that entry of the switch's own list.
# Ground rows keep TOPP and TOPN apart from each other and from the switch's clocks.
SWITCH_ROWS = ["gate", "top", "bottom", "boost", "cascode", "IN", "track", "hold", "ground",
               "delayed", "delay1", "sampleb", "nor1", "nor2"]
ROWS = ["VSSA", 0, 1, 2, 3, "VSSA", 4, 5, 6, 7, "VSSA", "TOPP", "VSSA", "TOPN", "VSSA",
        8, 9, 10, 11, 12, 13, "VDDA", "PD", "SAMPLE"]

# Differential nets are drawn to the same length, each spanning the union of its own extent
# and the mirror of its partner's.
PAIRS = [("TOPP", "TOPN"), ("VINP", "VINN")]

# COMPARATOR CHANNELS
# Rows of the inner channel count from band U to band D, and each outer channel's rows count away
# from its band. Nets that share a row lie in different columns. LP DP DN LN lie in that order
# between two ground rows with a free row on either side, so that each net sees its partner's
# neighbours. The latch nodes sit outside, because the high one floats at the reset edge while
# the others rise. Supplies, the pair's gates and sources and the output buffers are reached
# through the far side of the bands, which keeps them out of the inner channel.
INNER = [["VSSA"], ["GN"], ["LP", "CLKC"], ["DP", "RST"], ["DN", "PD"], ["LN", "TAIL"], [], ["VSSA"],
         ["EVAL"]]
OUTER = {
    "U": [["VSSA"], ["VDDA"], ["xpair/SRC"], ["BN", "BP"], ["INP"], ["INN"], ["OUTN", "OUTP"]],
    "D": [["VSSA"], ["VDDA"], ["xpair/SRC"], ["INP"], ["INN"]],
}
SHIELDED = ["xcmp/DP", "xcmp/LP", "xcmp/LN", "xcmp/DN"]   # what the inner ground rows cover

# Tracks that pass both halves are drawn symmetric about the axis, so that partners see the same
# neighbours. Other tracks of single nets stay clear of the pairs' rows or columns.
SYMMETRIC = [("U", "xcmp/xpair/SRC")]

# Stubs of both nets of a pair from band U reach the lower row of the two, and those from band D
# the upper, so that partners have stubs of the same length and cross the same rows.
EVEN_STUBS = [("xcmp/DP", "xcmp/DN"), ("xcmp/LP", "xcmp/LN")]

# Met4 risers join a net's rows in the comparator's channels and the switch channel. Each sits in
# the gap between the two columns named, or left of the clock gate ("left", and "end" 1 um further).
RISERS = {"VDDA": "left", "VSSA": "end", "PD": (-12, -11), "TOPP": (-2, -1), "TOPN": (2, 1),
          "xcmp/xpair/SRC": (-1, 1)}
TAIL_CAP_COLUMN = -10   # the tail capacitor's strap sits over this column

# GEOMETRY (um)
GAP = 1.3            # between device outlines, over the 1.27 um nwell spacing
REGION_GAP = 7.0     # between the comparator's halves and its clock gate, so that TAIL and RST stay clear of LN
NEAR_GAP = 0.4       # between comparator columns of the same device types, over the 0.38 um implant spacing
BLOCK_GAP = 4.0      # between the switch rows and the comparator's columns
PITCH = 0.75         # channel rows
TRACK = 0.34         # met3 track width, over via2 with its enclosure
STUB = 0.14          # met2 stub width, widened to PAD at each via
PAD = 0.28           # met2 around a via
CHANNEL_GAP = 1.0    # device edge to the first row
CAP_GAP = 2.0        # last row to the capacitor's met3
STRAP = 0.6          # met4 strap to a capacitor
RISER = 0.4          # met4 riser width
BLOCK_TOP = -1.0     # highest row of band U's outer channel

KINDS = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8",
         "nlvt": "sky130_fd_pr__nfet_01v8_lvt"}

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li": (67, 20),
          "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
          "via3": (70, 44), "m4": (71, 20), "m3label": (70, 5)}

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
    for index, (name, w, l, *_rest) in enumerate((SWITCH_CAP, TAIL_CAP)):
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
        self.feet = []      # (owner, net, x, y): the switch row's owner is "main", a band's its name
        self.vias2 = []     # (x, y)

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

    def via(self, layer, x, y):
        self.box(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def mosfet(self, key, trans, nets, owner):
        cell, pins = self.cells[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        drain, gate, source, body = nets

        for net, stripe in ((drain, pins["drain"]), (source, pins["source"])):
            foot = trans * db.DPoint(stripe.center().x, stripe.top - 0.16)
            self.via1(foot.x, foot.y, True)
            self.feet.append((owner, net, foot.x, foot.y))

        # gate and body vias sit over the left and right sides of the guard ring
        bar = pins["gate"]
        gx = pins["left_x"]
        a = trans * db.DPoint(gx, bar.bottom)
        b = trans * db.DPoint(bar.right, bar.top)
        self.box("m1", a.x, a.y, b.x, b.y)
        foot = trans * db.DPoint(gx, bar.center().y)
        self.via1(foot.x, foot.y, False)
        self.feet.append((owner, gate, foot.x, foot.y))

        ring = pins["ring"]
        foot = trans * db.DPoint(pins["right_x"], ring.center().y)
        self.via1(foot.x, foot.y, False)
        self.feet.append((owner, body, foot.x, foot.y))

    def cap(self, key, trans):
        cell, pins = self.cells[key]
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return {side: (trans * pins[side]) for side in ("top", "bottom", "m3")}

    def track(self, y, lo, hi):
        if hi - lo < 1.0:
            lo, hi = (lo + hi) / 2 - 0.5, (lo + hi) / 2 + 0.5
        self.box("m3", lo - 0.3, y - TRACK / 2, hi + 0.3, y + TRACK / 2)

    def stub(self, x, y_foot, y_rows, reach=None):
        """A met2 stub from a via1 foot through the rows it joins, with a via2 at each."""
        y_end = max(y_rows + ([reach] if reach is not None else []), key=lambda y: abs(y - y_foot))
        self.box("m2", x - STUB / 2, y_foot, x + STUB / 2, y_end)
        self.box("m2", x - PAD / 2, y_foot - 0.16, x + PAD / 2, y_foot + 0.16)
        for y in y_rows:
            # Two stubs that meet at one row share a via, because overlapping vias would merge.
            near = [xv for xv, yv in self.vias2 if abs(yv - y) < 0.01 and abs(xv - x) < 0.4]
            self.box("m2", min([x] + near) - PAD / 2, y - 0.185, max([x] + near) + PAD / 2, y + 0.185)
            if not near:
                self.via("via2", x, y)
                self.vias2.append((x, y))
        return (x, min(y_foot, y_end) - 0.185, max(y_foot, y_end) + 0.185)

    def strap(self, x, width, y1, y2, rows):
        """A met4 strap or riser from y1 to y2, with a via3 onto each row it joins."""
        self.box("m4", x - width / 2, y1, x + width / 2, y2)
        for y in rows:
            self.via("via3", x, y)


def flat(instance, net):
    if net in PORTS[instance]:
        return PORTS[instance][net]
    if net in GLOBAL:
        return net
    return f"{instance}/{net}"


def switch_rows(net):
    """Rows of a flat net in the switch channel."""
    rows = [index for index, name in enumerate(ROWS) if name == net]
    if rows:
        return rows
    local = net.split("/", 1)[1] if "/" in net else next(
        inner for ports in PORTS.values() for inner, outer in ports.items() if outer == net)
    return [ROWS.index(SWITCH_ROWS.index(local))]


def block_rows(channel):
    """Flat net name to its row indices in one of the comparator's channels."""
    rows = {}
    for index, row in enumerate(channel):
        for net in row:
            rows.setdefault(flat("xcmp", net), []).append(index)
    return rows


def check_stubs(stubs):
    """Stubs of different nets in one column must not meet."""
    for index, (net_a, (xa, ya1, ya2)) in enumerate(stubs):
        for net_b, (xb, yb1, yb2) in stubs[index + 1:]:
            if net_a != net_b and abs(xa - xb) < PAD + 0.14 and ya1 < yb2 and yb1 < ya2:
                raise SystemExit(f"stubs of {net_a} and {net_b} meet at x = {xa:.3f} and {xb:.3f} um")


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
    for instance in scratch.each_inst():
        slot = int(round(instance.dtrans.disp.x / SLOT))
        child = source.cell(instance.cell_index)
        target = layout.create_cell(child.name)
        target.copy_tree(child)
        if slot < len(keys):
            cells[keys[slot]] = (target, terminals(layout, target))
        else:
            name = ["switch", "tail"][slot - len(keys)]
            cells[("cap", name)] = (target, cap_terminals(layout, target))

    core = Core(layout, cells)

    def fingers(table):
        for name, (kind, w, l, count, d, g, s, b, places) in table.items():
            for finger, place in enumerate(places):
                yield place, name, (kind, round(w / count, 3), l), (d, g, s, b)

    # COMPARATOR COLUMNS
    # Partners at -c and c share one width, and columns are spaced outwards from the axis.
    comparator = list(fingers(COMPARATOR))
    width, well = {}, {}
    for (band, column, _flip), _n, key, _nets in comparator:
        size = cells[key][1]["bbox"].width()
        for c in (column, -column) if column >= -HALF else (column,):
            width[c] = max(width.get(c, 0.0), size)
        well[(band, column)] = "p" if key[0] == "pfet" else "n"
    columns = sorted(width)

    def spacing(a, b):
        same = all(well.get((band, a), "") == well.get((band, b), "") or (band, a) not in well
                   or (band, b) not in well for band in "UD")
        return NEAR_GAP if same else GAP

    centre = {1: spacing(-1, 1) / 2 + width[1] / 2}
    centre[-1] = -centre[1]
    for c in range(2, HALF + 1):
        centre[c] = centre[c - 1] + width[c - 1] / 2 + spacing(c - 1, c) + width[c] / 2
        centre[-c] = -centre[c]
    for c in range(-HALF - 1, min(columns) - 1, -1):
        gap = REGION_GAP if c == -HALF - 1 else spacing(c, c + 1)
        centre[c] = centre[c + 1] - width[c + 1] / 2 - gap - width[c] / 2
    centre = {c: snap(value, 0.01) for c, value in centre.items()}
    left = centre[columns[0]] - width[columns[0]] / 2
    right = centre[columns[-1]] + width[columns[-1]] / 2
    half = max(-left, right)

    def gap_x(place):
        if place == "left":
            x = left - GAP / 2
        elif place == "end":
            x = left - GAP / 2 - 1.0
        else:
            a, b = sorted(place)
            x = (centre[a] + width[a] / 2 + centre[b] - width[b] / 2) / 2
        return snap(x, 0.01)

    def band_height(band):
        return max(cells[key][1]["bbox"].height() for (b, _c, _f), _n, key, _nets in comparator if b == band)

    # COMPARATOR ROWS
    # Band U hangs below its outer channel and faces down into the inner channel, band D faces up.
    outer_u = [BLOCK_TOP - (len(OUTER["U"]) - 1 - k) * PITCH for k in range(len(OUTER["U"]))]
    y_u = outer_u[0] - TRACK / 2 - CHANNEL_GAP - band_height("U")
    inner = [y_u - CHANNEL_GAP - TRACK / 2 - k * PITCH for k in range(len(INNER))]
    y_d = inner[-1] - TRACK / 2 - CHANNEL_GAP
    outer_d = [y_d - band_height("D") - CHANNEL_GAP - TRACK / 2 - k * PITCH for k in range(len(OUTER["D"]))]
    levels = {"inner": inner, "U": outer_u, "D": outer_d}
    nets_of = {"inner": block_rows(INNER), "U": block_rows(OUTER["U"]), "D": block_rows(OUTER["D"])}

    outline = {}
    for (band, column, flip), name, key, nets in comparator:
        pins = cells[key][1]
        xflip = flip != (column > 0)
        if band == "U":
            trans = db.DCplxTrans(1, 180 if xflip else 0, not xflip, centre[column], y_u + pins["bbox"].top)
        else:
            trans = db.DCplxTrans(1, 180 if xflip else 0, xflip, centre[column], y_d - pins["bbox"].top)
        core.mosfet(key, trans, [flat("xcmp", n) for n in nets], band)
        outline[(band, column)] = trans * pins["bbox"]

    # PMOS neighbours in a band share one well
    nwell = layout.layer(*LAYERS["nwell"])
    for band in "UD":
        for a, b in zip(columns, columns[1:]):
            if well.get((band, a)) == well.get((band, b)) == "p":
                box_a, box_b = outline[(band, a)], outline[(band, b)]
                core.top.shapes(nwell).insert(db.DBox(box_a.right, max(box_a.bottom, box_b.bottom),
                                                      box_b.left, min(box_a.top, box_b.top)))

    # SWITCH ROWS
    # P left of the comparator and N its mirror image, tops of every device at y = 0
    switch = sorted(fingers(SWITCH))
    x = -half - BLOCK_GAP
    placed = []
    for slot, name, key, nets in reversed(switch):
        w = cells[key][1]["bbox"].width()
        x -= w / 2
        placed.append((name, key, nets, snap(x, 0.01)))
        x -= w / 2 + GAP
    for instance, mirror in (("xswp", False), ("xswn", True)):
        for name, key, nets, xp in placed:
            pins = cells[key][1]
            trans = db.DCplxTrans(1, 180 if mirror else 0, mirror, -xp if mirror else xp, -pins["bbox"].top)
            core.mosfet(key, trans, [flat(instance, n) for n in nets], "main")

    def row_y(row):
        return CHANNEL_GAP + TRACK / 2 + row * PITCH

    # SWITCH CAPACITORS above the channel
    cap_base = row_y(len(ROWS) - 1) + TRACK / 2 + CAP_GAP
    straps = []      # (net, x, width, y of the plate edge, y of its row)
    main_extra = {}  # more x that a switch channel track must reach
    cell, pins = cells[("cap", "switch")]
    xs = [xp for n, k, nets, xp in placed if n in SWITCH_CAP_NEAR]
    xc = sum(xs) / len(xs)
    for instance, mirror in (("xswp", False), ("xswn", True)):
        trans = db.DCplxTrans(1, 180 if mirror else 0, mirror, snap(-xc if mirror else xc, 0.01),
                              snap(cap_base - pins["m3"].bottom))
        plates = core.cap(("cap", "switch"), trans)
        for net, side in ((flat(instance, SWITCH_CAP[3]), "top"), (flat(instance, SWITCH_CAP[4]), "bottom")):
            plate = plates[side]
            x = plate.center().x
            straps.append((net, x, min(STRAP, plate.width()), plate.bottom + 0.5, None))
            main_extra.setdefault(net, []).append(x)

    # TAIL CAPACITOR below band D's outer channel
    block_extra = {}  # (channel, net): more x that a comparator track must reach
    cell, pins = cells[("cap", "tail")]
    top_plate = pins["top"]
    trans = db.DCplxTrans(1, 0, False, snap(centre[TAIL_CAP_COLUMN] - top_plate.center().x, 0.01),
                          snap(outer_d[-1] - TRACK / 2 - CAP_GAP - pins["m3"].top))
    plates = core.cap(("cap", "tail"), trans)
    tail_cap = []
    for net, side, channel in ((flat("xcmp", TAIL_CAP[3]), "top", "inner"),
                               (flat("xcmp", TAIL_CAP[4]), "bottom", "D")):
        plate = plates[side]
        x = snap(plate.center().x, 0.01)
        y = levels[channel][nets_of[channel][net][0]]
        tail_cap.append((x, min(STRAP, plate.width()), plate.top - 0.5, y + 0.165, [y]))
        block_extra.setdefault((channel, net), []).append(x)

    # RISERS
    risers = []
    for net, place in RISERS.items():
        x = gap_x(place)
        rows = []
        for channel in ("U", "inner", "D"):
            for row in nets_of[channel].get(net, []):
                rows.append(levels[channel][row])
                block_extra.setdefault((channel, net), []).append(x)
        if net in GLOBAL or net in ("TOPP", "TOPN"):
            rows.append(row_y(min(switch_rows(net))))
            main_extra.setdefault(net, []).append(x)
        if len(rows) < 2:
            raise SystemExit(f"riser of {net} joins fewer than two rows")
        risers.append((x, RISER, min(rows) - 0.2, max(rows) + 0.2, rows))

    met4 = sorted((x - w / 2, x + w / 2) for x, w, *_rest in risers + tail_cap)
    for (lo_a, hi_a), (lo_b, hi_b) in zip(met4, met4[1:]):
        if lo_b - hi_a < 0.3:
            raise SystemExit(f"met4 straps closer than 0.3 um at x = {hi_a:.3f} um")

    # COMPARATOR STUBS
    # Supplies are always reached through the band's far side.
    extent = {}
    block_stubs = []
    partner = {a: b for pair in EVEN_STUBS for a, b in (pair, pair[::-1])}
    for owner, net, x, y in core.feet:
        if owner == "main":
            continue
        channel = owner if net in SUPPLIES or net not in nets_of["inner"] else "inner"
        if net not in nets_of[channel]:
            raise SystemExit(f"{net} of band {owner} has no row")
        rows = [levels[channel][row] for row in nets_of[channel][net]]
        reach = None
        if net in partner:
            both = rows + [levels["inner"][row] for row in nets_of["inner"][partner[net]]]
            reach = min(both) if owner == "U" else max(both)
        extent.setdefault((channel, net), []).append(x)
        block_stubs.append((net, core.stub(x, y, rows, reach)))
    check_stubs(block_stubs)

    # COMPARATOR TRACKS
    for key, xs in block_extra.items():
        extent.setdefault(key, []).extend(xs)
    extent = {key: [min(xs), max(xs)] for key, xs in extent.items()}
    covered = [extent[("inner", net)] for net in SHIELDED]
    shield = ("inner", "VSSA")
    extent[shield] = [min([lo for lo, hi in covered] + extent.get(shield, [0.0])) - 1.0,
                      max([hi for lo, hi in covered] + extent.get(shield, [0.0])) + 1.0]
    for key in SYMMETRIC:
        reach = max(-extent[key][0], extent[key][1])
        extent[key] = [-reach, reach]
    for (channel, net), (lo, hi) in extent.items():
        for row in nets_of[channel][net]:
            core.track(levels[channel][row], lo, hi)
    for x, w, y1, y2, rows in risers + tail_cap:
        core.strap(x, w, y1, y2, rows)

    # SWITCH CHANNEL, with mirrored partners
    main_extent = {}
    for owner, net, x, y in core.feet:
        if owner == "main":
            main_extent.setdefault(net, []).append(x)
    for net, xs in main_extra.items():
        main_extent.setdefault(net, []).extend(xs)
    main_extent = {net: [min(xs), max(xs)] for net, xs in main_extent.items()}
    pairs = PAIRS + [(net, "xswn/" + net[5:]) for net in main_extent if net.startswith("xswp/")]
    for a, b in pairs:
        if a in main_extent and b in main_extent:
            lo = min(main_extent[a][0], -main_extent[b][1])
            hi = max(main_extent[a][1], -main_extent[b][0])
            main_extent[a] = [lo, hi]
            main_extent[b] = [-hi, -lo]

    track_rows = {}
    for net, (lo, hi) in main_extent.items():
        track_rows[net] = switch_rows(net)
        for row in track_rows[net]:
            core.track(row_y(row), lo, hi)

    # Supply stubs stop at the lowest row of their net, and only the outermost two rise through
    # every row, to join the shield rows. Long supply stubs beside signal stubs would load them.
    main_feet = [(net, x, y) for owner, net, x, y in core.feet if owner == "main"]
    for net, x, y in main_feet:
        rows = track_rows[net]
        xs = [xf for n, xf, _y in main_feet if n == net]
        ends = {min(xs), max(xs)}
        top = max(rows)
        if net in SUPPLIES and x not in ends:
            top = min(rows)
        core.stub(x, y, [row_y(row) for row in rows if row <= top])

    for net, x, width, edge, _rows in straps:
        y = row_y(max(track_rows[net]))
        core.strap(x, width, y - 0.165, edge, [y])

    # LABELS on each net's first track
    label = layout.layer(*LAYERS["m3label"])
    labelled = set()
    places = [(net, row_y(track_rows[net][0]), lo) for net, (lo, hi) in main_extent.items()]
    for (channel, net), (lo, hi) in sorted(extent.items()):
        places.append((net, levels[channel][nets_of[channel][net][0]], lo))
    for net, y, x in places:
        text = label_style(net)
        if text and net not in labelled:
            labelled.add(net)
            core.top.shapes(label).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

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
