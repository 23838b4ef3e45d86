import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import check_steps, read_columns, read_time_points, tone_dbc
from measure.decks import inline, run_side_by_side, signoff_netlist, signoff_vdd, window_body, window_deck
from measure.script import Parser, report, run, run_folder
from model.bench import from_files, write_decks

ROOT = Path(__file__).resolve().parents[1]
CARRIER = 105e3
TONE = 5e3
WINDOW = 4 / TONE
PRESENT = (105e3, 5e3, 50e3, 100e3, 200e3, 210e3)

EPILOG = """\
Runs the whole circuit with the selector held (the body, benches/agree.sp by
default, in the form that benches/tone.py takes, written to held_tone.txt and
held_steps.txt) side by side with the model's two decks, then reads the 5 kHz
tone of each against the 105 kHz carrier at the output.
"""


def main():
    parser = Parser(description="Agree bench: the model's 5 kHz tone from 20 mV at 105 kHz, selector held, less the transistors'.",
                    epilog=EPILOG, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--body", default=str(ROOT / "benches" / "agree.sp"), help="deck body (default benches/agree.sp)")
    parser.add_argument("--drawn", action="append", default=[], metavar="CELL",
                        help="a drawn cell whose extraction the netlist must hold, flat (repeatable)")
    parser.add_argument("--from-us", type=float, default=21.0, help="first moment of the model's core record that is read")
    options = parser.parse_args()

    folder = run_folder()
    header, netlist = signoff_netlist(options.drawn)
    vdd = signoff_vdd()
    body, start, max_step = window_body(options.body, folder)

    (folder / "held.sp").write_text(window_deck("agree bench, the whole circuit with the selector held", header, netlist,
                                                {"hold_level": 1}, body, "held", start))
    for name in ("held_tone.txt", "held_steps.txt"):
        (folder / name).unlink(missing_ok=True)
    seconds = run_side_by_side(folder, ["held", *write_decks(folder, header, netlist, inline)])

    data = read_columns(folder / "held_tone.txt", ["time", "out", "ref"])
    transistors = tone_dbc(data["time"], data["out"] - data["ref"], TONE, CARRIER, start, start + WINDOW, PRESENT)
    check_steps(read_time_points(folder / "held_steps.txt"), start, start + WINDOW, max_step)

    model = from_files(folder, options.from_us * 1e-6, vdd)
    model.save(folder / "model.json")
    predicted, _ = model.tones(CARRIER, TONE)
    report({"error_db": predicted - transistors, "tone_model_dbc": predicted, "tone_transistors_dbc": transistors,
            "f_x_khz": model.figures["f_x_khz"], **{f"{name}_seconds": value for name, value in seconds.items()}})


if __name__ == "__main__":
    run(main)
