import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SIM_ARGS = re.compile(r'sim_args\s*=\s*\[\s*"([^"]+)"', re.I)
INCLUDE = re.compile(r"^\.include\s+['\"]?\$ROOT/([^'\"\s]+)['\"]?\s*$", re.I | re.M)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*?)^\.ends\b", re.I | re.M | re.S)
LOG_ERROR = re.compile(r"\berror\b|\bfatal\b|unable to open|cannot open|mismatched|timestep too small|aborted|^\s*\.?meas.*failed", re.I)


def signoff_file(name):
    """Path of the file that signoff names in an environment variable."""
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise ValueError(f"{name} does not name a file")
    return Path(value).resolve()


def cosim_links(body, folder):
    """Link each d_cosim sim_args file into the run folder and point the deck at the link."""
    def relink(match):
        target = Path(match[1])
        if not target.is_file():
            raise ValueError(f"d_cosim file {target} is missing")
        # ngspice lowers the case of the whole model line, so the link name must be lower case
        link = folder / target.name.lower()
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target.resolve())
        return match[0].replace(match[1], f"./{link.name}")
    return SIM_ARGS.sub(relink, body)


def inline(text, seen=()):
    """The text with each '.include $ROOT/...' replaced by that file, itself inlined, and $ROOT by the root."""
    def expand(match):
        path = ROOT / match[1]
        if not path.is_file():
            raise ValueError(f"included file {path} is missing")
        if path in seen:
            raise ValueError(f"{path} includes itself")
        return inline(path.read_text(), (*seen, path))
    return INCLUDE.sub(expand, text).replace("$ROOT", str(ROOT))


def check_drawn(netlist, cell):
    """Fail unless the netlist defines CELL flat, as an extraction does, with none of the project's own cells inside."""
    bodies = [match[2] for match in SUBCKT.finditer(netlist) if match[1].lower() == cell.lower()]
    if not bodies:
        raise ValueError(f"the netlist does not define {cell}")
    own = {path.stem.lower() for path in (ROOT / "cells").glob("*.spice")}
    devices = 0
    for line in bodies[0].splitlines():
        words = line.split()
        if not words or not words[0][0].lower() == "x":
            continue
        names = {word.lower() for word in words[1:] if "=" not in word}
        if names & own:
            raise ValueError(f"{cell} in the netlist is the schematic, not its extraction: {words[0]} is a cell of the project's own")
        devices += 1
    if devices == 0:
        raise ValueError(f"{cell} in the netlist holds no devices")


def log_errors(text):
    """Lines of an ngspice log that void its run."""
    return [line.strip() for line in text.splitlines() if LOG_ERROR.search(line)]
