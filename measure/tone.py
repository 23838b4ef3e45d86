import re

import numpy as np

from .spice import spice_number
from .wrdata import read_columns

CYCLE_TOLERANCE = 1e-4
GRID_TOLERANCE = 1e-4
# the time points are written with 12 digits, so a step at the maximum can read a few ppb over it
STEP_TOLERANCE = 1e-6
CONTINUATION = re.compile(r"\n[ \t]*\+")


def uniform_step(time):
    """Step of a uniform time grid."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time needs at least 2 samples")
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (time.size - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > GRID_TOLERANCE * step:
        raise ValueError("time grid is not uniform (linearize before wrdata)")
    return step


def tone_level(time, signal, frequency, start, stop, present=(), max_step=10e-9):
    """Peak amplitude at one frequency over the window [start, stop), by a single-bin DFT."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal)
    if np.iscomplexobj(signal) or signal.shape != time.shape:
        raise ValueError("signal must be real and match time sample for sample")
    step = uniform_step(time)
    if step > max_step * (1 + GRID_TOLERANCE):
        raise ValueError(f"time step {step * 1e9:.4g} ns exceeds {max_step * 1e9:.4g} ns")

    # nearest grid points, so a window edge a rounding error off still counts
    inside = (time >= start - step / 2) & (time < stop - step / 2)
    count = int(np.count_nonzero(inside))
    span = count * step
    if abs(span - (stop - start)) > step / 2:
        raise ValueError(f"data cover {span * 1e6:.6g} us of the {(stop - start) * 1e6:.6g} us window")

    for named in (frequency, *present):
        cycles = named * span
        if named <= 0 or round(cycles) < 1 or abs(cycles - round(cycles)) > CYCLE_TOLERANCE:
            raise ValueError(f"window of {span * 1e6:.6g} us holds {cycles:.6g} periods of {named:g} Hz, not a whole number")

    window = time[inside] - time[inside][0]
    phasor = np.sum(signal[inside] * np.exp(-2j * np.pi * frequency * window))
    return 2 * abs(phasor) / count


def tone_dbc(time, signal, tone, carrier, start, stop, present=(), max_step=10e-9):
    """Level of a tone in dB against a carrier, both read over the same window."""
    named = (tone, carrier, *present)
    tone_amplitude = tone_level(time, signal, tone, start, stop, named, max_step)
    carrier_amplitude = tone_level(time, signal, carrier, start, stop, named, max_step)
    if carrier_amplitude == 0 or tone_amplitude == 0:
        raise ValueError("tone or carrier reads exactly zero")
    return 20 * np.log10(tone_amplitude / carrier_amplitude)


def tran_max_step(deck):
    """Maximum step stated by the one .tran line of a deck, its fourth value."""
    lines = [line.split() for line in CONTINUATION.sub(" ", deck).splitlines()]
    trans = [words for words in lines if words and words[0].lower() == ".tran"]
    if len(trans) != 1:
        raise ValueError(f"the deck holds {len(trans)} .tran lines, not 1")
    values = [word for word in trans[0][1:] if word.lower() != "uic"]
    if len(values) < 4:
        raise ValueError(f"'{' '.join(trans[0])}' states no maximum step")
    step = spice_number(values[3])
    if not step > 0:
        raise ValueError(f"'{' '.join(trans[0])}' states a maximum step of {step:g}")
    return step


def steps_control(start, name):
    """Control lines that write the simulator's own time points, from the last one before START, to file NAME."""
    return "\n".join([
        f"let steps_first = length(time) - mean(time ge {start:.12g}) * length(time) - 1",
        "let steps_first = steps_first * (steps_first ge 0)",
        "let steps_time = time[steps_first, length(time) - 1]",
        "setscale steps_time",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"wrdata {name} steps_time",
        "setscale time",
        "unlet steps_first steps_time",
    ]) + "\n"


def read_time_points(path):
    """Time points of a file written by steps_control."""
    columns = read_columns(path)
    if list(columns) != ["steps_time"]:
        raise ValueError(f"{path}: vectors {' '.join(columns)}, not steps_time alone")

    # wrdata writes the vector twice, as scale and as itself, which reads as one complex vector
    points = columns["steps_time"]
    if not np.iscomplexobj(points) or not np.array_equal(points.real, points.imag):
        raise ValueError(f"{path}: the scale and the time points differ")
    return points.real


def check_steps(time, start, stop, max_step):
    """Largest step between raw time points that reaches into [start, stop], failing where one exceeds max_step."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time points need at least 2 samples")
    if not np.all(np.isfinite(time)):
        raise ValueError("time points hold nan or inf")
    if not max_step > 0 or not stop > start:
        raise ValueError(f"no step check over [{start:g}, {stop:g}] with a maximum of {max_step:g}")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise ValueError(f"time goes back after {time[:-1][steps < 0][0] * 1e6:.6g} us")
    slack = STEP_TOLERANCE * max_step
    if time[0] > start + slack or time[-1] < stop - slack:
        raise ValueError(f"time points run from {time[0] * 1e6:.6g} to {time[-1] * 1e6:.6g} us, "
                         f"short of the window from {start * 1e6:.6g} to {stop * 1e6:.6g} us")

    reaching = np.flatnonzero((time[1:] > start) & (time[:-1] < stop))
    worst = reaching[np.argmax(steps[reaching])]
    if steps[worst] > max_step + slack:
        raise ValueError(f"step of {steps[worst] * 1e9:.6g} ns after {time[worst] * 1e6:.6g} us "
                         f"exceeds the maximum of {max_step * 1e9:.6g} ns")
    return steps[worst]
