import os
import re
import subprocess
from pathlib import Path

from .spice import comment_value
from .tone import steps_control, tran_max_step

ROOT = Path(__file__).resolve().parents[1]
SIM_ARGS = re.compile(r'sim_args\s*=\s*\[\s*"([^"]+)"', re.I)
INCLUDE = re.compile(r"^\.include\s+['\"]?\$ROOT/([^'\"\s]+)['\"]?\s*$", re.I | re.M)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)(.*?)^\.ends\b", re.I | re.M | re.S)
WRDATA = re.compile(r"^(\s*wrdata\s+)tone\.txt(?=\s)", re.I | re.M)
RUN = re.compile(r"^[ \t]*run[ \t]*$", re.I | re.M)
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


def window_deck(title, header, netlist, parameters, body, name, start):
    """Text of a deck whose body writes tone.txt after its one run line: the title, header, netlist and
    parameters ahead of the body, its data written to NAME_tone.txt, and the simulator's own time points
    from START on to NAME_steps.txt."""
    body, count = WRDATA.subn(rf"\g<1>{name}_tone.txt", body)
    if count != 1:
        raise ValueError(f"the body must write tone.txt by exactly one wrdata line, found {count}")
    body, count = RUN.subn(lambda match: match[0] + "\n" + steps_control(start, f"{name}_steps.txt").rstrip("\n"), body)
    if count != 1:
        raise ValueError(f"the body must hold exactly one run line, found {count}")
    lines = "".join(f".param {key}={value}\n" for key, value in parameters.items())
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{lines}{body}'


def run_side_by_side(folder, names):
    """Run the decks NAME.sp of a folder side by side, one thread each, and return each one's CPU seconds;
    fail on a non-zero exit or an error line in a log."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    processes = {}
    for name in names:
        with open(folder / f"{name}.log", "w") as log:
            processes[name] = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                               stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)

    # os.wait4 gives each child's own CPU time
    seconds, codes = {}, {}
    for name, process in processes.items():
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = codes[name] = os.waitstatus_to_exitcode(status)
        seconds[name] = usage.ru_utime + usage.ru_stime

    for name in names:
        if codes[name] != 0:
            raise ValueError(f"{name} run exited with status {codes[name]}, see {folder / name}.log")
        errors = log_errors((folder / f"{name}.log").read_text(errors="replace"))
        if errors:
            raise ValueError(f"{name} run: {errors[0]}")
    return seconds


def signoff_netlist(drawn):
    """$SIGNOFF_HEADER and $SIGNOFF_NETLIST, failing unless the netlist holds each drawn cell's extraction."""
    header, netlist = signoff_file("SIGNOFF_HEADER"), signoff_file("SIGNOFF_NETLIST")
    for cell in drawn:
        check_drawn(netlist.read_text(errors="replace"), cell)
    return header, netlist


def signoff_vdd():
    """The corner's supply that signoff names in SIGNOFF_VDD."""
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise ValueError("SIGNOFF_VDD is not set")
    return float(value)


def window_body(path, folder):
    """A body in the tone bench's form, read in with its includes and co-simulation links, its window
    start and its .tran line's maximum step."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"body {path} is missing")
    body = path.read_text()
    start = comment_value(body, "window_start")
    body = cosim_links(inline(body), folder)
    return body, start, tran_max_step(body)
