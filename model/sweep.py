"""Largest intermodulation tone below 5 kHz against input frequency, held and with fill-in, from the model
bench's saved parameters at each corner and mismatch sample."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.bench import load
from model.fillin import F_CH

BAND = 5e3


def largest_tones(model, inputs, band=BAND):
    """For each input frequency, the largest tone in dBc below `band`, held and with fill-in (nan where
    no product falls in the band)."""
    held, fillin = [], []
    for f_in in inputs:
        products = [abs(f_in - k * F_CH) for k in range(1, int(f_in // F_CH) + 2)]
        products = [f_tone for f_tone in products if 0 < f_tone < band]
        levels = [model.tones(f_in, f_tone) for f_tone in products]
        held.append(max((level[0] for level in levels), default=math.nan))
        fillin.append(max((level[1] for level in levels), default=math.nan))
    return np.array(held), np.array(fillin)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="folder for one CSV file a corner")
    parser.add_argument("--step", type=float, default=1e3, help="input frequency step in Hz (default 1 kHz)")
    parser.add_argument("runs", help="the folder of a signoff sim run of the model bench, whose run folders "
                                     "(CORNER and CORNER_sample_N) each hold a model.json")
    options = parser.parse_args()

    inputs = np.arange(options.step, 400e3 + options.step / 2, options.step)
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    found = {}
    for path in sorted(Path(options.runs).rglob("model.json")):
        found.setdefault(path.parent.name.split("_sample_")[0], []).append(path)
    if not found:
        raise SystemExit(f"no model.json under {options.runs}")
    for corner, files in found.items():
        held, fillin = zip(*(largest_tones(load(path), inputs) for path in files))
        held, fillin = np.array(held), np.array(fillin)
        table = np.column_stack([inputs, np.median(held, axis=0), np.min(held, axis=0), np.max(held, axis=0),
                                 np.median(fillin, axis=0), np.min(fillin, axis=0), np.max(fillin, axis=0)])
        path = out / f"imd_{corner}.csv"
        header = (f"largest tone below {BAND / 1e3:g} kHz in dBc, model, {len(files)} runs at {corner} "
                  f"(written by model/sweep.py)\nf_in_hz,held_median,held_min,held_max,fillin_median,fillin_min,fillin_max")
        np.savetxt(path, table, delimiter=",", header=header, fmt="%.6g")
        present = np.isfinite(fillin[0])
        print(f"{corner}: {len(files)} runs, worst fill-in tone {np.nanmax(fillin[:, present]):.1f} dBc, "
              f"worst held {np.nanmax(held[:, present]):.1f} dBc, written {path}")


if __name__ == "__main__":
    main()
