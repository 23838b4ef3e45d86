import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import offset_from_slopes, period_averages, period_slopes, read_columns
from measure.script import Parser, report, run, run_folder


def main():
    parser = Parser(description="Input-referred offset of the fill-in core from the integrator's slope in core_offset.txt in $SIGNOFF_DIR, "
                                "at zero input and after the input step, over whole chopping periods.")
    parser.add_argument("--from-us", type=float, default=30.0, help="start of the zero-input window (default 30 us)")
    parser.add_argument("--step-us", type=float, default=71.25, help="time of the input step (default 71.25 us)")
    parser.add_argument("--file", default="core_offset.txt", help="data file in $SIGNOFF_DIR (default core_offset.txt)")
    options = parser.parse_args()

    data = read_columns(run_folder() / options.file, ["time", "ip", "in", "ch1", "inp", "inn"])
    time = data["time"]
    start, step = options.from_us * 1e-6, options.step_us * 1e-6
    if not time[0] <= start < step < time[-1]:
        raise ValueError(f"zero-input window {options.from_us:g} to {options.step_us:g} us lies outside the data")

    output = data["ip"] - data["in"]
    pins = data["inp"] - data["inn"]
    _, zero = period_slopes(time, output, data["ch1"], start, step)
    _, stepped = period_slopes(time, output, data["ch1"], step, time[-1])

    # the step as the pins see it, from their averages over the same periods
    before_ends, before = period_averages(time, pins, data["ch1"], start)
    after_ends, after = period_averages(time, pins, data["ch1"], step)
    before = before[before_ends <= step]
    if before.size == 0 or after.size == 0:
        raise ValueError("no whole period of the pins on one side of the step")

    offset, spread = offset_from_slopes(zero, stepped, np.mean(after) - np.mean(before))

    # the reading follows the integrator's output level, which the reset leaves behind
    level_ends, level = period_averages(time, output, data["ch1"], start)
    level = level[level_ends <= step]
    report({"vos_uv": offset * 1e6, "vos_spread_uv": spread * 1e6, "int_out_mv": np.mean(level) * 1e3})


if __name__ == "__main__":
    run(main)
