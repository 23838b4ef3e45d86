import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import check_steps, comment_value, read_columns, read_time_points, steps_control, tone_dbc, tran_max_step
from measure.decks import check_drawn, cosim_links, inline, log_errors, signoff_file
from measure.script import Parser, report, run, run_folder

ROOT = Path(__file__).resolve().parents[1]
MODES = {"held": 1, "fillin": 0}
WINDOW = 1e-3
TONE = 1e3
CARRIER = 199e3
PRESENT = (199e3, 1e3, 50e3, 100e3, 200e3)
WRDATA = re.compile(r"^(\s*wrdata\s+)tone\.txt(?=\s)", re.I | re.M)
RUN = re.compile(r"^[ \t]*run[ \t]*$", re.I | re.M)

EPILOG = """\
The body must hold one line '* window_start VALUE' and exactly one line
'wrdata tone.txt ...' that writes the vectors out and ref after linearize,
with a step of at most 10 ns over the 1 ms window, one .tran line that states
the maximum step as its fourth value, and one 'run' line. Each deck gets
'.param hold_level=1' (held.sp) or '.param hold_level=0' (fillin.sp) ahead of
the body and writes held_tone.txt or fillin_tone.txt. After 'run' it also writes
the simulator's own time points from the window start to held_steps.txt or
fillin_steps.txt, and no step that reaches into the window may exceed the
.tran line's maximum. Each '.include $ROOT/...'
is read in, $ROOT is replaced by the project root, and each d_cosim sim_args file is linked into $SIGNOFF_DIR under
a lower-case name, because ngspice lowers the case of the model line.
"""


def deck(mode, header, netlist, body, start):
    """Text of one mode's deck: title, header, netlist, hold level and the body writing MODE_tone.txt and MODE_steps.txt."""
    body, count = WRDATA.subn(rf"\g<1>{mode}_tone.txt", body)
    if count != 1:
        raise ValueError(f"the body must write tone.txt by exactly one wrdata line, found {count}")
    body, count = RUN.subn(lambda match: match[0] + "\n" + steps_control(start, f"{mode}_steps.txt").rstrip("\n"), body)
    if count != 1:
        raise ValueError(f"the body must hold exactly one run line, found {count}")
    title = f"tone bench, selector {'held' if MODES[mode] else 'in fill-in'}"
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n.param hold_level={MODES[mode]}\n{body}'


def simulate(folder):
    """Run both decks side by side, one thread each, and return each mode's CPU seconds."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    processes = {}
    for mode in MODES:
        with open(folder / f"{mode}.log", "w") as log:
            processes[mode] = subprocess.Popen(["ngspice", "-b", f"{mode}.sp"], cwd=folder, stdout=log,
                                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)

    # os.wait4 gives each child's own CPU time
    seconds, codes = {}, {}
    for mode, process in processes.items():
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = codes[mode] = os.waitstatus_to_exitcode(status)
        seconds[mode] = usage.ru_utime + usage.ru_stime

    for mode in MODES:
        if codes[mode] != 0:
            raise ValueError(f"{mode} run exited with status {codes[mode]}, see {folder / mode}.log")
        errors = log_errors((folder / f"{mode}.log").read_text(errors="replace"))
        if errors:
            raise ValueError(f"{mode} run: {errors[0]}")
    return seconds


def main():
    parser = Parser(description="Tone bench: the 1 kHz tone against the 199 kHz carrier with the selector held and in fill-in.",
                    epilog=EPILOG, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--body", default=str(ROOT / "benches" / "tone.sp"), help="deck body (default benches/tone.sp)")
    parser.add_argument("--drawn", action="append", default=[], metavar="CELL",
                        help="a drawn cell whose extraction the netlist must hold, flat (repeatable)")
    options = parser.parse_args()

    folder = run_folder()
    header, netlist = signoff_file("SIGNOFF_HEADER"), signoff_file("SIGNOFF_NETLIST")
    for cell in options.drawn:
        check_drawn(netlist.read_text(errors="replace"), cell)
    body_path = Path(options.body)
    if not body_path.is_file():
        raise ValueError(f"body {body_path} is missing")
    body = body_path.read_text()
    start = comment_value(body, "window_start")
    body = cosim_links(inline(body), folder)
    max_step = tran_max_step(body)

    for mode in MODES:
        (folder / f"{mode}.sp").write_text(deck(mode, header, netlist, body, start))
        (folder / f"{mode}_tone.txt").unlink(missing_ok=True)
        (folder / f"{mode}_steps.txt").unlink(missing_ok=True)
    seconds = simulate(folder)

    levels = {}
    for mode in MODES:
        data = read_columns(folder / f"{mode}_tone.txt", ["time", "out", "ref"])
        levels[mode] = tone_dbc(data["time"], data["out"] - data["ref"], TONE, CARRIER, start, start + WINDOW, PRESENT)
        check_steps(read_time_points(folder / f"{mode}_steps.txt"), start, start + WINDOW, max_step)
    report({"tone_held_dbc": levels["held"], "tone_fillin_dbc": levels["fillin"], "fillin_gain_db": levels["held"] - levels["fillin"],
            "held_seconds": seconds["held"], "fillin_seconds": seconds["fillin"]})


if __name__ == "__main__":
    run(main)
