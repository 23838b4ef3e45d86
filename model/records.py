"""The fill-in model's parameters from one transient of the core into the integrator.

The sense source reverses once, and every edge of one polarity is paired with
its twin of the other polarity a whole number of chopping periods later. A
difference of twins keeps what is proportional to the signal and drops what is
not (offsets, clock feedthrough, charge injection). The integrator's output is
the integral of the current it takes, so a loss at an edge is read as the gap
between the straight lines of that output before and after the edge.
"""
from dataclasses import dataclass

import numpy as np

from measure.widths import crossings, equivalent_width

from .fillin import PERIOD, Channel, Edge, Window, settling_for_width

# a switch turns off once its gate falls within this of its source (the sg13_hv nmos threshold)
THRESHOLD = 0.8
BEFORE = (1.4e-6, 0.1e-6)
AFTER = (1.0e-6, 2.4e-6)
PINS_WINDOW = (0.05e-6, 2.3e-6, 0.5e-6)
MATCH = 1e-8
LEVEL_SPREAD = 0.02


@dataclass
class Record:
    """The core's transient: time and the vectors by their short names."""
    time: np.ndarray
    vectors: dict

    def __getitem__(self, name):
        return self.vectors[name]

    @property
    def pins(self):
        return self["inp"] - self["inn"]

    @property
    def charge(self):
        """Differential voltage across the integrating capacitors, whose slope is twice the current into the
        integrator over Cint. The output alone also holds the input nodes' voltage, which steps with the
        current at every change of channel."""
        return self["ip"] - self["in"] + self["intp"] - self["intn"]


NAMES = ("inp", "inn", "intp", "intn", "ip", "in", "ch1", "ch2", "sel", "xfill.s1", "xfill.s2",
         "xfill.c1p", "xfill.c1n", "xfill.c2p", "xfill.c2n", "xfill.d1p", "xfill.d2p", "xfill.d2n",
         "xfill.p1s", "xfill.p1x", "xfill.p1sb", "xfill.p1xb", "xfill.p2s", "xfill.p2x", "xfill.p2sb", "xfill.p2xb")


