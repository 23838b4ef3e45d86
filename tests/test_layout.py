import os
import re
import subprocess
import sys
from pathlib import Path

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
