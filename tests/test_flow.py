import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from flow.reports import design_size, make_variables, route_violations, worst_of, worst_slacks

FLOW_CASES = CASES / "flow"


def test_slacks_of_one_corner():
    assert worst_slacks(FLOW_CASES / "sta_slow.log") == pytest.approx((49.1694, 0.3778), abs=1e-9)
    assert worst_slacks(FLOW_CASES / "sta_fast.log") == pytest.approx((49.6546, 0.1303), abs=1e-9)


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_in_either_order(first, second):
    slacks = {corner: worst_slacks(FLOW_CASES / f"sta_{corner}.log") for corner in (first, second)}
    assert worst_of(slacks) == pytest.approx((49.1694, 0.1303), abs=1e-9)


@pytest.mark.parametrize("slacks", [{"slow": (3.0, 0.2), "fast": (5.0, 0.1)}, {"fast": (5.0, 0.1), "slow": (3.0, 0.2)},
                                    {"slow": (5.0, 0.1), "fast": (3.0, 0.2)}])
def test_setup_and_hold_take_their_own_worst(slacks):
    assert worst_of(slacks) == (3.0, 0.1)


def test_no_corner_fails():
    with pytest.raises(ValueError, match="no corner"):
        worst_of({})


@pytest.mark.parametrize("case, message", [("sta_missing.log", "missing"), ("sta_garbled.log", "not a number"),
                                           ("sta_unconstrained.log", "unconstrained endpoints")])
def test_bad_timing_log_fails(case, message):
    with pytest.raises(ValueError, match=message):
        worst_slacks(FLOW_CASES / case)


def test_timing_log_needs_both_slacks(tmp_path):
    log = tmp_path / "sta.log"
    log.write_text((FLOW_CASES / "sta_fast.log").read_text().replace("worst slack min 0.1303\n", ""))
    with pytest.raises(ValueError, match="no worst min slack"):
        worst_slacks(log)


def test_infinite_slack_fails(tmp_path):
    log = tmp_path / "sta.log"
    log.write_text("worst slack max INF\nworst slack min 0.1\n")
    with pytest.raises(ValueError, match="inf"):
        worst_slacks(log)


def test_route_violations_counted():
    assert route_violations(FLOW_CASES / "route_drc.rpt", FLOW_CASES / "route.log") == 2
    assert route_violations(FLOW_CASES / "route_drc_clean.rpt", FLOW_CASES / "route_clean.log") == 0


@pytest.mark.parametrize("report, log, message", [
    ("route_drc_missing.rpt", "route_clean.log", "missing"),
    ("route_drc_clean.rpt", "route_missing.log", "missing"),
    ("route_drc_garbled.rpt", "route.log", "line 4"),
    ("route_drc_clean.rpt", "route.log", "lists 0 violations"),
    ("route_drc_clean.rpt", "sta_fast.log", "no violation count"),
])
def test_bad_route_report_fails(report, log, message):
    with pytest.raises(ValueError, match=message):
        route_violations(FLOW_CASES / report, FLOW_CASES / log)


def test_design_size():
    assert design_size(FLOW_CASES / "report.json") == (pytest.approx(3402), 64)


def test_bad_metrics_fail(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        design_size(tmp_path / "6_report.json")
    (tmp_path / "cut.json").write_text((FLOW_CASES / "report.json").read_text()[:200])
    with pytest.raises(ValueError, match="no JSON"):
        design_size(tmp_path / "cut.json")
    (tmp_path / "other.json").write_text('{"finish__design__core__area": 3402}')
    with pytest.raises(ValueError, match="instance__count__stdcell"):
        design_size(tmp_path / "other.json")


def test_make_variables():
    text = "make: entering\nCORNERS: slow fast\nRESULTS_DIR: /w/results\n"
    assert make_variables(text, ["CORNERS", "RESULTS_DIR"]) == {"CORNERS": "slow fast", "RESULTS_DIR": "/w/results"}
    with pytest.raises(ValueError, match="LOG_DIR"):
        make_variables(text, ["CORNERS", "LOG_DIR"])
    with pytest.raises(ValueError, match="twice"):
        make_variables(text + "CORNERS: typ\n", ["CORNERS"])


@pytest.mark.parametrize("flow_home", [None, "empty"])
def test_flow_failure_is_one_line(tmp_path, flow_home):
    environment = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    if flow_home:
        (tmp_path / flow_home).mkdir()
        (tmp_path / flow_home / "Makefile").write_text("all:\n\texit 2\n")
        environment["FLOW_HOME"] = str(tmp_path / flow_home)
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), str(tmp_path / "out")], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert not re.search(r"^\w+ = ", result.stdout, re.M)
