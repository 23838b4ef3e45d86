import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
DEVICE_DIR = ROOT / "build" / "layout" / "devices"
OUTPUT = ROOT / "build" / "gds" / "fillin_core.gds"
SCRATCH = ROOT / "build" / "layout"
TOP = "fillin_core"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

GRID = 0.005
GAP = 1.0              # activ to activ between neighbours in a row
WELL_EDGE_GAP = 1.5    # a device in a well beside one outside it
WELL_SPLIT_GAP = 3.1   # two wells on different supplies, NW.b1 with the enclosures
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.2
WELL_MARGIN = 0.62     # NW.a enclosure of p+ activ and ntap
METAL3_PITCH = 0.42
CLEARANCE = 5.0        # metal3 between a clock or selector net and a signal net
SEARCH = 200.0

SUPPLIES = {"vdd", "vss", "vlogic"}
KIT = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p", "rppd": "rppd", "cap_cmim": "cmim"}

# what the layout adds to the schematic
# fingers a unit; {c} stands for either channel
FINGERS = {
    "a{c}.m1": 4, "a{c}.m2": 4, "a{c}.mt": 2,
    "a{c}.mr1": 2, "a{c}.mr2": 2,
    "a{c}.m3": 2, "a{c}.m4": 2, "a{c}.m5": 2, "a{c}.m6": 2,
    "a{c}.m7": 2, "a{c}.m8": 2, "a{c}.m9": 2, "a{c}.m10": 2,
    "a{c}.m11a": 2, "a{c}.m11b": 2, "a{c}.m12": 4,
    "d{c}.l1": 2, "d{c}.l2": 2, "d{c}.ia2p": 2, "d{c}.ib2p": 2,
    "ds.l1": 2, "ds.l2": 2, "ds.ia2p": 2, "ds.ib2p": 2,
}

# devices split into units of equal width, one in each row of an interleaved pair of rows
UNITS = {
    "a{c}.m1": 2, "a{c}.m2": 2, "a{c}.mt": 2, "t.md": 2,
    "a{c}.mb": 2, "t.n{c}": 2, "a{c}.mbt": 2, "a{c}.mct": 2,
    "a{c}.mpt": 2, "a{c}.mbn": 2, "a{c}.mbr": 2,
}


def interleave(kinds, centre=(), ends=()):
    """Two rows A1 B1 | B2 A2 over A2 B2 | B1 A1, the kinds listed from the axis outward."""
    rows = []
    for unit, (left, right) in ((1, (1, 2)), (2, (2, 1))):
        middle = [name if name.endswith("tap") else f"{name}#{unit}" for name in centre]
        row = ([f"{k.format(c=left)}#{unit}" for k in reversed(kinds)] + middle
               + [f"~{k.format(c=right)}#{unit}" for k in kinds])
        rows.append(list(ends) + row + list(reversed(ends)))
    return rows


PAIR = interleave(["a{c}.m2", "a{c}.m1"], ends=["ntap", "dummy"])
TAIL = interleave(["a{c}.mt"], centre=["ntap", "t.md", "ntap"], ends=["ntap", "dummy"])
NBIAS = interleave(["a{c}.mbt", "a{c}.mb", "t.n{c}", "a{c}.mct"], ends=["ptap"])
PBIAS = interleave(["a{c}.mbn", "a{c}.mpt", "a{c}.mbr"], ends=["ntap"])

