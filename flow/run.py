import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from flow import reports
from measure.script import Parser, report, run

FLOW = ROOT / "flow"
CORNERS = ["slow", "fast"]


def tool(name):
    path = shutil.which(name)
    if not path:
        raise RuntimeError(f"{name} is not on PATH")
    return path


def logged(what, command, folder, log, environment=None):
    """Run a command in the folder with its output in the log; it must end with status 0."""
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    if status:
        raise RuntimeError(f"{what} exited with status {status}, see {log}")


def orfs(folder, targets, log):
    """Run ORFS's Makefile on the sequencer's configuration, with its work in the folder."""
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise RuntimeError("FLOW_HOME is not set")
    if not (Path(home) / "Makefile").is_file():
        raise RuntimeError(f"FLOW_HOME {home} holds no ORFS Makefile")
    tool("klayout")
    variables = {"DESIGN_CONFIG": FLOW / "config.mk", "WORK_HOME": folder, "NUM_CORES": 1,
                 "OPENROAD_EXE": tool("openroad"), "YOSYS_EXE": tool("yosys")}

    # make runs in the folder, because OpenROAD leaves scratch files where it runs
    command = [tool("make"), "-f", str(Path(home) / "Makefile"),
               *(f"{name}={value}" for name, value in variables.items()), *targets]
    logged(f"make {' '.join(targets)}", command, folder, log)


def settings(folder, names, log):
    orfs(folder, [f"print-{name}" for name in names], log)
    return reports.make_variables(log.read_text(), names)


def main():
    parser = Parser(description="Run the sequencer through ORFS on ihp-sg13g2 and time it at the slow and fast corners.")
    parser.add_argument("folder", type=Path, help="output folder, such as build/flow")
    folder = parser.parse_args().folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # a stale stage would pass for this run's, because make only compares dates
    for stage in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / stage, ignore_errors=True)

    paths = settings(folder, ["CORNERS", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"], folder / "settings.log")
    if paths["CORNERS"].split() != CORNERS:
        raise RuntimeError(f"the flow's CORNERS are {paths['CORNERS']}, not {' '.join(CORNERS)}")
    libraries = settings(folder, [f"{corner.upper()}_LIB_FILES" for corner in CORNERS], folder / "libraries.log")
    orfs(folder, ["finish"], folder / "flow.log")

    results, logs = Path(paths["RESULTS_DIR"]), Path(paths["LOG_DIR"])
    violations = reports.route_violations(Path(paths["REPORTS_DIR"]) / "5_route_drc.rpt", logs / "5_2_route.log")
    area, cells = reports.design_size(logs / "6_report.json")

    # one corner loaded in each timing session
    slacks = {}
    for corner in CORNERS:
        log = folder / f"sta_{corner}.log"
        environment = dict(os.environ, STA_LIB_FILES=libraries[f"{corner.upper()}_LIB_FILES"],
                           STA_ODB=str(results / "6_final.odb"), STA_SPEF=str(results / "6_final.spef"),
                           STA_SDC=str(FLOW / "sequencer.sdc"))
        command = [tool("openroad"), "-exit", "-no_init", "-threads", "1", str(FLOW / "sta.tcl")]
        logged(f"timing at {corner}", command, folder, log, environment)
        slacks[corner] = reports.worst_slacks(log)

    setup, hold = reports.worst_of(slacks)
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"# {corner}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    print(f"# core area {area:g} um2, {cells} standard cells")
    report({"setup_slack_ns": setup, "hold_slack_ns": hold, "route_violations": violations})


if __name__ == "__main__":
    run(main)
