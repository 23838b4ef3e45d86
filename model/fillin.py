"""Pulse model of chopper intermodulation in the fill-in path.

The auxiliary path's current into the integrator is Gm e(t) w(t), where e is the
error at the amplifier's pins and w is a weight that repeats every chopping
period T = 1 / F_CH. An ideal chopped channel has w = 1. Every imperfection is a
piece added to w: a box, an exponential decay or a pulse of known area, each near
a chopping or selector edge. For a short delay T_d at each chopping edge the
pulse model gives a tone of 4 T_d F_CH against the error (Rooijers et al.,
"A Fill-In Technique for Robust IMD Suppression in Chopper Amplifiers",
Section II); here the Fourier coefficients of the pieces give it at any input
frequency.

An input at f_in mixes with harmonic k of w into f_in + k F_CH. A product that
lands at f_t is input-referred as e W_k / W_0 and reaches the output through the
offset-correction loop, f_x / (f_x + j f_t), because it is made inside a channel.
The input kickback is a dip of the pins' own voltage at each chopping edge, a
weight p(t) on the pins, and passes through the closed loop as an input does.
"""
import cmath
import math
from dataclasses import dataclass

import numpy as np

F_CH = 50e3
PERIOD = 1 / F_CH


@dataclass(frozen=True)
class Box:
    """Weight `height` over [start, start + length)."""
    start: float
    length: float
    height: float

    def coefficient(self, omega):
        if omega == 0:
            return self.height * self.length
        stop = self.start + self.length
        return self.height * (cmath.exp(-1j * omega * self.start) - cmath.exp(-1j * omega * stop)) / (1j * omega)


@dataclass(frozen=True)
class Decay:
    """Weight `height` exp(-(t - start) / tau) from start on."""
    start: float
    tau: float
    height: float

    def coefficient(self, omega):
        return self.height * self.tau * cmath.exp(-1j * omega * self.start) / (1 + 1j * omega * self.tau)


@dataclass(frozen=True)
class Pulse:
    """A narrow loss of `width` seconds of signal at `time` (an equivalent width)."""
    time: float
    width: float

    def coefficient(self, omega):
        return -self.width * cmath.exp(-1j * omega * self.time)


def harmonic(pieces, k, period=PERIOD):
    """Fourier coefficient W_k of the periodic weight made of the pieces."""
    omega = 2 * math.pi * k / period
    return sum(piece.coefficient(omega) for piece in pieces) / period


def _decayed(after, tau):
    """exp(-after / tau), with tau = 0 a step that has already settled."""
    return math.exp(-after / tau) if tau > 0 else float(after == 0)


def chopping_edge(closes, makes, breaks, tau):
    """Pieces of one chopping edge of a channel, against the new chopper state.

    The input chopper's new switches close at `closes`. Its gap before that
    leaves the transconductor's gates holding the old sign, so the channel's
    output y is -1 before `closes` and 1 - 2 exp(-(t - closes) / tau) after.
    The output chopper makes its new switches at `makes` and breaks the old
    ones at `breaks`, so its sign is -1, then 0 while both conduct, then +1.
    The weight is y times that sign, less the ideal 1.
    """
    if breaks < makes:
        raise ValueError("the output chopper breaks before it makes")
    if tau < 0:
        raise ValueError("settling time constant is negative")
    pieces = [Box(makes, breaks - makes, -1.0)]

    # before makes: the old output sign, so the weight falls only once the input has flipped
    if closes < makes:
        pieces += [Box(closes, makes - closes, -2.0), Decay(closes, tau, 2.0),
                   Decay(makes, tau, -2.0 * _decayed(makes - closes, tau))]

    # after breaks: the new output sign, inverted until the input flips
    if closes > breaks:
        pieces += [Box(breaks, closes - breaks, -2.0), Decay(closes, tau, -2.0)]
    else:
        pieces.append(Decay(breaks, tau, -2.0 * _decayed(breaks - closes, tau)))
    return pieces


def settling_for_width(width, closes, makes, breaks, upper=1e-6):
    """Time constant at which one chopping edge loses `width` seconds of signal."""
    def lost(tau):
        return -sum(piece.coefficient(0) for piece in chopping_edge(closes, makes, breaks, tau)).real

    if not lost(0) <= width <= lost(upper):
        raise ValueError(f"a width of {width * 1e9:.4g} ns lies outside {lost(0) * 1e9:.4g} to "
                         f"{lost(upper) * 1e9:.4g} ns, what the drivers' timing allows")
    low, high = 0.0, upper
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if lost(middle) < width else (low, middle)
    return (low + high) / 2


@dataclass(frozen=True)
class Edge:
    """One chopping edge of a channel: when its input switches close, when its output
    switches make and break, and the channel's settling time constant after it."""
    closes: float
    makes: float
    breaks: float
    tau: float

    def pieces(self):
        return chopping_edge(self.closes, self.makes, self.breaks, self.tau)


@dataclass
class Channel:
    """One auxiliary channel as the integrator sees it.

    gm: transconductance while selected, in each of its two chopper states (S)
    edges: its two chopping edges within the period
    cross: (time, width) of the losses while selected at the other channel's
        chopping edges, the pins' own dip left out
    kick: (time, width) of the pins' dip at its own chopping edges
    offset: input-referred offset in each chopper state (V)
    noise: input-referred white noise (V/rtHz)
    """
    gm: tuple
    edges: tuple
    cross: tuple
    kick: tuple
    offset: tuple = (0.0, 0.0)
    noise: float = 0.0


