import argparse
import datetime
import json
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
DEVICE_DIR = ROOT / "build" / "layout" / "devices"
OUTPUT = ROOT / "build" / "gds" / "fillin_core.gds"
SCRATCH = ROOT / "build" / "layout"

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
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.2
WELL_MARGIN = 0.62     # NW.a enclosure of p+ activ and ntap

# devices
# name: (kind, w, l, ng, nets); a mos lists drain, gate, source; its bulk is vss
# for nmos and the well of its row segment for pmos

AUX = {
    "mb": ("n", 1.5, 8, 1, "ib ib vss"),
    "mbt": ("n", 1.5, 8, 1, "pt ib vss"),
    "mbp": ("n", 0.75, 8, 1, "pc ib vss"),
    "mpt": ("p", 2, 4, 1, "pt pt vdd"),
    "mpc": ("p", 0.5, 12, 1, "pc pc vdd"),
    "mbn": ("p", 1, 4, 1, "nc pt vdd"),
    "mnc": ("n", 0.5, 20, 1, "nc nc vss"),
    "mbr": ("p", 1, 4, 1, "vr pt vdd"),
    "mr1": ("n", 4, 1, 2, "vr vr vr1"),
    "mr2": ("n", 4, 1, 2, "vr1 vr1 vss"),
    "mt": ("p", 10, 4, 2, "tail pt vdd"),
    # the input pair, each side as two units of the interleaved rows
    "m1a": ("p", 20, 0.5, 4, "foldn inp tail"),
    "m1b": ("p", 20, 0.5, 4, "foldn inp tail"),
    "m2a": ("p", 20, 0.5, 4, "foldp inn tail"),
    "m2b": ("p", 20, 0.5, 4, "foldp inn tail"),
    "m3": ("n", 6, 8, 2, "foldn ib vss"),
    "m4": ("n", 6, 8, 2, "foldp ib vss"),
    "m5": ("n", 4, 1, 2, "outn nc foldn"),
    "m6": ("n", 4, 1, 2, "outp nc foldp"),
    "m7": ("p", 4, 1, 2, "outn pc topn"),
    "m8": ("p", 4, 1, 2, "outp pc topp"),
    "m9": ("p", 6, 4, 2, "topn cm vdd"),
    "m10": ("p", 6, 4, 2, "topp cm vdd"),
    "mct": ("n", 1.5, 8, 1, "ct ib vss"),
    "m11a": ("n", 2, 1, 2, "sx senp ct"),
    "m11b": ("n", 2, 1, 2, "sx senn ct"),
    "m12": ("n", 4, 1, 4, "cm vr ct"),
    "m13": ("p", 2, 4, 1, "cm cm vdd"),
    "m14": ("p", 2, 4, 1, "sx sx vdd"),
}

CHOPPER = {
    "s1": ("n", 1, 0.45, 1, "ap straight bp"),
    "s2": ("n", 1, 0.45, 1, "an straight bn"),
    "s3": ("n", 1, 0.45, 1, "ap cross bn"),
    "s4": ("n", 1, 0.45, 1, "an cross bp"),
}

DRIVER = {
    "i1p": ("p", 2, 0.45, 1, "inb in vlogic"),
    "i1n": ("n", 1, 0.45, 1, "inb in vss"),
    "l1": ("n", 4, 0.45, 2, "lb in vss"),
    "l2": ("n", 4, 0.45, 2, "lt inb vss"),
    "l3": ("p", 0.5, 1, 1, "lb lt vdd"),
    "l4": ("p", 0.5, 1, 1, "lt lb vdd"),
    "na1": ("p", 2, 0.45, 1, "na1 lb vdd"),
    "na2": ("p", 2, 0.45, 1, "na fbb na1"),
    "na3": ("n", 1, 0.45, 1, "na lb vss"),
    "na4": ("n", 1, 0.45, 1, "na fbb vss"),
    "ia1p": ("p", 2, 0.45, 1, "pab na vdd"),
    "ia1n": ("n", 1, 0.45, 1, "pab na vss"),
    "ia2p": ("p", 4, 0.45, 2, "pa pab vdd"),
    "ia2n": ("n", 2, 0.45, 1, "pa pab vss"),
    "nb1": ("p", 2, 0.45, 1, "nb1 lt vdd"),
    "nb2": ("p", 2, 0.45, 1, "nb fba nb1"),
    "nb3": ("n", 1, 0.45, 1, "nb lt vss"),
    "nb4": ("n", 1, 0.45, 1, "nb fba vss"),
    "ib1p": ("p", 2, 0.45, 1, "pbb nb vdd"),
    "ib1n": ("n", 1, 0.45, 1, "pbb nb vss"),
    "ib2p": ("p", 4, 0.45, 2, "pb pbb vdd"),
    "ib2n": ("n", 2, 0.45, 1, "pb pbb vss"),
    "da1p": ("p", 1, 5, 1, "da1 pa vdd"),
    "da1n": ("n", 0.5, 10, 1, "da1 pa vss"),
    "da2p": ("p", 0.5, 5, 1, "fba da1 vdd"),
    "da2n": ("n", 1, 10, 1, "fba da1 vss"),
    "db1p": ("p", 1, 5, 1, "db1 pb vdd"),
    "db1n": ("n", 0.5, 10, 1, "db1 pb vss"),
    "db2p": ("p", 0.5, 5, 1, "fbb db1 vdd"),
    "db2n": ("n", 1, 10, 1, "fbb db1 vss"),
}

