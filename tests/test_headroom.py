import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "headroom_post.py"


def post(folder, text=None):
    """Write headroom.txt (unless text is None) and run the script; return status, figures, device line, stderr."""
    if text is not None:
        (folder / "headroom.txt").write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    figures, notes = {}, []
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"([A-Za-z_]\w*) = (\S+)", line)
        if match:
            figures[match[1]] = float(match[2])
        else:
            notes.append(line)
    if result.returncode:
        assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    return result.returncode, figures, notes, result.stderr


ROWS = [
    "xa1.xm3 nmos 0.550 0.350",
    "xmain.xm7 pmos 0.400 0.250",
    "xint.xm9 nmos 0.900 0.200",
]


def test_least_margin_and_its_device(tmp_path):
    status, figures, notes, _ = post(tmp_path, "\n".join(ROWS) + "\n")
    assert status == 0
    assert figures == {"sat_margin_mv": pytest.approx(150.0, abs=1e-6)}
    assert len(notes) == 1 and "xmain.xm7" in notes[0] and "3 devices" in notes[0]


@pytest.mark.parametrize("order", [ROWS, ROWS[::-1]])
def test_worst_in_either_order(tmp_path, order):
    status, figures, notes, _ = post(tmp_path, "\n".join(order) + "\n")
    assert status == 0
    assert figures["sat_margin_mv"] == pytest.approx(150.0, abs=1e-6)
    assert "xmain.xm7" in notes[0]


def test_device_out_of_saturation_reads_negative(tmp_path):
    status, figures, notes, _ = post(tmp_path, "xmain.xm4 nmos 0.270 0.290\nxa1.xm3 nmos 0.550 0.350\n")
    assert status == 0
    assert figures["sat_margin_mv"] == pytest.approx(-20.0, abs=1e-6)
    assert "xmain.xm4" in notes[0]


def test_missing_file_fails(tmp_path):
    status, figures, _, stderr = post(tmp_path)
    assert status == 1 and not figures
    assert "missing" in stderr


@pytest.mark.parametrize("text, message", [
    ("", "no devices"),
    ("xa1.xm3 nmos 0.550\n", "not 'instance kind vds vdsat'"),
    ("xa1.xm3 nfet 0.550 0.350\n", "not 'instance kind vds vdsat'"),
    ("xa1.xm3 nmos 0.550 abc\n", "no numbers"),
    ("xa1.xm3 nmos 1000 0.350\n", "did not run"),
    ("xa1.xm3 nmos 0.550 nan\n", "did not run"),
    ("xa1.xm3 nmos 0.550 0.350\nxa1.xm3 nmos 0.560 0.350\n", "twice"),
])
def test_garbled_input_fails(tmp_path, text, message):
    status, figures, _, stderr = post(tmp_path, text)
    assert status == 1 and not figures
    assert message in stderr