def record(columns):
    """A Record from read_columns' vectors, time strictly rising."""
    time = np.asarray(columns["time"], float)
    if time.ndim != 1 or time.size < 100 or not np.all(np.diff(time) > 0):
        raise ValueError("the core's record needs a strictly rising time of at least 100 points")
    vectors = {}
    for name in NAMES:
        values = np.asarray(columns[name], float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise ValueError(f"vector {name} is missing samples or not finite")
        vectors[name.removeprefix("xfill.")] = values
    return Record(time, vectors)


def mean_over(time, signal, start, stop):
    """Time average of a piecewise-linear signal over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"{start * 1e6:.6g} to {stop * 1e6:.6g} us lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


def line(time, signal, start, stop):
    """Slope and value at `start` of the least-squares line through a piecewise-linear signal over [start, stop]."""
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"{start * 1e6:.6g} to {stop * 1e6:.6g} us lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    if grid.size < 8:
        raise ValueError(f"too few points from {start * 1e6:.6g} to {stop * 1e6:.6g} us for a line")
    # weights of the trapezoid rule, so dense stretches of time points count no more than sparse ones
    weights = np.zeros(grid.size)
    weights[:-1] += np.diff(grid) / 2
    weights[1:] += np.diff(grid) / 2
    slope, intercept = np.polyfit(grid - start, np.interp(grid, time, signal), 1, w=np.sqrt(weights))
    return float(slope), float(intercept)


def deficit(rec, leaves, enters):
    """Charge lost between the capacitors' line before `leaves` and their line after `enters`, in volts
    across them, with the slope after and the level there."""
    slope_before, at_start = line(rec.time, rec.charge, leaves - BEFORE[0], leaves - BEFORE[1])
    slope_after, at_after = line(rec.time, rec.charge, enters + AFTER[0], enters + AFTER[1])
    before = at_start + slope_before * BEFORE[0]
    after = at_after - slope_after * AFTER[0]
    return before - after, slope_after, before


def scaled_part(rows, with_level=True):
    """The part of y that scales with x, and the rest at level zero, from rows (y, x, level, polarity) of
    edges or windows at one phase, polarity being the sign of the input.

    Without the level, y = a + b x over edges of both polarities (a twin difference). With it,
    y = a + c level + b x, which removes what drifts with the integrator's output; that needs
    edges of one polarity at two levels."""
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or rows.shape[1] != 4 or not np.all(np.isfinite(rows)):
        raise ValueError("rows must be finite (y, x, level, polarity) tuples")
    polarity = rows[:, 3]
    if not (np.any(polarity > 0) and np.any(polarity < 0)):
        raise ValueError("the edges are all of one polarity of the input")
    columns = [np.ones(len(rows)), rows[:, 1]]
    if with_level:
        spread = max(np.ptp(rows[polarity > 0, 2]), np.ptp(rows[polarity < 0, 2]))
        if len(rows) < 3 or spread < LEVEL_SPREAD:
            raise ValueError(f"{len(rows)} edges whose levels within a polarity span {spread * 1e3:.3g} mV, "
                             f"too few to separate the integrator's level")
        columns.append(rows[:, 2])
    solution = np.linalg.lstsq(np.column_stack(columns), rows[:, 0], rcond=None)[0]
    return float(solution[1]), float(solution[0])


def twin_voltage_width(rec, signal, plus, minus):
    """Equivalent width of a voltage's dip at an edge, from the difference of its twins."""
    before, after, settle = PINS_WINDOW
    shift = minus - plus
    grid = np.arange(plus - before - settle - 1e-9, plus + after + 1e-9, 0.25e-9)
    difference = (np.interp(grid, rec.time, signal) - np.interp(grid + shift, rec.time, signal)) / 2
    return equivalent_width(grid, difference, plus, before, after, settle)


@dataclass
class Timeline:
    """Edges of the record, the input's reversal, and the first moment that is settled."""
    ch1: np.ndarray
    ch2: np.ndarray
    sel: np.ndarray
    sel_rising: np.ndarray
    reverse: float
    start: float
    end: float
    origin: float

    def polarity(self, moment):
        return 1 if moment < self.reverse else -1

    def clean(self, moment):
        """True when the measurement stretch around an edge is clear of the start, the end and the reversal."""
        low, high = moment - 1.5e-6, moment + 2.45e-6
        return low > self.start and high < self.end and not low - 1.0e-6 <= self.reverse <= high

    def twin(self, moment, edges):
        """The clean edge of the other polarity a whole number of periods later, or None."""
        for other in edges:
            periods = (other - moment) / PERIOD
            if other > moment and abs(periods - round(periods)) * PERIOD < MATCH and self.clean(other) \
                    and self.polarity(other) != self.polarity(moment):
                return float(other)
        return None

    def pairs(self, edges):
        """Each clean edge of the first polarity with its twin."""
        found = []
        for moment in edges:
            if self.polarity(moment) == 1 and self.clean(moment):
                other = self.twin(moment, edges)
                if other is not None:
                    found.append((float(moment), other))
        return found

    def phase(self, moment):
        return (moment - self.origin) % PERIOD

    def selected(self, rec, moment):
        """The channel (0 or 1) that the selector passes to the integrator at a moment."""
        return int(np.interp(moment, rec.time, rec["sel"]) > np.max(rec["sel"]) / 2)


def timeline(rec, start):
    """Edges of ch1, ch2 and sel at half their high level, and the reversal of the pins."""
    def edges(name, direction=0):
        high = np.max(rec[name])
        if high < 0.5:
            raise ValueError(f"{name} never goes high")
        return crossings(rec.time, rec[name], high / 2, direction)

    # the pins' mean over each half microsecond, since each chopping edge kicks them past zero
    bins = np.arange(start, rec.time[-1] - 0.5e-6, 0.5e-6)
    means = np.array([mean_over(rec.time, rec.pins, low, low + 0.5e-6) for low in bins])
    flips = np.flatnonzero(np.diff(np.sign(means)) != 0)
    if flips.size != 1 or means[0] <= 0:
        raise ValueError(f"the pins must be positive at the start and reverse once, found {flips.size} reversals")
    reversal = bins[flips[0] + 1]
    ch1 = edges("ch1")
    if not np.any(ch1 >= start):
        raise ValueError("no ch1 edge after the start")
    return Timeline(ch1, edges("ch2"), edges("sel"), edges("sel", 1), float(reversal), start,
                    float(rec.time[-1]), float(ch1[ch1 >= start][0]))


def first_crossing(rec, name, level, direction, after, within=1e-6):
    """First crossing of a vector through a level in one direction within `within` after a moment."""
    found = crossings(rec.time, rec[name], level, direction)
    found = found[(found > after) & (found < after + within)]
    if not found.size:
        raise ValueError(f"{name} does not cross {level:.4g} V within {within * 1e6:g} us of {after * 1e6:.6g} us")
    return float(found[0])


def level(rec, name, moment):
    return float(np.interp(moment, rec.time, rec[name]))


def selector_edge(rec, moment, rising, vdd):
    """Times at which the outgoing channel leaves the integrator and the incoming one leaves its dummy,
    and the break-before-make gap, from the shared driver node that falls at a selector edge."""
    falling, closing = ("s1", "s2") if rising else ("s2", "s1")
    dummy = "d2p" if rising else "d1p"
    leaves = first_crossing(rec, falling, level(rec, "intp", moment) + THRESHOLD, -1, moment)
    enters = first_crossing(rec, falling, level(rec, dummy, moment) + THRESHOLD, -1, moment)
    opens = first_crossing(rec, falling, vdd / 2, -1, moment)
    closes = first_crossing(rec, closing, vdd / 2, 1, moment)
    return leaves, enters, opens - moment, closes - opens


def chopper_timing(rec, channel, moment):
    """When the input chopper's new switches close and the output chopper's new switches make and old
    ones break, at one chopping edge of a channel, after the clock's edge at `moment`."""
    prefix = f"p{channel + 1}"
    straight_in = np.interp(moment + 1e-6, rec.time, rec[f"{prefix}s"]) > np.max(rec[f"{prefix}s"]) / 2
    new_in, new_out, old_out = (f"{prefix}s", f"{prefix}xb", f"{prefix}sb") if straight_in else \
        (f"{prefix}x", f"{prefix}sb", f"{prefix}xb")
    pins = (level(rec, "inp", moment) + level(rec, "inn", moment)) / 2
    outputs = "c1" if channel == 0 else "c2"
    out = (level(rec, f"{outputs}p", moment) + level(rec, f"{outputs}n", moment)) / 2
    closes = first_crossing(rec, new_in, pins + THRESHOLD, 1, moment)
    makes = first_crossing(rec, new_out, out + THRESHOLD, 1, moment)
    breaks = first_crossing(rec, old_out, out + THRESHOLD, -1, moment)
    return closes - moment, makes - moment, breaks - moment





def window_slope(rec, start, stop):
    """Mean slope of the capacitors' voltage over a selector window, from its two halves, and the pins' mean."""
    first, _ = line(rec.time, rec.charge, start + AFTER[0], start + AFTER[1])
    second, _ = line(rec.time, rec.charge, stop - BEFORE[0], stop - BEFORE[1])
    return (first + second) / 2, mean_over(rec.time, rec.pins, start + AFTER[0], stop - BEFORE[1])


def selector_figures(delays, gaps, handovers):
    """The selector's worst figures: the largest handover skew, the shortest and longest break-before-make
    gap, and the difference of its mean delays to channel 1 (delays[0]) and to channel 2 (delays[1])."""
    if not (len(delays) == 2 and all(len(values) for values in delays) and len(gaps) and len(handovers)):
        raise ValueError("no selector edge was read")
    return {"handover_ns": np.max(np.abs(handovers)) * 1e9,
            "gap_ns": np.min(gaps) * 1e9,
            "gap_max_ns": np.max(gaps) * 1e9,
            "sel_delay_to_one_ns": np.mean(delays[0]) * 1e9,
            "sel_delay_to_two_ns": np.mean(delays[1]) * 1e9,
            "sel_skew_ns": abs(np.mean(delays[0]) - np.mean(delays[1])) * 1e9}


def _phase_key(timing, moment):
    """The phase of a moment in whole nanoseconds, so that edges a few picoseconds apart share it."""
    return (round(timing.phase(moment) * 1e9) % round(PERIOD * 1e9)) * 1e-9


def _grouped(found, name, count):
    """The groups of a measurement by phase, failing unless exactly `count` phases were found."""
    if len(found) != count:
        raise ValueError(f"{name}: edges at {len(found)} phases, {count} needed")
    return dict(sorted(found.items()))


@dataclass
class Extracted:
    """Channels and selector windows for the model, and the core's own figures."""
    channels: tuple
    windows: tuple
    figures: dict


def extract(rec, start, cint, vdd, noise=0.0):
    """The model's channels and windows and the core's figures, from one record of the core."""
    timing = timeline(rec, start)
    chopping = (timing.ch1, timing.ch2)
    clean = {name: [float(moment) for moment in edges if timing.clean(moment)]
             for name, edges in (("ch1", timing.ch1), ("ch2", timing.ch2), ("sel", timing.sel))}

    # the pins' own dip at every chopping edge, the kickback, from twins
    kick = []
    for channel, edges in enumerate(chopping):
        found = {}
        for plus, minus in timing.pairs(edges):
            found.setdefault(_phase_key(timing, plus), []).append(twin_voltage_width(rec, rec.pins, plus, minus))
        kick.append({phase: float(np.mean(values)) for phase, values in
                     _grouped(found, f"kickback of channel {channel + 1}", 2).items()})

    # chopping edges as the selected channel sees them: its own edges while held, the other's in its windows
    own, cross, own_timing = [{}, {}], [{}, {}], [{}, {}]
    for channel, name in enumerate(("ch1", "ch2")):
        for moment in clean[name]:
            selected = timing.selected(rec, moment)
            phase = _phase_key(timing, moment)
            if selected == channel:
                own[channel].setdefault(phase, []).append((*deficit(rec, moment, moment), timing.polarity(moment)))
                own_timing[channel].setdefault(phase, []).append(chopper_timing(rec, channel, moment))
            else:
                cross[selected].setdefault(phase, []).append((*deficit(rec, moment, moment), timing.polarity(moment)))

    # channel 2's own edges on its dummy load, while channel 1 is held, from twins
    dummy = rec["d2p"] - rec["d2n"]
    dummy_found, dummy_timing = {}, {}
    for plus, minus in timing.pairs(timing.ch2):
        if timing.selected(rec, plus) == 0 and timing.selected(rec, minus) == 0:
            phase = _phase_key(timing, plus)
            dummy_found.setdefault(phase, []).append(twin_voltage_width(rec, dummy, plus, minus))
            dummy_timing.setdefault(phase, []).extend([chopper_timing(rec, 1, plus), chopper_timing(rec, 1, minus)])

    # selector edges: where each window starts and ends, the loss at its start, the driver timing
    rising = timing.sel_rising
    selector, windows_found, delays, gaps, handovers = {}, {}, ([], []), [], []
    for moment in clean["sel"]:
        incoming = int(np.min(np.abs(rising - moment)) < MATCH)
        leaves, enters, delay, gap = selector_edge(rec, moment, incoming == 1, vdd)
        delays[incoming].append(delay)
        gaps.append(gap)
        handovers.append(enters - leaves)
        phase = _phase_key(timing, moment)
        selector.setdefault(phase, []).append((incoming, leaves - moment, enters - moment,
                                               (*deficit(rec, leaves, enters), timing.polarity(moment))))

        # the incoming channel's slope over the quarter period after the edge, where no other selector edge falls
        stop = moment + PERIOD / 4
        if stop < timing.end and not np.any((timing.sel > moment + MATCH) & (timing.sel < stop - BEFORE[0])):
            slope, pins = window_slope(rec, moment, stop)
            _, _, middle = deficit(rec, moment, moment)
            windows_found.setdefault(phase, []).append((slope, pins, middle, timing.polarity(moment)))
    selector = _grouped(selector, "selector edges", 4)

    # windows: each channel from where it leaves its dummy to where it leaves the integrator
    phases = list(selector)
    edge_phases = [sorted(kick[0]), sorted(kick[1])]

    def state(channel, moment):
        first, second = edge_phases[channel]
        return 0 if first <= moment % PERIOD < second else 1

    windows, steps, gm_found = ([], []), {}, ([{}, {}], [{}, {}])
    for index, phase in enumerate(phases):
        rows = selector[phase]
        incoming = rows[0][0]
        enters = float(np.mean([row[2] for row in rows]))
        following = phases[(index + 1) % 4]
        leaves = float(np.mean([row[1] for row in selector[following]]))
        start = (phase + enters) % PERIOD
        stop = (following + leaves) % PERIOD
        steps[phase], _ = scaled_part([row[3] for row in rows])
        windows[incoming].append(Window(start, stop, state(incoming, start), steps[phase]))
        if phase in windows_found:
            gm_found[incoming][state(incoming, start)].setdefault(phase, []).extend(windows_found[phase])
    if not all(len(own_windows) == 2 for own_windows in windows):
        raise ValueError("the selector does not give each channel two windows a period")

    channels = []
    for channel in (0, 1):
        gm, offset = [], []
        for chopper_state in (0, 1):
            rows = [row for values in gm_found[channel][chopper_state].values() for row in values]
            if not rows:
                raise ValueError(f"channel {channel + 1}: no whole window in chopper state {chopper_state}")
            gain, intercept = scaled_part(rows)
            gm.append(cint * gain)
            offset.append(intercept / gain)

        edges = []
        if channel == 0:
            losses = _grouped(own[0], "channel 1's own edges, held", 2)
            timings = own_timing[0]
        else:
            losses = _grouped(dummy_found, "channel 2's own edges on its dummy", 2)
            timings = dummy_timing
        for phase, rows in losses.items():
            if channel == 0:
                loss, _ = scaled_part(rows, with_level=False)
            else:
                loss = float(np.mean(rows))
            closes, makes, breaks = np.mean(timings[phase], axis=0)
            tau = settling_for_width(loss - kick[channel][phase], closes, makes, breaks)
            edges.append(Edge(phase + closes, phase + makes, phase + breaks, tau))

        crossing = _grouped(cross[channel], f"channel {channel + 1} selected at the other's edges", 2)
        other = 1 - channel
        cross_widths = tuple((phase, scaled_part(rows)[0] - kick[other][phase]) for phase, rows in crossing.items())
        channels.append(Channel(gm=tuple(gm), edges=tuple(edges), cross=cross_widths,
                                kick=tuple(kick[channel].items()), offset=tuple(offset), noise=noise))

    # the dummy against the integrator: the deselected channel's swing over the selected one's, held
    ratios = []
    for plus, minus in timing.pairs(timing.ch1):
        if timing.selected(rec, plus) == 0 and timing.selected(rec, minus) == 0:
            def swing(name):
                values = rec[f"{name}p"] - rec[f"{name}n"]
                return mean_over(rec.time, values, plus + AFTER[0], plus + AFTER[1]) - \
                    mean_over(rec.time, values, minus + AFTER[0], minus + AFTER[1])
            ratios.append(abs(swing("c2")) / abs(swing("c1")))
    if not ratios:
        raise ValueError("no held edge of channel 1 with a twin, for the dummy's ratio")

    gm = [float(np.mean(channel.gm)) for channel in channels]
    figures = selector_figures(delays, gaps, handovers)
    kicks = [width for channel in channels for _, width in channel.kick]
    held = [scaled_part(rows, with_level=False)[0] for rows in own[0].values()]
    figures.update({
        "tau_held_ns": np.mean(held) * 1e9,
        "settling_ns": np.mean([edge.tau for edge in channels[0].edges]) * 1e9,
        "tau_dummy_2_ns": np.mean([np.mean(rows) for rows in dummy_found.values()]) * 1e9,
        "step_ns": np.mean(np.abs(list(steps.values()))) * 1e9,
        "step_signed_ns": np.mean(list(steps.values())) * 1e9,
        "kickback_ns": np.mean(kicks) * 1e9,
        "kickback_1_ns": np.mean([width for _, width in channels[0].kick]) * 1e9,
        "kickback_2_ns": np.mean([width for _, width in channels[1].kick]) * 1e9,
        "cross_ns": np.mean([width for channel in channels for _, width in channel.cross]) * 1e9,
        "dummy_ratio": np.mean(ratios),
        "window_1_us": np.mean([window.length for window in windows[0]]) * 1e6,
        "window_2_us": np.mean([window.length for window in windows[1]]) * 1e6,
        "gm_1_us": gm[0] * 1e6,
        "gm_2_us": gm[1] * 1e6,
        "gm_mismatch_pct": 100 * (gm[0] - gm[1]) / np.mean(gm),
        "gm_aux_us": np.mean(gm) * 1e6,
        "offset_1_uv": (channels[0].offset[0] - channels[0].offset[1]) / 2 * 1e6,
        "offset_2_uv": (channels[1].offset[0] - channels[1].offset[1]) / 2 * 1e6,
    })
    return Extracted(tuple(channels), windows, {name: float(value) for name, value in figures.items()})