MUX = {
    "s1p": ("n", 2, 0.45, 1, "c1p s1 intp"),
    "s1n": ("n", 2, 0.45, 1, "c1n s1 intn"),
    "d1p": ("n", 2, 0.45, 1, "c1p s2 d1p"),
    "d1n": ("n", 2, 0.45, 1, "c1n s2 d1n"),
    "s2p": ("n", 2, 0.45, 1, "c2p s2 intp"),
    "s2n": ("n", 2, 0.45, 1, "c2n s2 intn"),
    "d2p": ("n", 2, 0.45, 1, "c2p s1 d2p"),
    "d2n": ("n", 2, 0.45, 1, "c2n s1 d2n"),
    "r1p": ("rppd", 1, 78, 0, "m1 d1p"),
    "r1n": ("rppd", 1, 78, 0, "m1 d1n"),
    "r2p": ("rppd", 1, 78, 0, "d2p m2"),
    "r2n": ("rppd", 1, 78, 0, "d2n m2"),
}

# port maps of the instances in fillin_core
CHANNEL_PORTS = {
    1: {"inp": "a1p", "inn": "a1n", "senp": "o1p", "senn": "o1n", "outp": "o1p", "outn": "o1n", "ib": "ib1"},
    2: {"inp": "a2p", "inn": "a2n", "senp": "o2p", "senn": "o2n", "outp": "o2p", "outn": "o2n", "ib": "ib2"},
}
CHOPPER_PORTS = {
    "ci1": {"ap": "inp", "an": "inn", "bp": "a1p", "bn": "a1n", "straight": "p1s", "cross": "p1x"},
    "co1": {"ap": "o1p", "an": "o1n", "bp": "c1p", "bn": "c1n", "straight": "p1xb", "cross": "p1sb"},
    "ci2": {"ap": "inp", "an": "inn", "bp": "a2p", "bn": "a2n", "straight": "p2s", "cross": "p2x"},
    "co2": {"ap": "o2p", "an": "o2n", "bp": "c2p", "bn": "c2n", "straight": "p2xb", "cross": "p2sb"},
}
DRIVER_PORTS = {
    "d1": {"in": "ch1", "pa": "p1s", "pab": "p1sb", "pb": "p1x", "pbb": "p1xb"},
    "d2": {"in": "ch2", "pa": "p2s", "pab": "p2sb", "pb": "p2x", "pbb": "p2xb"},
    "ds": {"in": "sel", "pa": "s2", "pab": "s2b", "pb": "s1", "pbb": "s1b"},
}
SUPPLIES = {"vdd", "vss", "vlogic"}


def instance_devices(prefix, cell, ports):
    devices = {}
    for name, (kind, w, l, ng, nets) in cell.items():
        mapped = []
        for net in nets.split():
            if net in ports:
                mapped.append(ports[net])
            elif net in SUPPLIES:
                mapped.append(net)
            else:
                mapped.append(f"{prefix}.{net}")
        devices[f"{prefix}.{name}"] = (kind, w, l, ng, mapped)
    return devices


DEVICES = {}
for channel in (1, 2):
    DEVICES.update(instance_devices(f"a{channel}", AUX, CHANNEL_PORTS[channel]))
for chopper, ports in CHOPPER_PORTS.items():
    DEVICES.update(instance_devices(chopper, CHOPPER, ports))
for driver, ports in DRIVER_PORTS.items():
    DEVICES.update(instance_devices(driver, DRIVER, ports))
for name, (kind, w, l, ng, nets) in MUX.items():
    DEVICES[f"mux.{name}"] = (kind, w, l, ng, nets.split())

# dummies at the ends of the input pair rows, gate, source and drain on vdd
for side in ("l1", "r1", "l2", "r2"):
    DEVICES[f"dummy.{side}"] = ("p", 5, 0.5, 1, ["vdd", "vdd", "vdd"])

# placement
# row: (name, [(x, devices)]) from the bottom up, x the left edge of the group;
# a group whose names hold {c} is drawn for channel 1 at x and mirrored about
# the axis for channel 2; "ntap"/"ptap" place a well or substrate contact

