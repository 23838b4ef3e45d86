from collections import defaultdict
from pathlib import Path
from typing import NamedTuple

from .script import Parser, report, run
from .spice import spice_number

CELL = "fillin_core"

# clock and selector lines, each swinging from vss to vdd
LINES = ("s1", "s2", "s1b", "s2b", "p1s", "p1x", "p1sb", "p1xb", "p2s", "p2x", "p2sb", "p2xb")

# differential pairs of the signal path, p against n
PAIRS = ("o1", "c1", "d1", "o2", "c2", "d2", "int")

# nets of channel 1 and their mirrors in channel 2
MIRRORS = tuple((f"{stem}1{side}", f"{stem}2{side}") for stem in "aocd" for side in "pn") + (
    ("p1s", "p2s"), ("p1x", "p2x"), ("p1sb", "p2sb"), ("p1xb", "p2xb"), ("s1", "s2"), ("s1b", "s2b"))


class Coupling(NamedTuple):
    charge: float
    line: str
    pair: str
    positive: float
    negative: float


class Mirror(NamedTuple):
    percent: float
    first: str
    second: str
    first_total: float
    second_total: float


def cell_lines(text, cell):
    """Lines of the first definition of CELL, continuations joined, numbered as in the file."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.lstrip().startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line.lstrip()[1:])
        else:
            joined.append((number, line))

    body = None
    for number, line in joined:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if body is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                body = []
        elif keyword == ".ends":
            return body
        elif keyword == ".subckt":
            raise ValueError(f"line {number}: a subcircuit inside {cell}, which an extraction does not hold")
        else:
            body.append((number, line))
    if body is None:
        raise ValueError(f"the netlist does not define {cell}")
    raise ValueError(f"{cell} has no .ends")


def capacitors(text, cell=CELL):
    """Capacitance between each two nets of CELL, as {frozenset of the two net names: farads}, parallel
    capacitors summed. Each capacitor line must be 'name net net value'."""
    between = defaultdict(float)
    for number, line in cell_lines(text, cell):
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) != 4:
            raise ValueError(f"line {number} is not 'name net net value': {line.strip()!r}")
        try:
            farads = spice_number(words[3])
        except ValueError:
            raise ValueError(f"line {number} holds no capacitance: {line.strip()!r}") from None
        if farads < 0:
            raise ValueError(f"line {number} holds a negative capacitance: {line.strip()!r}")
        first, second = words[1].lower(), words[2].lower()
        if first != second:
            between[frozenset((first, second))] += farads
    if not between:
        raise ValueError(f"{cell} holds no capacitors")
    return dict(between)


def nets(between):
    return {net for key in between for net in key}


def require(between, names):
    """Fail unless every net named is a plate of some capacitor."""
    missing = sorted(set(names) - nets(between))
    if missing:
        raise ValueError(f"no capacitor reaches {', '.join(missing)}")


def total(between, net):
    return sum(farads for key, farads in between.items() if net in key)


def couplings(between, swing):
    """|C(line, p) - C(line, n)| x swing in coulombs for every clock or selector line and signal pair."""
    require(between, LINES + tuple(f"{pair}{side}" for pair in PAIRS for side in "pn"))
    found = []
    for line in LINES:
        for pair in PAIRS:
            positive = between.get(frozenset((line, f"{pair}p")), 0.0)
            negative = between.get(frozenset((line, f"{pair}n")), 0.0)
            found.append(Coupling(abs(positive - negative) * swing, line, pair, positive, negative))
    return found


def mirrors(between):
    """Total capacitance of every net of channel 1 and of its mirror, and the larger over the smaller, less one,
    in percent."""
    require(between, [net for pair in MIRRORS for net in pair])
    found = []
    for first, second in MIRRORS:
        first_total, second_total = total(between, first), total(between, second)
        if min(first_total, second_total) <= 0:
            raise ValueError(f"{first if first_total <= 0 else second} has no capacitance")
        percent = (max(first_total, second_total) / min(first_total, second_total) - 1) * 100
        found.append(Mirror(percent, first, second, first_total, second_total))
    return found


def describe(coupling, mirror):
    """Two lines naming the line, pair and nets that give the figures."""
    return (f"coupled charge from {coupling.line} into {coupling.pair}p and {coupling.pair}n, "
            f"{coupling.positive * 1e15:.4g} and {coupling.negative * 1e15:.4g} fF\n"
            f"channel ratio from {mirror.first} and {mirror.second}, "
            f"{mirror.first_total * 1e15:.4g} and {mirror.second_total * 1e15:.4g} fF in total\n")


def table(found_couplings, found_mirrors):
    """Every line against every pair, and every net of channel 1 against its mirror, as text."""
    rows = ["line pair c_p_ff c_n_ff charge_fc"]
    rows += [f"{item.line} {item.pair} {item.positive * 1e15:.4f} {item.negative * 1e15:.4f} {item.charge * 1e15:.4f}"
             for item in found_couplings]
    rows += ["", "channel_1 channel_2 total_1_ff total_2_ff difference_pct"]
    rows += [f"{item.first} {item.second} {item.first_total * 1e15:.3f} {item.second_total * 1e15:.3f} {item.percent:.2f}"
             for item in found_mirrors]
    return "\n".join(rows) + "\n"


def figures(text, swing, cell=CELL):
    """coupled_charge_fc and channel_ratio_pct of CELL in a netlist, with the text that names their nets."""
    if not swing > 0:
        raise ValueError(f"a swing of {swing} V")
    between = capacitors(text, cell)
    found_couplings, found_mirrors = couplings(between, swing), mirrors(between)
    coupling = max(found_couplings, key=lambda item: item.charge)
    mirror = max(found_mirrors, key=lambda item: item.percent)
    values = {"coupled_charge_fc": coupling.charge * 1e15, "channel_ratio_pct": mirror.percent}
    return values, describe(coupling, mirror), table(found_couplings, found_mirrors)


def main():
    parser = Parser(description="Coupled charge and channel ratio of the drawn core, from a netlist that holds its extraction.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--vdd", type=float, required=True, help="swing of the clock and selector lines, V")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--table", action="store_true", help="print every line, pair and mirror as well")
    options = parser.parse_args()

    if not options.netlist.is_file():
        raise ValueError(f"{options.netlist} is missing")
    values, text, rows = figures(options.netlist.read_text(errors="replace"), options.vdd, options.cell)
    print(text, end="", flush=True)
    if options.table:
        print(rows, end="", flush=True)
    report(values)


if __name__ == "__main__":
    run(main)
