import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import check_steps, read_columns, read_time_points, tone_dbc
from measure.decks import run_side_by_side, signoff_netlist, window_body, window_deck
from measure.script import Parser, report, run, run_folder

ROOT = Path(__file__).resolve().parents[1]
MODES = {"held": 1, "fillin": 0}
WINDOW = 1e-3
TONE = 1e3
CARRIER = 199e3
PRESENT = (199e3, 1e3, 50e3, 100e3, 200e3)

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


def main():
    parser = Parser(description="Tone bench: the 1 kHz tone against the 199 kHz carrier with the selector held and in fill-in.",
                    epilog=EPILOG, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--body", default=str(ROOT / "benches" / "tone.sp"), help="deck body (default benches/tone.sp)")
    parser.add_argument("--drawn", action="append", default=[], metavar="CELL",
                        help="a drawn cell whose extraction the netlist must hold, flat (repeatable)")
    options = parser.parse_args()

    folder = run_folder()
    header, netlist = signoff_netlist(options.drawn)
    body, start, max_step = window_body(options.body, folder)

    for mode in MODES:
        title = f"tone bench, selector {'held' if MODES[mode] else 'in fill-in'}"
        (folder / f"{mode}.sp").write_text(window_deck(title, header, netlist, {"hold_level": MODES[mode]}, body, mode, start))
        (folder / f"{mode}_tone.txt").unlink(missing_ok=True)
        (folder / f"{mode}_steps.txt").unlink(missing_ok=True)
    seconds = run_side_by_side(folder, list(MODES))

    levels = {}
    for mode in MODES:
        data = read_columns(folder / f"{mode}_tone.txt", ["time", "out", "ref"])
        levels[mode] = tone_dbc(data["time"], data["out"] - data["ref"], TONE, CARRIER, start, start + WINDOW, PRESENT)
        check_steps(read_time_points(folder / f"{mode}_steps.txt"), start, start + WINDOW, max_step)
    report({"tone_held_dbc": levels["held"], "tone_fillin_dbc": levels["fillin"], "fillin_gain_db": levels["held"] - levels["fillin"],
            "held_seconds": seconds["held"], "fillin_seconds": seconds["fillin"]})


if __name__ == "__main__":
    run(main)