ROWS = [
    ("res_a", [(-84.0, ["mux.r1p"]), (5.14, ["mux.r2p"])]),
    ("res_b", [(-84.0, ["mux.r1n"]), (5.14, ["mux.r2n"])]),
    ("nmux", [
        (-49.9, ["ptap", "a{c}.m5", "a{c}.m6", "ptap", "a{c}.mnc", "ptap"]),
        (-9.02, ["mux.s1p", "mux.s1n", "mux.d1p", "mux.d1n", "ptap", "mux.d2n", "mux.d2p", "mux.s2n", "mux.s2p"]),
    ]),
    ("nsink", [
        (-58.0, ["ptap", "a{c}.m3", "a{c}.m4", "ptap", "a{c}.m11a", "a{c}.m11b", "a{c}.m12", "ptap"]),
    ]),
    ("nbias", [
        (-60.0, ["ptap", "a{c}.mb", "a{c}.mbt", "a{c}.mbp", "a{c}.mct", "ptap", "a{c}.mr1", "a{c}.mr2", "ptap"]),
    ]),
    ("pair1", [
        (-26.0, ["ptap", "ci{c}.s1", "ci{c}.s2", "ci{c}.s3", "ci{c}.s4"]),
        (-13.32, ["ntap", "dummy.l1", "a1.m1a", "a1.m2a", "~a2.m2a", "~a2.m1a", "~dummy.r1", "ntap"]),
    ]),
    ("pair2", [
        (-26.0, ["ptap", "co{c}.s1", "co{c}.s2", "co{c}.s3", "co{c}.s4"]),
        (-13.32, ["ntap", "dummy.l2", "a2.m1b", "a2.m2b", "~a1.m2b", "~a1.m1b", "~dummy.r2", "ntap"]),
    ]),
    ("pload", [
        (-50.0, ["ntap", "a{c}.mt", "a{c}.m9", "ntap", "a{c}.m7", "a{c}.m8", "a{c}.m10", "ntap"]),
    ]),
    ("pbias", [
        (-50.0, ["ntap", "a{c}.mpt", "a{c}.mpc", "a{c}.mbn", "ntap", "a{c}.mbr", "a{c}.m13", "a{c}.m14", "ntap"]),
    ]),
    ("drv_n", [
        (-80.0, ["ptap", "d{c}.i1n", "d{c}.l1", "d{c}.l2", "d{c}.na3", "d{c}.na4", "d{c}.ia1n", "d{c}.ia2n",
                 "d{c}.nb3", "d{c}.nb4", "d{c}.ib1n", "d{c}.ib2n", "ptap"]),
        (-14.05, ["ptap", "ds.i1n", "ds.l1", "ds.l2", "ds.na3", "ds.na4", "ds.ia1n", "ds.ia2n",
                  "ds.nb3", "ds.nb4", "ds.ib1n", "ds.ib2n", "ptap"]),
    ]),
    ("drv_nd", [
        (-80.0, ["ptap", "d{c}.da1n", "d{c}.da2n", "ptap", "d{c}.db1n", "d{c}.db2n", "ptap"]),
        (-25.86, ["ptap", "ds.da1n", "ds.da2n", "ptap", "ds.db1n", "ds.db2n", "ptap"]),
    ]),
    ("drv_p", [
        (-80.0, ["ntap", "d{c}.l3", "d{c}.l4", "d{c}.na1", "d{c}.na2", "d{c}.ia1p", "d{c}.ia2p",
                 "d{c}.nb1", "d{c}.nb2", "d{c}.ib1p", "d{c}.ib2p", "ntap"]),
        (-42.0, ["vlogic:ntap", "d{c}.i1p"]),
        (-25.86, ["ntap", "ds.l3", "ds.l4", "ds.na1", "ds.na2", "ds.ia1p", "ds.ia2p",
                  "ds.nb1", "ds.nb2", "ds.ib1p", "ds.ib2p", "ntap"]),
        (12.0, ["vlogic:ntap", "ds.i1p"]),
    ]),
    ("drv_pd", [
        (-80.0, ["ntap", "d{c}.da1p", "d{c}.da2p", "d{c}.db1p", "d{c}.db2p", "ntap"]),
        (-25.86, ["ntap", "ds.da1p", "ds.da2p", "ds.db1p", "ds.db2p", "ntap"]),
    ]),
]

# the dummy centre capacitors, lower left corner of the mim, over the
# resistor rows; their plates reach the wiring through the drops below
CAPS = [("mux.cm1", "m1", -66.0), ("mux.cm2", "m2", 40.0)]
CAP_SIZE = 26.0

# wiring
# CHANNELS: the metal2 tracks above each row, bottom up, each a list of nets
# that share it side by side; every pin of the row drops a metal3 stub onto
# its net's track. SPINES: metal3 verticals (net, x, rows) that land on the
# net's track in each listed row's channel. DROPS: the capacitor plates'
# via stacks (capacitor, plate, x, row) onto their net's track. EXTENTS:
# tracks drawn past their reach; intp and intn span the whole multiplexer,
# so that every selector stub crosses both alike.

