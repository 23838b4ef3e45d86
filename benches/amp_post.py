import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import period_averages, read_columns, settled_value, settling_time
from measure.script import Parser, report, run, run_folder

TOLERANCE = 200e-6
FINAL_PERIODS = 5
FINAL_WINDOW = 200e-6
IDD_WINDOW = 200e-6
GAIN_DELAY = 150e-6
MIN_STEP = 1e-3


def main():
    parser = Parser(description="Wake-up time, supply current and gain from the amp bench's amp.txt in $SIGNOFF_DIR.")
    parser.add_argument("--enable-us", type=float, default=10, help="enable rises (default 10)")
    parser.add_argument("--step-us", type=float, default=450, help="sense step from 0 to 50 mV (default 450)")
    parser.add_argument("--end-us", type=float, default=700, help="end of the run (default 700)")
    parser.add_argument("--file", default="amp.txt", help="data file in $SIGNOFF_DIR (default amp.txt)")
    options = parser.parse_args()
    enable, step, end = options.enable_us * 1e-6, options.step_us * 1e-6, options.end_us * 1e-6
    if not (enable < step - IDD_WINDOW and step + GAIN_DELAY < end):
        raise ValueError("timeline must hold enable, 200 us before the step, and 150 us after it")

    data = read_columns(run_folder() / options.file, ["time", "out", "ref", "inp", "ch1", "idd"])
    time, ch1 = data["time"], data["ch1"]
    if time[0] > enable or time[-1] < end - np.median(np.diff(time)) / 2:
        raise ValueError(f"data run from {time[0] * 1e6:.6g} to {time[-1] * 1e6:.6g} us, not over {options.enable_us:g} to {options.end_us:g} us")
    output = data["out"] - data["ref"]
    sense = data["inp"] - data["ref"]

    # wake-up against the settled value, extrapolated from the geometric decay of the
    # period averages in the 200 us before the step (one dominant pole, the offset loop's)
    ends, averages = period_averages(time, output, ch1, enable)
    before = ends <= step
    window = before & (ends > step - FINAL_WINDOW)
    if np.count_nonzero(window) < FINAL_PERIODS:
        raise ValueError(f"fewer than {FINAL_PERIODS} whole periods in the 200 us before the step")
    final = settled_value(averages[window])[0]
    wake = settling_time(ends[before], averages[before], enable, final, TOLERANCE)

    # supply current
    ends, current = period_averages(time, data["idd"], ch1, step - IDD_WINDOW)
    current = current[ends <= step]
    if current.size == 0:
        raise ValueError("no whole period in the 200 us before the step")
    if np.mean(current) <= 0:
        raise ValueError(f"mean idd is {np.mean(current):.4g} A, not positive")

    # gain over the step
    ends, sense_before = period_averages(time, sense, ch1, enable)
    sense_final = np.mean(sense_before[ends <= step][-FINAL_PERIODS:])
    ends, output_after = period_averages(time, output, ch1, step + GAIN_DELAY)
    _, sense_after = period_averages(time, sense, ch1, step + GAIN_DELAY)
    after = ends <= end
    if np.count_nonzero(after) == 0:
        raise ValueError("no whole period from 150 us after the step to the end")
    sense_step = np.mean(sense_after[after]) - sense_final
    if abs(sense_step) < MIN_STEP:
        raise ValueError(f"sense step is {sense_step * 1e3:.4g} mV, below {MIN_STEP * 1e3:g} mV")
    gain = (np.mean(output_after[after]) - final) / sense_step
    report({"t_wake_us": wake * 1e6, "idd_ua": np.mean(current) * 1e6, "gain": gain})


if __name__ == "__main__":
    run(main)
