import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.script import Parser, report, run, run_folder

KINDS = ("nmos", "pmos")

# the deck writes this value before each probe, so a probe that failed shows as it
SENTINEL = 1e3


def read_devices(path):
    """Rows of 'instance kind vds vdsat' as {instance: (vds, vdsat)}, volts in the device's own polarity."""
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    devices = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4 or fields[1] not in KINDS:
            raise ValueError(f"{path.name} line {number} is not 'instance kind vds vdsat': {line!r}")
        try:
            vds, vdsat = float(fields[2]), float(fields[3])
        except ValueError:
            raise ValueError(f"{path.name} line {number} holds no numbers: {line!r}") from None
        if not (math.isfinite(vds) and math.isfinite(vdsat)) or SENTINEL in (vds, vdsat):
            raise ValueError(f"{path.name} line {number}: the probe of {fields[0]} did not run")
        if fields[0] in devices:
            raise ValueError(f"{path.name} line {number}: {fields[0]} appears twice")
        devices[fields[0]] = (vds, vdsat)
    if not devices:
        raise ValueError(f"{path.name} lists no devices")
    return devices


def worst_device(devices):
    """The instance with the least vds - vdsat, and that margin in volts."""
    name = min(devices, key=lambda instance: devices[instance][0] - devices[instance][1])
    vds, vdsat = devices[name]
    return name, vds - vdsat


def main():
    parser = Parser(description="Least vds - vdsat over the saturated devices that the headroom bench lists in headroom.txt.")
    parser.add_argument("--file", default="headroom.txt", help="data file in $SIGNOFF_DIR (default headroom.txt)")
    options = parser.parse_args()

    devices = read_devices(run_folder() / options.file)
    name, margin = worst_device(devices)
    vds, vdsat = devices[name]
    print(f"least margin of {len(devices)} devices at {name}, vds {vds:.4f} V, vdsat {vdsat:.4f} V", flush=True)
    report({"sat_margin_mv": margin * 1e3})


if __name__ == "__main__":
    run(main)