CHANNELS = {
    "res_a": [
        "m1 d1p d2p m2",
    ],
    "res_b": [
        "m1 d1n d2n m2",
        "vss",
        "",
    ],
    "nmux": [
        "s2",
        "s1",
        "vss",
        "",
        "a1.foldn intp a2.foldn",
        "a1.nc intn a2.nc",
        "o1n c1n c2n o2n",
        "a1.foldp d1p d2p a2.foldp",
        "o1p d1n d2n o2p",
        "c1p c2p",
    ],
    "nsink": [
        "ib1 a1.foldp a1.ct a2.ct a2.foldp ib2",
        "a1.foldn a2.foldn",
        "a1.sx a2.sx",
        "a1.vr a2.vr",
        "a1.cm a2.cm",
        "o1p o2p",
        "o1n o2n",
        "vss",
        "",
    ],
    "nbias": [
        "ib1 a1.ct a2.ct ib2",
        "a1.vr a2.vr",
        "a1.pt a1.pc a1.vr1 a2.vr1 a2.pc a2.pt",
        "vss",
        "",
    ],
    "pair1": [
        "a1p a2p",
        "a1.foldp a2.foldp",
        "a1n a2n",
        "a1.foldn a2.foldn",
        "a1.tail a2.tail",
        "",
        "inp",
        "",
        "inn",
        "",
        "vdd",
        "",
        "vss",
        "",
        "p1s p2s",
        "p1x p2x",
    ],
    "pair2": [
        "c1p a1p c2p",
        "o1p a2p o2p",
        "o1n a1n o2n",
        "c1n a1.foldn c2n",
        "a1.foldp",
        "a2.foldp",
        "a2.foldn",
        "a2n",
        "a2.tail",
        "a1.tail",
        "vdd",
        "",
        "vss",
        "",
        "p1sb p2sb",
        "p1xb p2xb",
    ],
    "pload": [
        "a1.pt a1.pc a2.pc a2.pt",
        "a1.tail a2.tail",
        "a1.cm a2.cm",
        "o1p o2p",
        "a1.topn a1.topp a2.topp a2.topn",
        "o1n o2n",
        "vdd",
        "",
    ],
    "pbias": [
        "a1.pt a2.pt",
        "a1.nc a2.nc",
        "a1.sx a2.sx",
        "a1.vr a2.vr",
        "a1.pc a2.pc",
        "a1.cm a2.cm",
        "vdd",
        "",
    ],
    "drv_n": [
        "vss",
        "",
        "d1.lt d1.fba p1xb s2 ds.nb s1 p2xb d2.fba d2.lt",
        "d1.lb d1.fbb sel ds.na s1b d2.fbb d2.lb",
        "d1.inb d1.na p1x ds.lb ds.fbb p2x d2.na d2.inb",
        "ch1 p1sb d1.nb ds.lt d2.nb p2sb ch2",
        "p1s ds.inb s2b p2s",
        "ds.fba",
    ],
    "drv_nd": [
        "vss",
        "",
        "p1s d1.fba d1.fbb ds.da1 ds.fba ds.fbb d2.fbb d2.fba p2s",
        "d1.da1 p1x d1.db1 s2 s1 d2.db1 p2x d2.da1",
        "ds.db1",
    ],
    "drv_p": [
        "vdd",
        "",
        "vlogic",
        "",
        "d1.lt d1.fba p1xb s2 ds.nb1 s1 p2xb d2.fba d2.lt",
        "d1.lb d1.fbb ds.lt ds.inb d2.fbb d2.lb",
        "d1.inb ds.lb ds.fbb d2.inb",
        "ch1 sel ch2",
        "d1.na1 d1.na p1x ds.na1 ds.na p2x d2.na d2.na1",
        "p1sb d1.nb s2b d2.nb p2sb",
        "p1s d1.nb1 ds.fba d2.nb1 p2s",
        "ds.nb",
        "s1b",
    ],
    "drv_pd": [
        "vdd",
        "",
        "p1s p1x s2 ds.da1 s1 p2x p2s",
        "d1.da1 d1.fba d1.fbb ds.fba d2.fbb d2.fba d2.da1",
        "d1.db1 ds.db1 d2.db1",
        "ds.fbb",
    ],
}
SPINES = [
    ("vss", -26.8, ['res_b', 'nmux', 'nsink', 'nbias', 'pair1', 'pair2', 'drv_n', 'drv_nd']),
    ("vss", 26.8, ['res_b', 'nmux', 'nsink', 'nbias', 'pair1', 'pair2', 'drv_n', 'drv_nd']),
    ("vdd", -27.85, ['pair1', 'pair2', 'pload', 'pbias', 'drv_p', 'drv_pd']),
    ("vdd", 27.85, ['pair1', 'pair2', 'pload', 'pbias', 'drv_p', 'drv_pd']),
    ("p1s", -63.88, ['pair1', 'drv_n', 'drv_nd', 'drv_p', 'drv_pd']),
    ("p2s", 63.88, ['pair1', 'drv_n', 'drv_nd', 'drv_p', 'drv_pd']),
    ("p1x", -46.8, ['pair1', 'drv_n', 'drv_nd', 'drv_p', 'drv_pd']),
    ("p2x", 46.8, ['pair1', 'drv_n', 'drv_nd', 'drv_p', 'drv_pd']),
    ("s1", 30.915, ['nmux', 'drv_n', 'drv_nd', 'drv_p', 'drv_pd']),
    ("s2", -30.915, ['nmux', 'drv_n', 'drv_nd', 'drv_p', 'drv_pd']),
    ("a1.foldn", -18.21, ['nmux', 'nsink', 'pair1', 'pair2']),
    ("a2.foldn", 18.21, ['nmux', 'nsink', 'pair1', 'pair2']),
    ("a1.foldp", -22.19, ['nmux', 'nsink', 'pair1', 'pair2']),
    ("a2.foldp", 22.19, ['nmux', 'nsink', 'pair1', 'pair2']),
    ("d1.fba", -59.635, ['drv_n', 'drv_nd', 'drv_p', 'drv_pd']),
    ("d2.fba", 59.635, ['drv_n', 'drv_nd', 'drv_p', 'drv_pd']),
    ("d1.fbb", -51.93, ['drv_n', 'drv_nd', 'drv_p', 'drv_pd']),
    ("d2.fbb", 51.93, ['drv_n', 'drv_nd', 'drv_p', 'drv_pd']),
    ("ds.fba", 3.85, ['drv_n', 'drv_nd', 'drv_p', 'drv_pd']),
    ("ds.fbb", 5.96, ['drv_n', 'drv_nd', 'drv_p', 'drv_pd']),
    ("o1n", -32.94, ['nmux', 'nsink', 'pair2', 'pload']),
    ("o2n", 32.94, ['nmux', 'nsink', 'pair2', 'pload']),
    ("o1p", -34.79, ['nmux', 'nsink', 'pair2', 'pload']),
    ("o2p", 34.79, ['nmux', 'nsink', 'pair2', 'pload']),
    ("a1.cm", -36.45, ['nsink', 'pload', 'pbias']),
    ("a2.cm", 36.45, ['nsink', 'pload', 'pbias']),
    ("a1.pc", -37.29, ['nbias', 'pload', 'pbias']),
    ("a2.pc", 37.29, ['nbias', 'pload', 'pbias']),
    ("a1.pt", -40.29, ['nbias', 'pload', 'pbias']),
    ("a2.pt", 40.29, ['nbias', 'pload', 'pbias']),
    ("a1.tail", -4.65, ['pair1', 'pair2', 'pload']),
    ("a2.tail", 4.65, ['pair1', 'pair2', 'pload']),
    ("a1.vr", -41.1, ['nsink', 'nbias', 'pbias']),
    ("a2.vr", 41.1, ['nsink', 'nbias', 'pbias']),
    ("p1sb", -61.845, ['pair2', 'drv_n', 'drv_p']),
    ("p2sb", 61.845, ['pair2', 'drv_n', 'drv_p']),
    ("p1xb", -52.975, ['pair2', 'drv_n', 'drv_p']),
    ("p2xb", 52.975, ['pair2', 'drv_n', 'drv_p']),
    ("a1.ct", -7.76, ['nsink', 'nbias']),
    ("a2.ct", 7.76, ['nsink', 'nbias']),
    ("a1.nc", -44.49, ['nmux', 'pbias']),
    ("a2.nc", 44.49, ['nmux', 'pbias']),
    ("a1.sx", -42.66, ['nsink', 'pbias']),
    ("a2.sx", 42.66, ['nsink', 'pbias']),
    ("a1n", -9.48, ['pair1', 'pair2']),
    ("a2n", 9.48, ['pair1', 'pair2']),
    ("a1p", -11.65, ['pair1', 'pair2']),
    ("a2p", 11.65, ['pair1', 'pair2']),
    ("c1n", -25.96, ['nmux', 'pair2']),
    ("c2n", 25.96, ['nmux', 'pair2']),
    ("c1p", -35.59, ['nmux', 'pair2']),
    ("c2p", 35.59, ['nmux', 'pair2']),
    ("ch1", -73.305, ['drv_n', 'drv_p']),
    ("ch2", 73.305, ['drv_n', 'drv_p']),
    ("d1.da1", -66.92, ['drv_nd', 'drv_pd']),
    ("d2.da1", 66.92, ['drv_nd', 'drv_pd']),
    ("d1.db1", -42.61, ['drv_nd', 'drv_pd']),
    ("d2.db1", 42.61, ['drv_nd', 'drv_pd']),
    ("d1.inb", -78.345, ['drv_n', 'drv_p']),
    ("d2.inb", 78.345, ['drv_n', 'drv_p']),
    ("d1.lb", -79.98, ['drv_n', 'drv_p']),
    ("d2.lb", 79.98, ['drv_n', 'drv_p']),
    ("d1.lt", -80.83, ['drv_n', 'drv_p']),
    ("d2.lt", 80.83, ['drv_n', 'drv_p']),
    ("d1.na", -57.565, ['drv_n', 'drv_p']),
    ("d2.na", 57.565, ['drv_n', 'drv_p']),
    ("d1.nb", -51.115, ['drv_n', 'drv_p']),
    ("d2.nb", 51.115, ['drv_n', 'drv_p']),
    ("d1n", -2.98, ['res_b', 'nmux']),
    ("d2n", 2.98, ['res_b', 'nmux']),
    ("d1p", -7.21, ['res_a', 'nmux']),
    ("d2p", 7.21, ['res_a', 'nmux']),
    ("ds.da1", -12.78, ['drv_nd', 'drv_pd']),
    ("ds.db1", 11.53, ['drv_nd', 'drv_pd']),
    ("ds.inb", -7.345, ['drv_n', 'drv_p']),
    ("ds.lb", -17.035, ['drv_n', 'drv_p']),
    ("ds.lt", -14.585, ['drv_n', 'drv_p']),
    ("ds.na", 8.13, ['drv_n', 'drv_p']),
    ("ds.nb", 10.25, ['drv_n', 'drv_p']),
    ("ib1", -43.48, ['nsink', 'nbias']),
    ("ib2", 43.48, ['nsink', 'nbias']),
    ("m1", -83.17, ['res_a', 'res_b']),
    ("m2", 83.17, ['res_a', 'res_b']),
    ("s1b", 15.46, ['drv_n', 'drv_p']),
    ("s2b", 16.29, ['drv_n', 'drv_p']),
    ("sel", -19.005, ['drv_n', 'drv_p']),
]
DROPS = [
    ('mux.cm1', 'top', -60.0, 'res_b'),
    ('mux.cm1', 'bottom', -56.0, 'res_b'),
    ('mux.cm2', 'top', 60.0, 'res_b'),
    ('mux.cm2', 'bottom', 56.0, 'res_b'),
]
LABELS = {
    "inp": "pair1",
    "inn": "pair1",
    "ch1": "drv_n",
    "ch2": "drv_n",
    "sel": "drv_n",
    "intp": "nmux",
    "intn": "nmux",
    "ib1": "nbias",
    "ib2": "nbias",
    "vdd": "pair1",
    "vlogic": "drv_p",
    "vss": "nmux",
}
EXTENTS = {
    ("nmux", "intn"): (-9.0, 9.0),
    ("nmux", "intp"): (-9.0, 9.0),
}




