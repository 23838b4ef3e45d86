import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import read_columns
from measure.script import Parser, report, run, run_folder

PREFIX = "onoise_"

# the device totals must make up the analysis's own output spectrum
SUM_TOLERANCE = 0.01


def read_raw(path):
    """Names and values (points by vectors) of a one-plot ascii raw file of real vectors."""
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        raise ValueError(f"{path.name} has no Variables section")
    if header.get("Plotname") != "Noise Spectral Density Curves":
        raise ValueError(f"{path.name} is not a noise density plot (Plotname: {header.get('Plotname')})")
    if header.get("Flags") != "real":
        raise ValueError(f"{path.name} is not a plot of real vectors (Flags: {header.get('Flags')})")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path.name} gives no variable or point count") from None

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise ValueError(f"{path.name}: variable line {line!r} is out of order")
        names.append(fields[1])
    index += 1 + count
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise ValueError(f"{path.name} has no Values section after its {count} variables")

    words = " ".join(lines[index + 1:]).split()
    if len(words) != points * (count + 1):
        raise ValueError(f"{path.name} holds {len(words)} words where {points} points of {count} vectors need {points * (count + 1)}")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path.name}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError(f"{path.name}: the point numbers are out of order")
    values = table[:, 1:]
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path.name} holds nan or inf")
    if len(set(names)) != len(names) and not _repeats_are_sources(names):
        raise ValueError(f"{path.name}: a device total appears twice")
    return names, values


def _repeats_are_sources(names):
    """True when every repeated name is a noise source of some device, which the model may list twice."""
    seen, repeats = set(), set()
    for name in names:
        (repeats if name in seen else seen).add(name)
    return all(_owner(name, seen) for name in repeats)


def _owner(name, names):
    """The device total that a source vector belongs to, or None when the name is a total itself."""
    parts = name.split("_")
    for cut in range(len(parts) - 1, 0, -1):
        stem = "_".join(parts[:cut])
        if stem in names and stem.startswith(PREFIX) and len(stem) > len(PREFIX):
            return stem
    return None


def device_totals(names):
    """Indices of each device's total output density, by the device's instance path."""
    present = set(names)
    totals = {}
    for index, name in enumerate(names):
        if not name.startswith(PREFIX) or name == "onoise_spectrum" or _owner(name, present):
            continue
        totals[name[len(PREFIX):]] = index
    if not totals:
        raise ValueError("the noise plot holds no device densities (pts_per_summary not given)")
    return totals


def in_channel(device, channel):
    """True when an instance path lies inside the instance named channel."""
    return channel in device.split(".")


def band_density(frequency, gain, densities, transfer, channel, f_ch):
    """Input-referred density in the band, each generator as it is but those of the chopped channel,
    which are taken at their density at f_ch and carried by the transfer from the channel's output."""
    at_fch = lambda values: np.exp(np.interp(np.log(f_ch), np.log(frequency), np.log(np.maximum(values, 1e-300))))
    power = np.zeros_like(frequency)
    parts = {}
    for device, values in densities.items():
        if in_channel(device, channel):
            values = at_fch(values) * transfer / at_fch(transfer)
        parts[device] = values / gain
        power += parts[device] ** 2
    return np.sqrt(power), parts


def main():
    parser = Parser(description="Largest input-referred density of the whole amplifier in a band, from the noise bench's band.raw "
                    "(.noise with every generator's density) and inject.txt (the transfer from the channel's output current to the output).")
    parser.add_argument("--raw", default="band.raw", help="noise plot in $SIGNOFF_DIR (default band.raw)")
    parser.add_argument("--transfer", default="inject.txt", help="wrdata file of frequency and transfer in $SIGNOFF_DIR (default inject.txt)")
    parser.add_argument("--channel", default="xfl", help="instance of the chopped channel, whose generators are read at f_ch (default xfl)")
    parser.add_argument("--f-ch", type=float, default=50e3, help="chopping frequency in hz (default 50e3)")
    parser.add_argument("--from-hz", type=float, default=100, help="band start (default 100)")
    parser.add_argument("--to-hz", type=float, default=50e3, help="band end (default 50e3)")
    options = parser.parse_args()

    folder = run_folder()
    names, values = read_raw(folder / options.raw)
    column = {name: values[:, index] for index, name in enumerate(names)}
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in column:
            raise ValueError(f"{options.raw} holds no {needed}")
    frequency = column["frequency"]
    if np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{options.raw}: the frequencies do not rise")
    if not frequency[0] <= options.from_hz < options.to_hz <= frequency[-1] or not frequency[0] <= options.f_ch <= frequency[-1]:
        raise ValueError(f"the band and f_ch must lie within {frequency[0]:.6g} to {frequency[-1]:.6g} hz")

    totals = device_totals(names)
    densities = {device: values[:, index] for device, index in totals.items()}
    summed = np.sqrt(sum(density ** 2 for density in densities.values()))
    error = np.max(np.abs(summed / column["onoise_spectrum"] - 1))
    if error > SUM_TOLERANCE:
        raise ValueError(f"the {len(densities)} device densities make up the output density only to {error:.2%}")
    if not any(in_channel(device, options.channel) for device in densities):
        raise ValueError(f"no generator lies inside {options.channel}")

    injected = read_columns(folder / options.transfer, ["frequency", "transfer"])
    # the ac sweep spreads its points to end on its stop frequency, so it is read in between
    grid = injected["frequency"]
    if np.any(np.diff(grid) <= 0) or np.any(injected["transfer"] == 0):
        raise ValueError(f"{options.transfer}: the frequencies do not rise or the transfer is zero")
    if grid[0] > frequency[0] * (1 + 1e-9) or grid[-1] < frequency[-1] * (1 - 1e-9):
        raise ValueError(f"{options.transfer} covers {grid[0]:.6g} to {grid[-1]:.6g} hz, not the noise plot's frequencies")
    transfer = np.exp(np.interp(np.log(frequency), np.log(grid), np.log(np.abs(injected["transfer"]))))
    gain = column["onoise_spectrum"] / column["inoise_spectrum"]

    density, parts = band_density(frequency, gain, densities, transfer, options.channel, options.f_ch)
    band = (frequency >= options.from_hz) & (frequency <= options.to_hz)
    peak = np.flatnonzero(band)[np.argmax(density[band])]
    raw_peak = np.max(column["inoise_spectrum"][band])
    largest = sorted(parts, key=lambda device: -parts[device][peak])[:4]
    print("estimate: .noise with the choppers static, the chopped channel's generators taken at f_ch", flush=True)
    print(f"peak at {frequency[peak]:.4g} hz, largest generators there in nv/rthz: "
          + ", ".join(f"{device} {parts[device][peak] * 1e9:.3g}" for device in largest), flush=True)
    report({"vn_band_nv": density[peak] * 1e9, "vn_band_khz": frequency[peak] / 1e3, "vn_band_static_nv": raw_peak * 1e9,
            "gain_band": gain[peak]})


if __name__ == "__main__":
    run(main)
