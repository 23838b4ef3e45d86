import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import period_averages, read_columns, settled_value
from measure.script import Parser, report, run, run_folder

# a tenth of the offset stretch row's 20 uV
# ringing in the period means shows in the fit residual while the decay ratio can still look plausible
FIT_RMS_MAX_UV = 2.0


def main():
    parser = Parser(description="Input-referred offset from the offset bench's offset.txt in $SIGNOFF_DIR: the settled value of its means over whole chopping periods, "
                    "extrapolated from their geometric decay, since the offset-correction loop settles with one dominant pole. "
                    f"Fails when the means leave the fit by more than {FIT_RMS_MAX_UV:g} uV rms.")
    parser.add_argument("--from-us", type=float, default=110, help="window start (default 110 us)")
    parser.add_argument("--to-us", type=float, help="window end (default the end of the run)")
    parser.add_argument("--gain", type=float, default=10, help="closed-loop gain that refers out - ref to the input (default 10)")
    parser.add_argument("--file", default="offset.txt", help="data file in $SIGNOFF_DIR (default offset.txt)")
    options = parser.parse_args()

    data = read_columns(run_folder() / options.file, ["time", "out", "ref", "ch1"])
    time = data["time"]
    stop = time[-1] if options.to_us is None else options.to_us * 1e-6
    start = options.from_us * 1e-6
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start * 1e6:.6g} to {stop * 1e6:.6g} us lies outside the data")
    if options.gain <= 0:
        raise ValueError("gain must be positive")

    ends, averages = period_averages(time, (data["out"] - data["ref"]) / options.gain, data["ch1"], start)
    averages = averages[ends <= stop]
    if averages.size < 4:
        raise ValueError(f"{averages.size} whole periods in the window, at least 4 needed")
    value, ratio, rms = settled_value(averages)
    if rms * 1e6 > FIT_RMS_MAX_UV:
        raise ValueError(f"period means leave the geometric fit by {rms * 1e6:.3g} uV rms, over {FIT_RMS_MAX_UV:g} uV")
    report({"vos_uv": value * 1e6, "vos_last_uv": averages[-1] * 1e6, "vos_ratio": ratio, "vos_fit_rms_uv": rms * 1e6})


if __name__ == "__main__":
    run(main)