def snap(value):
    return round(value / GRID) * GRID


def size(value):
    return f"{value:g}u"


def pcell_of(kind, w, l, ng):
    if kind in ("n", "p"):
        cell = "nmosHV" if kind == "n" else "pmosHV"
        return cell, {"w": size(w), "l": size(l), "ng": str(ng)}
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


def generate(kind, w, l, ng, devices):
    cell, params = pcell_of(kind, w, l, ng)
    key = f"{cell}_w{w:g}_l{l:g}_ng{ng}"
    path = devices / f"{key}.gds"
    if not path.exists():
        python = os.environ.get("PYTHON_EXE")
        if not python:
            sys.exit("PYTHON_EXE must name a python with the klayout module")
        devices.mkdir(parents=True, exist_ok=True)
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
    def __init__(self, kind, w, l, ng, devices):
        key, path = generate(kind, w, l, ng, devices)
        library = gdstk.read_gds(str(path))
        cell = next(c for c in library.cells if c.name == "device")
        cell.name = key
        for label in list(cell.labels):
            cell.remove(label)
        self.cell = cell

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


class Layout:
    def __init__(self, devices):
        self.devices = devices
        self.library = gdstk.Library("fillin_core", unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell("fillin_core")
        self.masters = {}
        self.pins = {}        # row: [(x, y, net)]
        self.rows = {}        # row: (y, top)
        self.extent = {}      # row: (x0, x1)
        self.wells = []       # (net, x0, y0, x1, y1)
        self.mos_rows = []

    def rect(self, layer, x0, y0, x1, y1):
        self.top.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def master(self, kind, w, l, ng):
        key = (kind, w, l, ng)
        if key not in self.masters:
            self.masters[key] = Master(kind, w, l, ng, self.devices)
            self.library.add(self.masters[key].cell)
        return self.masters[key]

    # a pin: via1 on its metal1, a metal2 landing and via2 under the stub
    def pin(self, row, x, y, net, widen=True):
        if widen:
            self.rect(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.square(VIA1, x, y, 0.095)
        self.rect(METAL2, x - 0.1, y - 0.38, x + 0.1, y + 0.38)
        self.square(VIA2, x, y, 0.095)
        self.pins[row].append((x, y, net))

    def place_mos(self, row, name, x, y, flip):
        kind, w, l, ng, nets = DEVICES[name]
        drain, gate, source = nets
        master = self.master(kind, w, l, ng)
        width, height = master.width, master.height
        if flip:
            self.top.add(gdstk.Reference(master.cell, (snap(x + width), snap(y)), rotation=math.pi, x_reflection=True))
        else:
            self.top.add(gdstk.Reference(master.cell, (snap(x), snap(y))))

        def at(local):
            return x + (width - local if flip else local)

        # gate strap across the fingers, contacted above the activ
        edges = [at(edge) for poly in master.polys for edge in poly]
        left, right = min(edges), max(edges)
        self.rect(GATPOLY, left, y + height + 0.18, right, y + height + 0.48)
        centres = sorted(at((p[0] + p[1]) / 2) for p in master.polys)
        for centre in centres:
            self.rect(CONT, centre - 0.08, y + height + 0.25, centre + 0.08, y + height + 0.41)
        self.rect(METAL1, centres[0] - 0.2, y + height + 0.2, centres[-1] + 0.2, y + height + 0.46)
        gate_x = at((master.polys[0][0] + master.polys[0][1]) / 2)
        self.pin(row, gate_x, y + height + 0.33, gate, widen=False)
        for index, strip in enumerate(master.strips):
            self.pin(row, at(strip), y + height / 2, source if index % 2 == 0 else drain)
        return width, height

    def place_tap(self, row, kind, net, x, y):
        master = self.master(kind, 1, 1, 0)
        self.top.add(gdstk.Reference(master.cell, (snap(x), snap(y))))
        self.pin(row, x + 0.5, y + 0.5, net, widen=False)
        return 1.0, 1.0

    def place_rppd(self, row, name, x, y):
        kind, w, l, ng, nets = DEVICES[name]
        master = self.master("rppd", w, l, 0)
        origin = x + master.span[1]
        self.top.add(gdstk.Reference(master.cell, (snap(origin), snap(y)), rotation=math.pi / 2))
        ends = sorted(origin - py for py, px in master.pads)
        for end, net in zip(ends, nets):
            self.pin(row, end, y + master.pads[0][1], net, widen=False)
        return master.width, master.height


# channel 2 mirrors the channel 1 group before it
def expand(rows):
    result = []
    for row, groups in rows:
        placed = []
        for x, entries in groups:
            if any("{c}" in entry for entry in entries):
                placed.append((x, False, [e.replace("{c}", "1") for e in entries]))
                placed.append((None, True, [e.replace("{c}", "2") for e in entries]))
            else:
                placed.append((x, False, list(entries)))
        result.append((row, placed))
    return result


def entry_width(layout, entry):
    entry = entry.lstrip("~")
    if entry.endswith("tap"):
        return 1.0
    kind, w, l, ng, nets = DEVICES[entry]
    if kind == "rppd":
        return layout.master("rppd", w, l, 0).width
    return layout.master(kind, w, l, ng).width


def well_of(entry):
    if entry.endswith("ntap"):
        return entry.split(":")[0] if ":" in entry else "vdd"
    if entry.endswith("ptap"):
        return None
    kind, w, l, ng, nets = DEVICES[entry]
    if kind != "p":
        return None
    return "vlogic" if nets[2] == "vlogic" else "vdd"


def draw(devices):
    layout = Layout(devices)
    track_y = {}
    y = 0.0
    for row, groups in expand(ROWS):
        layout.pins[row] = []
        heights = []
        has_well = False
        for x, flip, entries in groups:
            widths = [entry_width(layout, e) for e in entries]
            total = sum(widths) + GAP * (len(entries) - 1)
            if flip:
                x = -(mirror_of + total)
                entries, widths = entries[::-1], widths[::-1]
            else:
                mirror_of = x
            cursor = x
            segment = None
            for entry, width in zip(entries, widths):
                turned = flip or entry.startswith("~")
                entry = entry.lstrip("~")
                well = well_of(entry)
                if entry.endswith("tap"):
                    kind = "ntap1" if entry.endswith("ntap") else "ptap1"
                    _, height = layout.place_tap(row, kind, well if well else "vss", cursor, y)
                elif DEVICES[entry][0] == "rppd":
                    _, height = layout.place_rppd(row, entry, cursor, y)
                else:
                    _, height = layout.place_mos(row, entry, cursor, y, turned)
                    if row not in layout.mos_rows:
                        layout.mos_rows.append(row)
                heights.append(height)
                if segment and segment[0] != well:
                    layout.wells.append((segment[0], segment[1], y, segment[2], y + segment[3]))
                    segment = None
                if well:
                    has_well = True
                    if segment:
                        segment[2] = cursor + width
                        segment[3] = max(segment[3], height)
                    else:
                        segment = [well, cursor, cursor + width, height]
                cursor += width + GAP
            if segment:
                layout.wells.append((segment[0], segment[1], y, segment[2], y + segment[3]))
            layout.extent.setdefault(row, []).append((x, cursor - GAP))
        top = y + max(heights) + 0.75
        layout.rows[row] = (y, top)
        tracks = CHANNELS.get(row, [])
        for index, nets in enumerate(tracks):
            for net in nets.split():
                track_y[(row, net)] = top + 0.5 + TRACK_PITCH * index
        y = top + 0.5 + TRACK_PITCH * max(len(tracks) - 1, 0) + (1.8 if has_well else 1.2)
    layout.track_y = track_y
    return layout


def wire(layout):
    track_y = layout.track_y
    reach = {}            # (row, net): x positions on the track
    metal3 = []           # (x, y0, y1, net)
    metal4 = []

    def land(row, net, x):
        if (row, net) not in track_y:
            sys.exit(f"no track for {net} above row {row}")
        reach.setdefault((row, net), []).append(x)
        return track_y[(row, net)]

    # stubs from every pin up to its track
    for row, pins in layout.pins.items():
        for x, y, net in pins:
            top = land(row, net, x)
            layout.rect(METAL3, x - 0.1, y - 0.145, x + 0.1, top + 0.145)
            layout.square(VIA2, x, top, 0.095)
            metal3.append((x, y - 0.145, top + 0.145, net))

    # spines between the channels, clear of every stub in the rows they cross
    for net, x, rows in SPINES:
        levels = [land(row, net, x) for row in rows]
        layout.rect(METAL3, x - 0.1, min(levels) - 0.145, x + 0.1, max(levels) + 0.145)
        metal3.append((x, min(levels) - 0.145, max(levels) + 0.145, net))
        for level in levels:
            layout.square(VIA2, x, level, 0.095)

    # capacitors and the via stacks to their plates
    drops = {}
    for name, plate, x, row in DROPS:
        net = next(c[1] for c in CAPS if c[0] == name) if plate == "top" else "vss"
        level = land(row, net, x)
        drops[(name, plate)] = (x, level)
        layout.square(VIA2, x, level, 0.095)
        layout.rect(METAL3, x - 0.1, level - 0.38, x + 0.1, level + 0.38)
        layout.square(VIA3, x, level, 0.095)
        layout.rect(METAL4, x - 0.1, level - 0.38, x + 0.1, level + 0.38)
        layout.square(VIA4, x, level, 0.095)
        metal3.append((x, level - 0.38, level + 0.38, net))
        metal4.append((x, level - 0.38, level + 0.38, net))
    master = layout.master("cmim", CAP_SIZE, CAP_SIZE, 0)
    for name, net, x in CAPS:
        top_x, top_y = drops[(name, "top")]
        bottom_x, bottom_y = drops[(name, "bottom")]
        bottom = max(top_y, bottom_y) + 1.2
        layout.top.add(gdstk.Reference(master.cell, (snap(x), snap(bottom))))
        layout.square(METAL5, top_x, top_y, 0.31)
        layout.square(TOPVIA1, top_x, top_y, 0.21)
        layout.rect(TOPMETAL1, top_x - 1.0, top_y - 0.8, top_x + 1.0, bottom + 2.0)
        layout.rect(METAL5, bottom_x - 0.4, bottom_y - 0.4, bottom_x + 0.4, bottom)

    # metal2 tracks over the reach of their stubs and spines
    for (row, net), xs in EXTENTS.items():
        reach[(row, net)].extend(xs)
    for (row, net), xs in reach.items():
        level = track_y[(row, net)]
        left, right = min(xs) - 0.15, max(xs) + 0.15
        if right - left < 1.0:
            left, right = (left + right) / 2 - 0.5, (left + right) / 2 + 0.5
        # a supply takes the blank track above it too
        upper = level + TRACK_PITCH + TRACK_WIDTH / 2 if net in SUPPLIES else level + TRACK_WIDTH / 2
        layout.rect(METAL2, left, level - TRACK_WIDTH / 2, right, upper)
        reach[(row, net)] = (left, right)

    for port, row in LABELS.items():
        left, right = reach[(row, port)]
        level = track_y[(row, port)]
        middle = snap((left + right) / 2)
        layout.rect(METAL2_PIN, middle - 0.1, level - TRACK_WIDTH / 2, middle + 0.1, level + TRACK_WIDTH / 2)
        layout.top.add(gdstk.Label(port, (middle, snap(level)), layer=METAL2_PIN[0], texttype=METAL2_PIN[1]))

    check_spacing(metal3, "metal3")
    check_spacing(metal4, "metal4")
    check_tracks(reach, track_y)


def check_spacing(wires, layer):
    wires = sorted(wires)
    for index, (x, y0, y1, net) in enumerate(wires):
        for other in wires[index + 1:]:
            if other[0] - x >= 0.41:
                break
            if other[0] == x and other[3] == net:
                continue
            if other[1] < y1 + 0.21 and y0 < other[2] + 0.21:
                sys.exit(f"{layer}: {net} at {x:.3f} meets {other[3]} at {other[0]:.3f}")


def check_tracks(reach, track_y):
    lines = {}
    for (row, net), (left, right) in reach.items():
        lines.setdefault((row, round(track_y[(row, net)], 3)), []).append((left, right, net))
    for (row, level), spans in lines.items():
        spans.sort()
        for first, second in zip(spans, spans[1:]):
            if second[0] < first[1] + 0.21:
                sys.exit(f"metal2 above {row}: {first[2]} meets {second[2]}")


def dress(layout):
    # wells, each on its own supply through the ntap in it
    for net, x0, y0, x1, y1 in layout.wells:
        layout.rect(NWELL, x0 - WELL_MARGIN, y0 - WELL_MARGIN, x1 + WELL_MARGIN, y1 + WELL_MARGIN)

    # one thick-oxide region over every transistor row
    first, last = layout.mos_rows[0], layout.mos_rows[-1]
    x0 = min(span[0] for row in layout.mos_rows for span in layout.extent[row])
    x1 = max(span[1] for row in layout.mos_rows for span in layout.extent[row])
    layout.rect(THICKGATEOX, x0 - 1.5, layout.rows[first][0] - 1.5, x1 + 1.5, layout.rows[last][1] + 0.5)


def main():
    parser = argparse.ArgumentParser(description="Draws fillin_core from the kit's PCells.")
    parser.add_argument("--out", type=Path, metavar="FOLDER",
                        help="folder for fillin_core.gds and its device cells "
                             "(default build/gds, with the device cells in build/layout/devices)")
    options = parser.parse_args()
    output, devices = OUTPUT, DEVICE_DIR
    if options.out:
        output, devices = options.out / "fillin_core.gds", options.out / "devices"

    layout = draw(devices)
    wire(layout)
    dress(layout)
    output.parent.mkdir(parents=True, exist_ok=True)
    # a fixed date keeps the file the same from run to run
    layout.library.write_gds(str(output), timestamp=datetime.datetime(2026, 1, 1))
    (x0, y0), (x1, y1) = layout.top.bounding_box()
    print(f"fillin_core {x1 - x0:.2f} x {y1 - y0:.2f} um, {len(layout.top.references)} devices")


if __name__ == "__main__":
    main()
