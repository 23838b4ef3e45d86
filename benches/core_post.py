"""Equivalent widths and selector timing of the fill-in core, from the four runs of benches/core.sp."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.script import Parser, report, run, run_folder
from measure.wrdata import read_columns
from measure.widths import crossings, equivalent_width


def main():
    parser = Parser(description=__doc__)
    parser.add_argument("--from-us", type=float, default=25.0, help="first edge taken")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vlogic", type=float, required=True)
    options = parser.parse_args()
    names = ["time", "ch1", "ch2", "sel", *(f"{pin}{copy}" for copy in range(1, 5) for pin in ("inp", "inn")),
             *(f"{copy}.{node}" for copy in ("xheld_pos", "xheld_neg", "xfill_pos", "xfill_neg") for node in ("intp", "intn")),
             *(f"{copy}.xfill.{node}" for copy in ("xheld_pos", "xheld_neg") for node in ("c1p", "c1n", "c2p", "c2n")),
             "xfill_pos.xfill.s1", "xfill_pos.xfill.s2", "xfill_pos.xfill.d1p", "xfill_pos.xfill.d2p"]
    data = read_columns(run_folder() / "core.txt", names)
    time = data["time"]

    def half(first, second):
        return 0.5 * (first - second)

    held = half(data["xheld_pos.intp"] - data["xheld_pos.intn"], data["xheld_neg.intp"] - data["xheld_neg.intn"])
    fill = half(data["xfill_pos.intp"] - data["xfill_pos.intn"], data["xfill_neg.intp"] - data["xfill_neg.intn"])
    pins = half(data["inp3"] - data["inn3"], data["inp4"] - data["inn4"])
    to_dummy = half(data["xheld_pos.xfill.c2p"] - data["xheld_pos.xfill.c2n"], data["xheld_neg.xfill.c2p"] - data["xheld_neg.xfill.c2n"])
    to_integrator = half(data["xheld_pos.xfill.c1p"] - data["xheld_pos.xfill.c1n"], data["xheld_neg.xfill.c1p"] - data["xheld_neg.xfill.c1n"])

    start, end = options.from_us * 1e-6, time[-1]
    logic = options.vlogic / 2

    def edges(name, direction=0):
        found = crossings(time, data[name], logic, direction)
        found = found[(found >= start) & (found <= end - 2.5e-6)]
        if not len(found):
            raise ValueError(f"no edge of {name} after {options.from_us} us")
        return found

    # held: channel 1's own chopping edges reach the integrator
    tau_held = [equivalent_width(time, held, edge, 0.05e-6, 2.3e-6, 0.5e-6) for edge in edges("ch1")]

    # fill-in: what is left at each selector edge
    step = [equivalent_width(time, fill, edge, 0.05e-6, 2.3e-6, 0.5e-6) for edge in edges("sel")]

    # kickback of every chopping edge on the pins, against the pins' settled difference
    kick = [equivalent_width(time, pins, edge, 0.05e-6, 2.3e-6, 0.5e-6) for name in ("ch1", "ch2") for edge in edges(name)]

    # selector timing, from sel at half vlogic to the driver nodes at half vdd
    swing = options.vdd / 2
    to_two, to_one = edges("sel", 1), edges("sel", -1)

    def first_after(name, level, direction, moments):
        found = crossings(time, data[name], level, direction)
        return np.array([found[found > moment][0] for moment in moments])

    open_one = first_after("xfill_pos.xfill.s1", swing, -1, to_two)
    close_two = first_after("xfill_pos.xfill.s2", swing, 1, to_two)
    open_two = first_after("xfill_pos.xfill.s2", swing, -1, to_one)
    close_one = first_after("xfill_pos.xfill.s1", swing, 1, to_one)

    # the two switches that open on one node turn off when the gate falls past their own sources
    threshold = 0.8
    opening = []
    for moment in to_two:
        outgoing = first_after("xfill_pos.xfill.s1", float(np.interp(moment, time, data["xfill_pos.intp"])) + threshold, -1, [moment])
        incoming = first_after("xfill_pos.xfill.s1", float(np.interp(moment, time, data["xfill_pos.xfill.d2p"])) + threshold, -1, [moment])
        opening.append(abs(outgoing[0] - incoming[0]))

    settled = (time >= end - 4e-6) & (time < end - 3e-6)
    ratio = np.mean(np.abs(to_dummy[settled])) / np.mean(np.abs(to_integrator[settled]))

    delay_two, delay_one = np.mean(open_one - to_two), np.mean(open_two - to_one)
    report({
        "tau_held_ns": np.mean(tau_held) * 1e9,
        "step_ns": np.mean(np.abs(step)) * 1e9,
        "step_signed_ns": np.mean(step) * 1e9,
        "kickback_ns": np.mean(np.abs(kick)) * 1e9,
        "handover_ns": max(opening) * 1e9,
        "gap_ns": min(np.min(close_two - open_one), np.min(close_one - open_two)) * 1e9,
        "gap_max_ns": max(np.max(close_two - open_one), np.max(close_one - open_two)) * 1e9,
        "sel_delay_to_one_ns": delay_one * 1e9,
        "sel_delay_to_two_ns": delay_two * 1e9,
        "sel_skew_ns": abs(delay_one - delay_two) * 1e9,
        "dummy_ratio": ratio,
    })


if __name__ == "__main__":
    run(main)