# rows from the bottom up: (name, centre left to right, one side from the axis outward);
# the side is drawn for channel 2 to the right and mirrored for channel 1 to the left,
# "~" turns a device over, "dummy" copies its neighbour with every pin on the well's supply
ROWS = [
    ("res_a", [], ["mux.r{c}p"]),
    ("res_b", [], ["mux.r{c}n"]),
    ("nmux", ["ptap"], ["mux.s{c}p", "mux.s{c}n", "mux.d{c}p", "mux.d{c}n", "ptap",
                        "a{c}.m5", "a{c}.m6", "ptap", "a{c}.mnc", "a{c}.mbp", "ptap"]),
    ("nsink", ["ptap"], ["a{c}.m3", "a{c}.m4", "ptap", "a{c}.m11a", "a{c}.m11b", "a{c}.m12", "ptap",
                         "a{c}.mr1", "a{c}.mr2", "ptap"]),
    ("nbias_a", NBIAS[0], []),
    ("nbias_b", NBIAS[1], []),
    ("pair_a", PAIR[0], ["ptap", "ci{c}.s1", "ci{c}.s2", "ci{c}.s3", "ci{c}.s4", "ptap"]),
    ("pair_b", PAIR[1], ["ptap", "co{c}.s1", "co{c}.s2", "co{c}.s3", "co{c}.s4", "ptap"]),
    ("tail_a", TAIL[0], []),
    ("tail_b", TAIL[1], []),
    ("pload", ["ntap"], ["a{c}.m7", "a{c}.m8", "a{c}.m9", "a{c}.m10", "ntap"]),
    ("pbias_a", PBIAS[0], []),
    ("pbias_b", PBIAS[1], ["a{c}.mpc", "a{c}.m13", "a{c}.m14", "ntap"]),
    ("drv_n", ["ptap", "~ds.ib2n", "~ds.ib1n", "~ds.nb4", "~ds.nb3", "~ds.l2", "ds.i1n", "ds.l1",
               "ds.na3", "ds.na4", "ds.ia1n", "ds.ia2n", "ptap"],
     ["d{c}.i1n", "d{c}.l1", "d{c}.l2", "d{c}.na3", "d{c}.na4", "d{c}.ia1n", "d{c}.ia2n",
      "d{c}.nb3", "d{c}.nb4", "d{c}.ib1n", "d{c}.ib2n", "ptap"]),
    ("drv_nd", ["ptap", "~ds.db2n", "~ds.db1n", "ptap", "ds.da1n", "ds.da2n", "ptap"],
     ["d{c}.da1n", "d{c}.da2n", "ptap", "d{c}.db1n", "d{c}.db2n", "ptap"]),
    ("drv_p", ["ntap", "~ds.ib2p", "~ds.ib1p", "~ds.nb2", "~ds.nb1", "~ds.l4", "vlogic:ntap", "ds.i1p",
               "ds.l3", "ds.na1", "ds.na2", "ds.ia1p", "ds.ia2p", "ntap"],
     ["vlogic:ntap", "d{c}.i1p", "ntap", "d{c}.l3", "d{c}.l4", "d{c}.na1", "d{c}.na2", "d{c}.ia1p",
      "d{c}.ia2p", "d{c}.nb1", "d{c}.nb2", "d{c}.ib1p", "d{c}.ib2p", "ntap"]),
    ("drv_pd", ["ntap", "~ds.db2p", "~ds.db1p", "ds.da1p", "ds.da2p", "ntap"],
     ["d{c}.da1p", "d{c}.da2p", "d{c}.db1p", "d{c}.db2p", "ntap"]),
]

# the dummy centres' capacitors and the tail line's decoupling sit over the rows above their
# own row, beyond every device they cover, and reach its tracks through via stacks
CAPS = [("mux.cm{c}", "nsink"), ("t.mc{c}", "pload")]

# ports labelled on their track above a row
LABELS = {
    "inp": "pair_a", "inn": "pair_a", "ch1": "drv_n", "ch2": "drv_n", "sel": "drv_n",
    "intp": "nmux", "intn": "nmux", "ib1": "nbias_a", "ib2": "nbias_a",
    "vdd": "pair_a", "vlogic": "drv_p", "vss": "nmux",
}

# nets that switch between the rails, kept apart from the signal nets on metal3 and above
# a supply track from them on metal2
CLOCKS = re.compile(r"^(d[12s]\..*|p[12][sx]b?|s[12]b?|ch[12]|sel)$")
SIGNALS = re.compile(r"^([ocda][12][pn]|int[pn]|in[pn])$")

# channel 1 and channel 2 names of the same net, for the mirror
PARTNERS = {"s1": "s2", "s1b": "s2b", "ch1": "ch2", "ib1": "ib2", "mux.m1": "mux.m2"}
DRIVER_SWAPS = {"na": "nb", "na1": "nb1", "lb": "lt", "fba": "fbb", "da1": "db1"}


def mirror_net(net):
    swaps = {**PARTNERS, **{b: a for a, b in PARTNERS.items()}}
    if net in swaps:
        return swaps[net]
    match = re.fullmatch(r"([ocda])([12])([pn])|p([12])(sb?|xb?)", net)
    if match:
        return net.translate(str.maketrans("12", "21"))
    match = re.fullmatch(r"(a|ci|co|d)([12])\.(.*)", net)
    if match:
        return f"{match[1]}{3 - int(match[2])}.{match[3]}"
    if net.startswith("ds."):
        swaps = {**DRIVER_SWAPS, **{b: a for a, b in DRIVER_SWAPS.items()}}
        return "ds." + swaps.get(net[3:], net[3:])
    return net


def pair_of(net):
    """The other net of a differential pair of the signal path."""
    if SIGNALS.match(net):
        return net[:-1] + ("n" if net.endswith("p") else "p")
    return None


# schematic