@dataclass(frozen=True)
class Window:
    """One stretch in which the selector passes a channel to the integrator, in a given
    chopper state of that channel, with the equivalent width lost at its start."""
    start: float
    stop: float
    state: int
    step: float = 0.0

    @property
    def length(self):
        return (self.stop - self.start) % PERIOD


def held_weight(channel):
    """Weight of the selector held on one channel: each of its own edges, and the other channel's edges seen while selected."""
    pieces = [Box(0.0, PERIOD, 1.0)]
    for edge in channel.edges:
        pieces += edge.pieces()
    return pieces + [Pulse(time, width) for time, width in channel.cross]


def fillin_weight(channels, windows):
    """Weight of fill-in: each channel over its own windows, scaled by its transconductance in that window,
    with the loss at each window's start and the losses inside it."""
    mean = np.mean([channel.gm for channel in channels])
    pieces = []
    for channel, own in zip(channels, windows):
        for window in own:
            scale = channel.gm[window.state] / mean
            pieces += [Box(window.start, window.length, scale), Pulse(window.start, scale * window.step)]
            pieces += [Pulse(time, scale * width) for time, width in channel.cross if _inside(time, window)]
    return pieces


def pins_weight(channels):
    """Weight of the pins' own voltage: the kickback of every chopping edge of both channels."""
    pieces = [Box(0.0, PERIOD, 1.0)]
    for channel in channels:
        pieces += [Pulse(time, width) for time, width in channel.kick]
    return pieces


def _inside(time, window):
    """True when a time falls inside a window, the period wrapping round."""
    return (time - window.start) % PERIOD < window.length


def aux_transfer(f_tone, f_x):
    """Offset-correction loop's transfer of a channel-made error to the output, f_x / (f_x + j f)."""
    if f_x <= 0:
        raise ValueError("the crossover frequency must be positive")
    return f_x / (f_x + 1j * f_tone)


def input_referred_tone(channel_pieces, pins_pieces, f_in, f_tone, f_x, f_ch=F_CH):
    """Amplitude at f_tone, against the error's amplitude at f_in, of what the pieces make at the pins' level."""
    period = 1 / f_ch
    channel_gain = harmonic(channel_pieces, 0, period)
    pins_gain = harmonic(pins_pieces, 0, period)
    if abs(channel_gain) == 0 or abs(pins_gain) == 0:
        raise ValueError("a weight passes no signal")
    phasor = 0
    # cos(2 pi f_in t) holds e^(+j) and e^(-j) halves; each lands at f_tone through its own harmonic
    for sign in (1, -1):
        k = (f_tone - sign * f_in) / f_ch
        if abs(k - round(k)) > 1e-9:
            continue
        k = int(round(k))
        phasor += 0.5 * (harmonic(channel_pieces, k, period) / channel_gain * aux_transfer(f_tone, f_x)
                         + harmonic(pins_pieces, k, period) / pins_gain)
    return 2 * abs(phasor)


def crossover(gm_aux, gm_cor, cint, gm1):
    """Auxiliary crossover f_x = Gm_aux Gm_cor / (2 pi Cint gm1)."""
    return gm_aux * gm_cor / (2 * math.pi * cint * gm1)


@dataclass
class Loop:
    """Main path at its gain of 10 into its load: error at the pins and output, each over the input at the pins."""
    frequency: np.ndarray
    error: np.ndarray
    gain: np.ndarray

    def at(self, frequency, name):
        values = getattr(self, name)
        if not self.frequency[0] <= frequency <= self.frequency[-1]:
            raise ValueError(f"{frequency:g} Hz lies outside the loop's sweep")
        logf = np.log(self.frequency)
        magnitude = np.exp(np.interp(math.log(frequency), logf, np.log(np.abs(values))))
        phase = np.interp(math.log(frequency), logf, np.unwrap(np.angle(values)))
        return magnitude * cmath.exp(1j * phase)


def tone_dbc(pieces, pins, loop, f_x, f_in, f_tone):
    """Tone at f_tone in dB against the carrier at the output, for an input at f_in."""
    relative = input_referred_tone(pieces, pins, f_in, f_tone, f_x)
    if relative == 0:
        return -math.inf
    output = abs(loop.at(f_tone, "gain")) * abs(loop.at(f_in, "error")) * relative
    return 20 * math.log10(output / abs(loop.at(f_in, "gain")))


def white_noise(channels, windows):
    """Input-referred white noise of fill-in: each channel's noise power for its share of the period."""
    power = gain = 0.0
    for channel, own in zip(channels, windows):
        for window in own:
            share = window.length / PERIOD
            power += share * (channel.gm[window.state] * channel.noise) ** 2
            gain += share * channel.gm[window.state]
    return math.sqrt(power) / gain


def window_offset(channels, windows):
    """Input-referred offset that the channels' own offsets leave over whole windows of fill-in."""
    current = gain = 0.0
    for channel, own in zip(channels, windows):
        for window in own:
            current += window.length * channel.gm[window.state] * channel.offset[window.state]
            gain += window.length * channel.gm[window.state]
    return current / gain
