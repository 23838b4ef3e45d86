import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import coupling
from measure.decks import inline, run_side_by_side, signoff_netlist, signoff_vdd
from measure.script import Parser, report, run, run_folder
from model.bench import from_files, write_decks

EPILOG = """\
Runs benches/model_blocks.sp (the main path's loop, Gm_cor, gm1, Cint and one
channel's noise) and benches/model_core.sp (one copy of the core into the
integrator, its input reversed and its selector held and in fill-in within the
run) through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, then the model. Writes
model.json in $SIGNOFF_DIR.

Before the runs, reads the capacitors of fillin_core in $SIGNOFF_NETLIST: the
charge that each clock or selector line puts differentially into each signal
pair over a swing of the corner's vdd, and the totals of each net of channel 1
against its mirror in channel 2, with the whole table in coupling.txt.
"""


def main():
    parser = Parser(description="Model bench: the fill-in model's tones from block simulations of the drawn core.",
                    epilog=EPILOG, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--drawn", action="append", default=[], metavar="CELL",
                        help="a drawn cell whose extraction the netlist must hold, flat (repeatable)")
    parser.add_argument("--from-us", type=float, default=21.0, help="first moment of the core's record that is read")
    options = parser.parse_args()

    folder = run_folder()
    header, netlist = signoff_netlist(options.drawn)
    vdd = signoff_vdd()
    matching, named, rows = coupling.figures(netlist.read_text(errors="replace"), vdd)
    (folder / "coupling.txt").write_text(named + "\n" + rows)

    seconds = run_side_by_side(folder, write_decks(folder, header, netlist, inline))
    model = from_files(folder, options.from_us * 1e-6, vdd)
    model.save(folder / "model.json")

    held, fillin = model.tones(199e3, 1e3)
    held_101, fillin_101 = model.tones(101e3, 1e3)
    figures = {"fillin_gain_db": held - fillin, "tone_held_dbc": held, "tone_fillin_dbc": fillin,
               "fillin_gain_101_db": held_101 - fillin_101, "tone_held_101_dbc": held_101,
               "tone_fillin_101_dbc": fillin_101}
    figures.update(model.figures)
    figures.update(matching)
    figures.update({f"{name}_seconds": value for name, value in seconds.items()})
    print(named, end="", flush=True)
    report(figures)


if __name__ == "__main__":
    run(main)