def value(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def read_cells(folder=CELLS):
    cells = {}
    for path in sorted(folder.glob("*.spice")):
        current = None
        lines = []
        for raw in path.read_text().splitlines():
            line = raw.split(";")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = {"ports": words[2:], "elements": []}
                cells[words[1]] = current
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                nodes = [w for w in words[1:] if "=" not in w]
                params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
                current["elements"].append((words[0], nodes[:-1], nodes[-1] if nodes else "", params))
    return cells


def flatten(cells, top=TOP):
    """Every kit device under top, named by its instance path without the leading x."""
    devices = {}

    def walk(name, prefix, ports):
        for instance, nodes, model, params in cells[name]["elements"]:
            if instance[0].lower() != "x":
                sys.exit(f"{instance} in {name}: only subcircuit instances can be drawn")
            local = instance[1:]
            path = f"{prefix}.{local}" if prefix else local
            nets = [ports.get(n, n if n in SUPPLIES or not prefix else f"{prefix}.{n}") for n in nodes]
            if model in KIT:
                devices[path] = {"kind": KIT[model], "w": value(params["w"]), "l": value(params["l"]), "nets": nets}
            elif model in cells:
                walk(model, path, dict(zip(cells[model]["ports"], nets)))
            else:
                sys.exit(f"{instance} in {name}: no subcircuit or kit device {model}")

    walk(top, "", {port: port for port in cells[top]["ports"]})
    return devices


def channel_name(table, name):
    """The table's entry for a device, where {c} may stand for the channel."""
    if name in table:
        return table[name]
    for key, entry in table.items():
        if "{c}" in key and name in (key.format(c=1), key.format(c=2)):
            return entry
    return None


def units(devices, fingers=FINGERS, split=UNITS):
    """The drawn units of every device, each with its kind, width, l, fingers and nets."""
    drawn = {}
    for name, record in devices.items():
        count = channel_name(split, name) or 1
        ng = channel_name(fingers, name) or 1
        if record["kind"] in ("rppd", "cmim"):
            count, ng = 1, 1
        finger = round(record["w"] / count / ng, 6)
        if record["kind"] in ("n", "p") and (finger < 0.3 or abs(finger / 0.01 - round(finger / 0.01)) > 1e-6):
            sys.exit(f"{name}: {record['w']:g} um in {count} x {ng} fingers gives {finger:g} um fingers, "
                     "under 0.3 um or off the 10 nm grid")
        for index in range(1, count + 1):
            unit = f"{name}#{index}" if count > 1 else name
            drawn[unit] = {"device": name, "kind": record["kind"], "w": finger * ng, "l": record["l"],
                           "ng": ng, "nets": record["nets"]}
    return drawn


# kit pcells

def size(number):
    return f"{number:g}u"


def pcell_of(kind, w, l, ng):
    if kind in ("n", "p"):
        return ("nmosHV" if kind == "n" else "pmosHV"), {"w": size(w), "l": size(l), "ng": str(ng)}
    if kind == "rppd":
        return "rppd", {"w": size(w), "l": size(l), "b": "0"}
    if kind == "cmim":
        return "cmim", {"w": size(w), "l": size(l)}
    return kind, {"w": "1u", "l": "1u"}


GENERATOR = r"""
import json, os, sys
kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import klayout.db as db
import pya
import sg13g2_pycell_lib
cell, params, path = json.loads(sys.argv[1])
layout = db.Layout()
layout.technology_name = "sg13g2"
device = layout.create_cell(cell, "SG13_dev", params)
top = layout.create_cell("device")
top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
top.flatten(True)
layout.write(path)
"""


def generate(kind, w, l, ng, folder):
    cell, params = pcell_of(kind, w, l, ng)
    key = f"{cell}_w{w:g}_l{l:g}_ng{ng}"
    path = folder / f"{key}.gds"
    if not path.exists():
        python = os.environ.get("PYTHON_EXE")
        if not python:
            sys.exit("PYTHON_EXE must name a python with the klayout module")
        folder.mkdir(parents=True, exist_ok=True)
        SCRATCH.mkdir(parents=True, exist_ok=True)

        # the kit's pcell library writes and deletes a fixed file in the temporary folder as it
        # loads, so a generation running beside another needs a temporary folder of its own
        with tempfile.TemporaryDirectory(prefix="pcell-", dir=SCRATCH) as private:
            subprocess.run([python, "-c", GENERATOR, json.dumps([cell, params, str(path)])], check=True,
                           env=dict(os.environ, TMPDIR=private))
        if not path.exists():
            sys.exit(f"no device written for {key}")
    return key, path


class Master:
    def __init__(self, kind, w, l, ng, folder):
        key, path = generate(kind, w, l, ng, folder)
        library = gdstk.read_gds(str(path))
        cell = next(c for c in library.cells if c.name == "device")
        cell.name = key
        for label in list(cell.labels):
            cell.remove(label)
        self.cell = cell
        self.kind = kind

        def boxes(layer):
            result = []
            for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
                (x0, y0), (x1, y1) = polygon.bounding_box()
                result.append((x0, y0, x1, y1))
            return sorted(result)

        if kind in ("n", "p"):
            activ = boxes(ACTIV)
            self.width = max(b[2] for b in activ)
            self.height = max(b[3] for b in activ)
            self.strips = [(b[0] + b[2]) / 2 for b in boxes(METAL1) if abs(b[3] - b[1] - self.height) < 1e-3]
            self.polys = [(b[0], b[2]) for b in boxes(GATPOLY)]
            assert len(self.strips) == ng + 1 and len(self.polys) == ng, key
        elif kind in ("ntap1", "ptap1"):
            self.width = self.height = 1.0
        elif kind == "rppd":
            # drawn turned by 90 degrees, so the body runs along the row
            pads = boxes(METAL1)
            (x0, y0), (x1, y1) = cell.bounding_box()
            self.span = (y0, y1)
            self.width = y1 - y0
            self.height = w
            self.pads = [((p[1] + p[3]) / 2, (p[0] + p[2]) / 2) for p in pads]
        elif kind == "cmim":
            (x0, y0), (x1, y1) = cell.bounding_box()
            self.origin = (-x0, -y0)
            self.width = x1 - x0
            self.height = y1 - y0


def snap(number):
    return round(number / GRID) * GRID


# placement

class Placed:
    """One entry of a row: a device unit, a tap or a dummy, at its x with its pins."""

    def __init__(self, name, master, x, flip, nets, well, overlay=False):
        self.name, self.master, self.x, self.flip, self.nets, self.well = name, master, x, flip, nets, well
        self.overlay = overlay
        self.pins = []      # (x, local y, net, kind)


class Floor:
    def __init__(self, devices, folder, rows=ROWS):
        self.devices = devices
        self.folder = folder
        self.masters = {}
        self.rows = []          # (name, [Placed])
        self.used = set()
        for name, centre, side in rows:
            self.rows.append((name, self.place_row(name, centre, side)))
        self.place_caps()
        missing = sorted(set(devices) - self.used)
        if missing:
            sys.exit(f"devices with no place in the rows: {' '.join(missing)}")

    def master(self, kind, w, l, ng):
        key = (kind, round(w, 6), round(l, 6), ng)
        if key not in self.masters:
            self.masters[key] = Master(kind, round(w, 6), round(l, 6), ng, self.folder)
        return self.masters[key]

    def resolve(self, entry, neighbour):
        """Master, nets and well of a row entry."""
        if entry.endswith("tap"):
            if entry.endswith("ptap"):
                return self.master("ptap1", 1, 1, 0), ["vss"], None
            well = entry.split(":")[0] if ":" in entry else "vdd"
            return self.master("ntap1", 1, 1, 0), [well], well
        if entry == "dummy":
            unit = self.devices[neighbour]
            supply = "vss" if unit["kind"] == "n" else unit["nets"][3]
            master = self.master(unit["kind"], unit["w"], unit["l"], unit["ng"])
            return master, [supply] * 4, (supply if unit["kind"] == "p" else None)
        if entry not in self.devices:
            sys.exit(f"row entry {entry} is no device of the schematic")
        if entry in self.used:
            sys.exit(f"{entry} is placed twice")
        self.used.add(entry)
        unit = self.devices[entry]
        ng = unit["ng"]
        master = self.master(unit["kind"], unit["w"], unit["l"], ng)
        nets = unit["nets"]
        well = None
        if unit["kind"] == "p":
            well = nets[3]
        elif unit["kind"] == "n" and nets[3] != "vss":
            sys.exit(f"{entry}: nmos bulk on {nets[3]}, not the substrate")
        return master, nets, well

    def place_caps(self):
        for entry, row in CAPS:
            index = [name for name, _ in self.rows].index(row)
            masters = {}
            for channel in (1, 2):
                name = entry.format(c=channel)
                masters[channel] = self.resolve(name, None)

            # every row the capacitor may cover, counting each at its devices' height and 2 um of tracks
            reach, covered = 0.0, []
            for _, placed in self.rows[index + 1:]:
                if reach > masters[1][0].height + 1.2:
                    break
                covered.extend(placed)
                reach += max(item.master.height for item in placed) + 2.0
            inner = max(max(-item.x, item.x + item.master.width) for item in covered) + 2.0

            for channel, (master, nets, well) in masters.items():
                x = inner if channel == 2 else -(inner + master.width)
                item = Placed(entry.format(c=channel), master, snap(x), channel == 1, nets, None, overlay=True)
                self.add_pins(item)
                self.rows[index][1].append(item)

    def place_row(self, row, centre, side):
        entries = [(e, False) for e in centre]
        right = [(e.format(c=2), False) for e in side]
        left = [(e.format(c=1), True) for e in reversed(side)]
        sequence = left + entries + right
        names = [e.lstrip("~") for e, _ in sequence]

        resolved = []
        for index, (entry, turned) in enumerate(sequence):
            name = entry.lstrip("~")
            flip = turned != entry.startswith("~")
            neighbour = None
            if name == "dummy":
                step = 1 if index + 1 < len(names) and names[index + 1] not in ("dummy",) \
                    and not names[index + 1].endswith("tap") else -1
                neighbour = names[index + step]
            master, nets, well = self.resolve(name, neighbour)
            resolved.append((name, master, nets, well, flip))

        # widths and gaps; the centre sits on the axis with a side on each hand
        gaps = []
        for first, second in zip(resolved, resolved[1:]):
            wells = (first[3], second[3])
            if wells[0] and wells[1] and wells[0] != wells[1]:
                gaps.append(WELL_SPLIT_GAP)
            elif bool(wells[0]) != bool(wells[1]) and first[1].kind not in ("rppd", "cmim") \
                    and second[1].kind not in ("rppd", "cmim"):
                gaps.append(WELL_EDGE_GAP)
            else:
                gaps.append(GAP)
        widths = [r[1].width for r in resolved]
        start = len(left)
        stop = start + len(centre)
        positions = [0.0] * len(resolved)
        # an empty centre leaves the two sides 2 um apart
        cursor = -(sum(widths[start:stop]) + sum(gaps[start:stop - 1])) / 2 if centre else 1.0
        for index in range(start, len(resolved)):
            positions[index] = cursor
            if index + 1 < len(resolved):
                cursor += widths[index] + gaps[index]
        edge = positions[start] - gaps[start - 1] if centre else -1.0
        for index in range(start - 1, -1, -1):
            positions[index] = edge - widths[index]
            if index > 0:
                edge = positions[index] - gaps[index - 1]

        placed = []
        for (name, master, nets, well, flip), x in zip(resolved, positions):
            item = Placed(name, master, snap(x), flip, nets, well)
            self.add_pins(item)
            placed.append(item)
        return placed

    def add_pins(self, item):
        master, x = item.master, item.x
        if master.kind in ("ntap1", "ptap1"):
            item.pins.append((x + 0.5, 0.5, item.nets[0], "tap"))
        elif master.kind in ("n", "p"):
            drain, gate, source = item.nets[:3]

            def at(local):
                return x + (master.width - local if item.flip else local)

            gate_x = at((master.polys[0][0] + master.polys[0][1]) / 2)
            item.pins.append((gate_x, master.height + 0.33, gate, "gate"))
            for index, strip in enumerate(master.strips):
                item.pins.append((at(strip), master.height / 2, source if index % 2 == 0 else drain, "strip"))
        elif master.kind == "rppd":
            origin = x + master.span[1]
            ends = sorted(origin - py for py, px in master.pads)
            for end, net in zip(ends, item.nets[1::-1] if item.flip else item.nets[:2]):
                item.pins.append((end, master.pads[0][1], net, "end"))
        elif master.kind == "cmim":
            # via stacks below the capacitor to the top plate and the bottom plate
            centre = x + master.width / 2
            item.pins.append((centre, None, item.nets[0], "top"))
            item.pins.append((x + 1.5 if centre < 0 else x + master.width - 1.5, None, item.nets[1], "bottom"))


# wiring

class Router:
    def __init__(self, floor):
        self.floor = floor
        self.index = {name: i for i, (name, _) in enumerate(floor.rows)}
        self.stubs = {}       # row: [(x, net)]
        self.nets = {}        # net: set of rows with pins
        for name, placed in floor.rows:
            self.stubs[name] = [(p[0], p[2]) for item in placed for p in item.pins]
            for item in placed:
                for p in item.pins:
                    self.nets.setdefault(p[2], set()).add(name)
        self.spines = []      # (x, first row index, last row index, net)

    def clearance(self, one, two, dx, strict):
        # the same net on the same column shares its vias, anywhere else it keeps the pitch
        if one == two and abs(dx) < 1e-6:
            return 0.0
        if strict and ((CLOCKS.match(one) and SIGNALS.match(two)) or (CLOCKS.match(two) and SIGNALS.match(one))):
            return CLEARANCE
        return METAL3_PITCH

    def free(self, x, first, last, net, strict):
        for row_index in range(first, last + 1):
            for sx, other in self.stubs[self.floor.rows[row_index][0]]:
                need = self.clearance(net, other, sx - x, strict)
                if abs(sx - x) < need:
                    return False
        for sx, lo, hi, other in self.spines:
            if lo <= last and first <= hi:
                need = self.clearance(net, other, sx - x, strict)
                if abs(sx - x) < need:
                    return False
        return True

    def search(self, nets_at, start, pair):
        """Nearest x to start that clears everything for each (net, rows) under x and, for a pair, -x."""
        for strict in (True, False):
            for step in range(int(SEARCH / 0.05)):
                for sign in (1, -1):
                    x = snap(start + sign * step * 0.05)
                    if pair and abs(x) < METAL3_PITCH:
                        continue
                    spots = [(x, nets_at[0])] + ([(-x, nets_at[1])] if pair else [])
                    if all(self.free(px, rows[0], rows[1], net, strict) for px, (net, rows) in spots):
                        return x
        sys.exit(f"no free metal3 column for {nets_at[0][0]}")

    def route(self):
        spanning = {net: rows for net, rows in self.nets.items() if len(rows) > 1}
        done = set()
        order = sorted(spanning, key=lambda n: (-(max(self.index[r] for r in spanning[n])
                                                   - min(self.index[r] for r in spanning[n])), n))
        for net in order:
            if net in done:
                continue
            partner = mirror_net(net)
            xs = [p[0] for name in sorted(spanning[net]) for p in self.stubs[name] if p[1] == net]
            centre = sum(xs) / len(xs)
            if partner != net and partner in spanning:
                # the net on the left and its mirror at the mirrored place
                if centre > 0:
                    net, partner, centre = partner, net, -centre
                span, mirror_span = self.span(spanning[net]), self.span(spanning[partner])
                x = self.search([(net, span), (partner, mirror_span)], centre, True)
                self.add(net, x, span)
                self.add(partner, -x, mirror_span)
                done.update((net, partner))
            else:
                # a net that maps onto itself: one spine on the axis or a mirrored pair
                span = self.span(spanning[net])
                if self.free(0.0, span[0], span[1], net, True):
                    self.add(net, 0.0, span)
                else:
                    x = self.search([(net, span), (net, span)], -abs(centre) if centre else -1.0, True)
                    self.add(net, x, span)
                    self.add(net, -x, span)
                done.add(net)

    def span(self, rows):
        indices = sorted(self.index[row] for row in rows)
        return indices[0], indices[-1]

    def add(self, net, x, span):
        self.spines.append((x, span[0], span[1], net))


def assign_tracks(floor, router):
    """Metal2 tracks above each row: spans from the stubs and spines, packed by class."""
    tracks = {}     # row: {net: (index, left, right)}
    counts = {}
    for index, (row, placed) in enumerate(floor.rows):
        reach = {}
        for item in placed:
            for p in item.pins:
                reach.setdefault(p[2], []).append(p[0])
        for x, lo, hi, net in router.spines:
            if lo <= index <= hi and net in reach:
                reach[net].append(x)
        spans = {}
        for net, xs in reach.items():
            left, right = min(xs) - 0.15, max(xs) + 0.15
            if right - left < 1.0:
                left, right = (left + right) / 2 - 0.5, (left + right) / 2 + 0.5
            spans[net] = (left, right)
        if any(SIGNALS.match(n) for n in spans) and any(CLOCKS.match(n) for n in spans):
            supply = "vss" if "vss" in spans else "vdd"
            if supply in spans:
                # the separating supply runs the whole width of the row's clock and signal tracks
                spans[supply] = (min(s[0] for s in spans.values()), max(s[1] for s in spans.values()))

        def group(net):
            if net in SUPPLIES:
                return 1
            return 2 if CLOCKS.match(net) else 0

        occupied = []     # per track: [(left, right, blank)]
        placed_tracks = {}

        def fits(track, member, span, blank=False):
            left, right = span
            for slot in range(track, track + (2 if member in SUPPLIES else 1)):
                if slot < 0:
                    continue
                while len(occupied) <= slot:
                    occupied.append([])
                if any(l < right + 0.25 and left < r + 0.25 and not (blank and b) for l, r, b in occupied[slot]):
                    return False
            return True

        def take(track, member, span, blank=False):
            for slot in range(track, track + (2 if member in SUPPLIES else 1)):
                if slot >= 0:
                    occupied[slot].append((*span, blank))
            if not blank:
                placed_tracks[member] = (track, *span)

        for level in (0, 1, 2):
            base = len(occupied)
            members = sorted((n for n in spans if group(n) == level), key=lambda n: (spans[n][0], n))

            # a net and its mirror that overlap take two neighbouring tracks between two blank ones,
            # so each has the other and a blank track beside it; the lower one alternates from row to row
            crossing = []
            for net in members:
                partner = mirror_net(net)
                if partner > net and partner in members:
                    (l1, r1), (l2, r2) = spans[net], spans[partner]
                    if l1 < r2 + 0.25 and l2 < r1 + 0.25:
                        crossing.append((net, partner) if index % 2 == 0 else (partner, net))
            for lower, upper in crossing:
                union = (min(spans[lower][0], spans[upper][0]), max(spans[lower][1], spans[upper][1]))
                track = base
                while not (fits(track - 1, "", union, True) and fits(track, lower, union)
                           and fits(track + 1, upper, union) and fits(track + 2, "", union, True)):
                    track += 1
                take(track - 1, "", union, True)
                take(track, lower, spans[lower])
                take(track + 1, upper, spans[upper])
                take(track + 2, "", union, True)

            for net in members:
                if net in placed_tracks:
                    continue
                partner = mirror_net(net)
                together = [net]
                if partner != net and partner in members and partner not in placed_tracks:
                    together.append(partner)
                track = base
                while not all(fits(track, member, spans[member]) for member in together):
                    track += 1
                for member in together:
                    take(track, member, spans[member])
        tracks[row] = placed_tracks
        counts[row] = len(occupied)
    return tracks, counts


# drawing

class Drawing:
    def __init__(self, floor, router, tracks, counts):
        self.floor, self.router, self.tracks, self.counts = floor, router, tracks, counts
        self.library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(TOP)
        for master in floor.masters.values():
            self.library.add(master.cell)
        self.metal3 = []
        self.metal4 = []
        self.row_y = {}
        self.track_y = {}

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def levels(self):
        y = 0.0
        for row, placed in self.floor.rows:
            height = max(item.master.height for item in placed if not item.overlay)
            self.row_y[row] = (y, height)
            top = y + height + 0.75
            for net, (track, left, right) in self.tracks[row].items():
                self.track_y[(row, net)] = top + 0.5 + TRACK_PITCH * track
            y = top + 0.5 + TRACK_PITCH * max(self.counts[row] - 1, 0) + 1.8

    def draw_devices(self):
        for row, placed in self.floor.rows:
            y, height = self.row_y[row]
            for item in placed:
                master = item.master
                if master.kind == "rppd":
                    self.top.add(gdstk.Reference(master.cell, (snap(item.x + master.span[1]), snap(y)),
                                                 rotation=math.pi / 2))
                elif master.kind == "cmim":
                    bottom = self.cap_bottom(row, item)
                    origin = (snap(item.x + master.origin[0]), snap(bottom + master.origin[1]))
                    self.top.add(gdstk.Reference(master.cell, origin))
                elif item.flip:
                    self.top.add(gdstk.Reference(master.cell, (snap(item.x + master.width), snap(y)),
                                                 rotation=math.pi, x_reflection=True))
                else:
                    self.top.add(gdstk.Reference(master.cell, (snap(item.x), snap(y))))
                if master.kind in ("n", "p"):
                    self.gate_strap(item, y)
                for px, py, net, kind in item.pins:
                    if kind in ("top", "bottom"):
                        self.drop(row, px, net, kind, self.cap_bottom(row, item))
                    else:
                        self.pin(row, px, y + py, net, widen=kind == "strip")

    def gate_strap(self, item, y):
        master = item.master

        def at(local):
            return item.x + (master.width - local if item.flip else local)

        edges = [at(edge) for poly in master.polys for edge in poly]
        height = master.height
        self.rect(GATPOLY, min(edges), y + height + 0.18, max(edges), y + height + 0.48)
        centres = sorted(at((p[0] + p[1]) / 2) for p in master.polys)
        for centre in centres:
            self.rect(CONT, centre - 0.08, y + height + 0.25, centre + 0.08, y + height + 0.41)
        self.rect(METAL1, centres[0] - 0.2, y + height + 0.2, centres[-1] + 0.2, y + height + 0.46)

    # a pin: via1 on its metal1, a metal2 landing, via2 and a metal3 stub up to its track
    def pin(self, row, x, y, net, widen):
        if widen:
            self.rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.square(VIA1, x, y, 0.095)
        self.rect(METAL2, x - 0.1, y - 0.38, x + 0.1, y + 0.38)
        self.square(VIA2, x, y, 0.095)
        level = self.track_y[(row, net)]
        top = level
        partner = pair_of(net)
        if partner and (row, partner) in self.track_y:
            # both nets of a differential pair rise to the higher of their tracks, so a gate stub
            # beside either runs beside the same length of each
            top = max(top, self.track_y[(row, partner)])
        self.rect(METAL3, x - 0.1, y - 0.145, x + 0.1, top + 0.145)
        self.square(VIA2, x, level, 0.095)
        self.metal3.append((x, y - 0.145, top + 0.145, net))

    def cap_bottom(self, row, item):
        return max(self.track_y[(row, net)] for net in item.nets) + 1.2

    # a via stack from a capacitor plate's track up to metal5, and the plate's strap above it
    def drop(self, row, x, net, plate, bottom):
        level = self.track_y[(row, net)]
        self.square(VIA2, x, level, 0.095)
        self.rect(METAL3, x - 0.1, level - 0.38, x + 0.1, level + 0.38)
        self.square(VIA3, x, level, 0.095)
        self.rect(METAL4, x - 0.1, level - 0.38, x + 0.1, level + 0.38)
        self.square(VIA4, x, level, 0.095)
        self.metal3.append((x, level - 0.38, level + 0.38, net))
        self.metal4.append((x, level - 0.38, level + 0.38, net))
        if plate == "top":
            self.square(METAL5, x, level, 0.31)
            self.square(TOPVIA1, x, level, 0.21)
            self.rect(TOPMETAL1, x - 1.0, level - 0.8, x + 1.0, bottom + 3.0)
        else:
            self.rect(METAL5, x - 0.4, level - 0.4, x + 0.4, bottom + 0.6)

    def draw_spines(self):
        for x, first, last, net in self.router.spines:
            levels = [self.track_y[(row, net)] for row, _ in self.floor.rows[first:last + 1]
                      if (row, net) in self.track_y]
            self.rect(METAL3, x - 0.1, min(levels) - 0.145, x + 0.1, max(levels) + 0.145)
            self.metal3.append((x, min(levels) - 0.145, max(levels) + 0.145, net))
            for level in levels:
                self.square(VIA2, x, level, 0.095)

    def draw_tracks(self):
        for row, nets in self.tracks.items():
            for net, (track, left, right) in nets.items():
                level = self.track_y[(row, net)]
                # a supply takes the blank track above it too
                upper = level + TRACK_PITCH + TRACK_WIDTH / 2 if net in SUPPLIES else level + TRACK_WIDTH / 2
                self.rect(METAL2, left, level - TRACK_WIDTH / 2, right, upper)
        for port, row in LABELS.items():
            track, left, right = self.tracks[row][port]
            level = self.track_y[(row, port)]
            middle = snap((left + right) / 2)
            self.rect(METAL2_PIN, middle - 0.1, level - TRACK_WIDTH / 2, middle + 0.1, level + TRACK_WIDTH / 2)
            self.top.add(gdstk.Label(port, (middle, snap(level)), layer=METAL2_PIN[0], texttype=METAL2_PIN[1]))

    def dress(self):
        # wells, one a run of neighbours on the same supply, each with its own ntap
        for row, placed in self.floor.rows:
            y, height = self.row_y[row]
            run = []
            for item in placed + [None]:
                if item is not None and item.well and run and run[-1].well == item.well:
                    run.append(item)
                    continue
                if run:
                    if not any(r.master.kind == "ntap1" for r in run):
                        sys.exit(f"a {run[0].well} well in row {row} holds no ntap")
                    x0 = run[0].x
                    x1 = run[-1].x + run[-1].master.width
                    top = max(r.master.height for r in run)
                    self.rect(NWELL, x0 - WELL_MARGIN, y - WELL_MARGIN, x1 + WELL_MARGIN, y + top + WELL_MARGIN)
                run = [item] if item is not None and item.well else []

        # one thick-oxide region over every transistor row
        rows = [(row, placed) for row, placed in self.floor.rows
                if any(item.master.kind in ("n", "p") for item in placed)]
        x0 = min(item.x for _, placed in rows for item in placed if not item.overlay)
        x1 = max(item.x + item.master.width for _, placed in rows for item in placed if not item.overlay)
        y0 = self.row_y[rows[0][0]][0]
        last = self.row_y[rows[-1][0]]
        self.rect(THICKGATEOX, x0 - 1.5, y0 - 1.5, x1 + 1.5, last[0] + last[1] + 0.5)

    def check(self):
        caps = [(row, item) for row, placed in self.floor.rows for item in placed if item.overlay]
        for row, cap in caps:
            bottom = self.cap_bottom(row, cap)
            box = (cap.x, bottom, cap.x + cap.master.width, bottom + cap.master.height)
            for other, placed in self.floor.rows:
                y, _ = self.row_y[other]
                for item in placed:
                    if not item.overlay and item.x < box[2] and box[0] < item.x + item.master.width \
                            and y < box[3] and box[1] < y + item.master.height:
                        sys.exit(f"{cap.name} covers {item.name} in row {other}")
        check_spacing(self.metal3, "metal3")
        check_spacing(self.metal4, "metal4")
        for row, nets in self.tracks.items():
            lines = {}
            for net, (track, left, right) in nets.items():
                for slot in range(track, track + (2 if net in SUPPLIES else 1)):
                    lines.setdefault(slot, []).append((left, right, net))
            for spans in lines.values():
                spans.sort()
                for first, second in zip(spans, spans[1:]):
                    if second[0] < first[1] + 0.21:
                        sys.exit(f"metal2 above {row}: {first[2]} meets {second[2]}")


def check_spacing(wires, layer):
    wires = sorted(wires)
    for index, (x, y0, y1, net) in enumerate(wires):
        for other in wires[index + 1:]:
            if other[0] - x >= 0.41:
                break
            if other[3] == net and abs(other[0] - x) < 1e-6:
                continue
            if other[1] < y1 + 0.21 and y0 < other[2] + 0.21:
                sys.exit(f"{layer}: {net} at {x:.3f} meets {other[3]} at {other[0]:.3f}")


def build(folder, cells_folder=CELLS):
    devices = flatten(read_cells(cells_folder))
    floor = Floor(units(devices), folder)
    router = Router(floor)
    router.route()
    tracks, counts = assign_tracks(floor, router)
    drawing = Drawing(floor, router, tracks, counts)
    drawing.levels()
    drawing.draw_devices()
    drawing.draw_spines()
    drawing.draw_tracks()
    drawing.dress()
    drawing.check()
    return drawing


def main():
    parser = argparse.ArgumentParser(description="Draws fillin_core from its schematic with the kit's PCells.")
    parser.add_argument("--out", type=Path, metavar="FOLDER",
                        help="folder for fillin_core.gds and its device cells "
                             "(default build/gds, with the device cells in build/layout/devices)")
    parser.add_argument("--cells", type=Path, default=CELLS, metavar="FOLDER",
                        help="folder of the schematic cells (default cells/)")
    options = parser.parse_args()
    output, folder = OUTPUT, DEVICE_DIR
    if options.out:
        output, folder = options.out / "fillin_core.gds", options.out / "devices"

    drawing = build(folder, options.cells)
    output.parent.mkdir(parents=True, exist_ok=True)
    # a fixed date keeps the file the same from run to run
    drawing.library.write_gds(str(output), timestamp=datetime.datetime(2026, 1, 1))
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    print(f"fillin_core {x1 - x0:.2f} x {y1 - y0:.2f} um, {len(drawing.top.references)} devices")


if __name__ == "__main__":
    main()
