import json
import math
import re
from pathlib import Path

SLACK = re.compile(r"worst slack (max|min) (\S+)")
SETUP_WARNING = re.compile(r"Warning: There (?:is|are) \d+ .*")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
CORE_AREA = "finish__design__core__area"
CELL_COUNT = "finish__design__instance__count__stdcell"


def read(path):
    """Text of a report, which must exist."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    return path.read_text()


def finite(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is {value}")
    return value


def make_variables(text, names):
    """Values of the named variables from the 'NAME: value' lines of make's print- targets."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            if name in values:
                raise ValueError(f"make printed {name} twice")
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise ValueError(f"make printed no value for {', '.join(missing)}")
    return values


def worst_slacks(path):
    """Worst setup and hold slack, in ns, from the log of one corner's timing session."""
    text = read(path)

    # check_setup's findings, such as unconstrained endpoints, leave part of the design untimed
    warning = SETUP_WARNING.search(text)
    if warning:
        raise ValueError(f"{path}: {warning[0]}")

    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("worst slack"):
            continue
        match = SLACK.fullmatch(line.strip())
        if not match:
            raise ValueError(f"{path} line {number} cannot be read: {line!r}")
        if match[1] in found:
            raise ValueError(f"{path} holds two worst {match[1]} slacks")
        found[match[1]] = finite(match[2], f"{path} line {number}")
    for side in ("max", "min"):
        if side not in found:
            raise ValueError(f"{path} holds no worst {side} slack")
    return found["max"], found["min"]


def worst_of(slacks):
    """Worst setup and hold slack over {corner: (setup, hold)}."""
    if not slacks:
        raise ValueError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def route_violations(report_path, log_path):
    """Violations in the detailed router's final report, which must match the router's last count in its log."""
    count = 0
    for number, line in enumerate(read(report_path).splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            count += 1
        elif not (line[0].isspace() and count):
            raise ValueError(f"{report_path} line {number} is no part of a violation: {line!r}")

    # an empty report is taken as clean only where the router's log says so too
    closing = ROUTER_COUNT.findall(read(log_path))
    if not closing:
        raise ValueError(f"{log_path} holds no violation count of the detailed router")
    if int(closing[-1]) != count:
        raise ValueError(f"{report_path} lists {count} violations, the router's last count is {closing[-1]}")
    return count


def design_size(path):
    """Core area in um2 and standard-cell count from the final stage's metrics."""
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is no JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ValueError(f"{path} is no table of metrics")
    for key in (CORE_AREA, CELL_COUNT):
        if key not in metrics:
            raise ValueError(f"{path} has no {key}")
    area = finite(metrics[CORE_AREA], f"{path} {CORE_AREA}")
    cells = finite(metrics[CELL_COUNT], f"{path} {CELL_COUNT}")
    if area <= 0 or cells <= 0 or cells != int(cells):
        raise ValueError(f"{path} gives a core area of {area} and {cells} cells")
    return area, int(cells)
