import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT

SUMMARY = re.compile(r"^fillin_core (\d+\.\d+) x (\d+\.\d+) um, (\d+) devices$", re.M)


def build_twice_at_once(folders):
    """Logs of two layout builds run side by side, each into its own folder."""
    builds = [subprocess.Popen([sys.executable, str(ROOT / "layout" / "fillin_core.py"), "--out", str(folder)],
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, text=True)
              for folder in folders]
    logs = [build.communicate()[0] for build in builds]
    for build, log in zip(builds, logs):
        assert build.returncode == 0, log
    return logs


def test_two_layout_builds_at_once(tmp_path):
    python = os.environ.get("PYTHON_EXE")
    assert python and Path(python).is_file(), "PYTHON_EXE must name a python with the klayout module"
    assert Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2").is_dir(), "PDK_ROOT holds no ihp-sg13g2"

    # each build starts from an empty folder, so both generate every pcell; with a shared
    # temporary folder 6 of 8 such pairs failed, so two pairs are run
    for attempt in ("first", "second"):
        folders = [tmp_path / attempt / "one", tmp_path / attempt / "two"]
        logs = build_twice_at_once(folders)
        summaries = [SUMMARY.findall(log) for log in logs]
        assert len(summaries[0]) == 1 and summaries[0] == summaries[1], logs
        assert int(summaries[0][0][2]) > 0
        assert (folders[0] / "fillin_core.gds").read_bytes() == (folders[1] / "fillin_core.gds").read_bytes()


def load_script():
    spec = importlib.util.spec_from_file_location("fillin_core_layout", ROOT / "layout" / "fillin_core.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematic_devices(folder):
    """Every kit device under fillin_core, read apart from the layout script: (kind, w, l, ng, nets) by name."""
    cells = {}
    for path in sorted(Path(folder).glob("*.spice")):
        current = None
        for line in path.read_text().splitlines():
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                current = cells[words[1]] = {"ports": words[2:], "lines": []}
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                current["lines"].append(words)
    kinds = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p", "rppd": "rppd", "cap_cmim": "cmim"}
    devices = {}

    def walk(cell, prefix, ports):
        for words in cells[cell]["lines"]:
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=") for w in words[1:] if "=" in w)
            name = words[0][1:]
            path = f"{prefix}.{name}" if prefix else name
            nets = [ports.get(n, n if not prefix or n in ("vdd", "vss", "vlogic") else f"{prefix}.{n}")
                    for n in nodes[:-1]]
            if nodes[-1] in kinds:
                devices[path] = (kinds[nodes[-1]], float(params["w"].rstrip("u")), float(params["l"].rstrip("u")),
                                 int(params["ng"]) if "ng" in params else None, nets)
            else:
                walk(nodes[-1], path, dict(zip(cells[nodes[-1]]["ports"], nets)))

    walk("fillin_core", "", {})
    return devices


def mismatches(schematic, floor, record):
    """Differences between the schematic and the drawn units: devices, w, l, nets and fingers."""
    drawn = {}
    for row, placed in floor.rows:
        for item in placed:
            if item.master.kind in ("n", "p", "rppd", "cmim") and item.name != "dummy":
                name = item.name.split("#")[0]
                unit = floor.devices[item.name]
                entry = drawn.setdefault(name, {"w": 0.0, "l": set(), "fingers": 0, "nets": set()})
                entry["w"] += unit["w"]
                entry["l"].add(unit["l"])
                entry["fingers"] += len(getattr(item.master, "polys", ()))
                entry["nets"].add(tuple(item.nets))
    found = []
    for name in sorted(set(schematic) | set(drawn)):
        if name not in drawn:
            found.append(f"{name}: not drawn")
            continue
        if name not in schematic:
            found.append(f"{name}: drawn but not in the schematic")
            continue
        kind, w, l, ng, nets = schematic[name]
        entry = drawn[name]
        if abs(entry["w"] - w) > 1e-6 or entry["l"] != {l}:
            found.append(f"{name}: drawn {entry['w']:g}/{sorted(entry['l'])} against {w:g}/{l:g}")
        if entry["nets"] != {tuple(nets)}:
            found.append(f"{name}: drawn on {sorted(entry['nets'])} against {nets}")
        if kind in ("n", "p"):
            # the schematic's ng where it gives one, otherwise the script's own record
            expected = ng if ng is not None else record(name)
            if entry["fingers"] != expected:
                found.append(f"{name}: {entry['fingers']} fingers drawn against {expected}")
    return found


@pytest.fixture(scope="module")
def devices(tmp_path_factory):
    return tmp_path_factory.mktemp("devices")


@pytest.fixture(scope="module")
def script():
    python = os.environ.get("PYTHON_EXE")
    assert python and Path(python).is_file(), "PYTHON_EXE must name a python with the klayout module"
    return load_script()


def record_of(module):
    def fingers(name):
        return (module.channel_name(module.UNITS, name) or 1) * (module.channel_name(module.FINGERS, name) or 1)
    return fingers


def test_drawing_matches_schematic(script, devices):
    schematic = schematic_devices(ROOT / "cells")
    assert len(schematic) > 100
    drawing = script.build(devices)
    assert mismatches(schematic, drawing.floor, record_of(script)) == []


def test_wrong_finger_count_is_found(script, devices, tmp_path):
    # a cell that asks for two fingers on one multiplexer switch, against a record of one
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells)
    mux = cells / "fillin_mux.spice"
    text = mux.read_text()
    assert "xs1p c1p sa intp vss sg13_hv_nmos w=2u l=0.45u" in text
    mux.write_text(text.replace("xs1p c1p sa intp vss sg13_hv_nmos w=2u l=0.45u",
                                "xs1p c1p sa intp vss sg13_hv_nmos w=2u l=0.45u ng=2"))
    schematic = schematic_devices(cells)
    drawing = script.build(devices, cells)
    assert mismatches(schematic, drawing.floor, record_of(script)) == ["mux.s1p: 1 fingers drawn against 2"]

    # the record that draws a device with three fingers where the schematic's record says two
    record = record_of(script)
    assert "a1.m3: 2 fingers drawn against 3" in mismatches(
        schematic_devices(ROOT / "cells"), drawing.floor, lambda name: 3 if name == "a1.m3" else record(name))


def test_missing_device_is_found(script, devices, tmp_path, monkeypatch):
    rows = [(name, centre, [e for e in side if e != "mux.d{c}n"]) for name, centre, side in script.ROWS]
    monkeypatch.setattr(script, "ROWS", rows)
    with pytest.raises(SystemExit, match="devices with no place in the rows: mux.d1n mux.d2n"):
        script.Floor(script.units(script.flatten(script.read_cells())), devices, rows)

    # a device the schematic has and the drawing lacks, as the comparison sees it
    drawing = script.build(devices)
    schematic = schematic_devices(ROOT / "cells")
    schematic["mux.extra"] = schematic["mux.s1p"]
    assert mismatches(schematic, drawing.floor, record_of(script)) == ["mux.extra: not drawn"]
