import math

import numpy as np
import pytest

from model.fillin import (F_CH, PERIOD, Box, Channel, Decay, Edge, Loop, Pulse, Window, aux_transfer, chopping_edge,
                          crossover, fillin_weight, harmonic, held_weight, input_referred_tone, pins_weight,
                          settling_for_width, tone_dbc, white_noise, window_offset)

F_X_FAR = 1e15
QUARTER = PERIOD / 4


def db(value):
    return 20 * math.log10(value)


def delay_weight(delay, f_ch):
    """A chopped channel whose output is inverted for `delay` after each of its two edges."""
    period = 1 / f_ch
    pieces = [Box(0.0, period, 1.0)]
    for edge in (0.0, period / 2):
        pieces += [type(piece)(**{**piece.__dict__, **{key: value + edge for key, value in piece.__dict__.items()
                                                        if key in ("start", "time")}})
                   for piece in chopping_edge(delay, 0.0, 0.0, 0.0)]
    return pieces


def channel(gm=1.0, cross=0.0, kick=0.0, offset=(0.0, 0.0), noise=0.0, first=0.0):
    return Channel(gm=(gm, gm), edges=(Edge(first, first, first, 0.0), Edge(first + PERIOD / 2, first + PERIOD / 2,
                                                                              first + PERIOD / 2, 0.0)),
                   cross=((first + QUARTER, cross), (first + 3 * QUARTER, cross)),
                   kick=((first, kick), (first + PERIOD / 2, kick)), offset=offset, noise=noise)


def windows(skew=0.0, steps=(0.0, 0.0, 0.0, 0.0)):
    """Fill-in windows from 2.5 us: channel 1 first, each of its windows `skew` longer."""
    starts = [QUARTER / 2 + index * QUARTER for index in range(4)]
    ones = [Window(starts[0], starts[1] + skew, 0, steps[0]), Window(starts[2], starts[3] + skew, 1, steps[2])]
    twos = [Window(starts[1] + skew, starts[2], 0, steps[1]), Window(starts[3] + skew, starts[0], 1, steps[3])]
    return ones, twos


def test_pulse_model_known_answer():
    # Rooijers et al., Section II: 20 log(4 T_delay F_CH), -81.94 dB for 1 ns at 20 kHz
    pieces = delay_weight(1e-9, 20e3)
    ideal = [Box(0.0, 1 / 20e3, 1.0)]
    tone = input_referred_tone(pieces, ideal, 2 * 2 * 20e3 - 1e3, 1e3, F_X_FAR, f_ch=20e3)
    assert db(tone) == pytest.approx(-81.94, abs=0.1)
    assert db(tone) == pytest.approx(db(4 * 1e-9 * 20e3), abs=0.01)


def test_twice_the_delay_is_six_db_more():
    ideal = [Box(0.0, PERIOD, 1.0)]
    one = input_referred_tone(delay_weight(1e-9, F_CH), ideal, 199e3, 1e3, F_X_FAR)
    two = input_referred_tone(delay_weight(2e-9, F_CH), ideal, 199e3, 1e3, F_X_FAR)
    assert db(two) - db(one) == pytest.approx(6.02, abs=0.01)


def test_tone_at_the_crossover_is_three_db_below_low_frequency():
    ideal = [Box(0.0, PERIOD, 1.0)]
    pieces = delay_weight(5e-9, F_CH)
    f_x = 5e3
    at_crossover = input_referred_tone(pieces, ideal, 2 * F_CH + f_x, f_x, f_x)
    low = input_referred_tone(pieces, ideal, 2 * F_CH + 1.0, 1.0, f_x)
    assert db(at_crossover) - db(low) == pytest.approx(-3.0, abs=0.02)
    assert abs(aux_transfer(f_x, f_x)) == pytest.approx(1 / math.sqrt(2))


def test_kickback_passes_as_an_input_without_the_crossover():
    pieces = [Box(0.0, PERIOD, 1.0)]
    kicked = pins_weight([channel(kick=1e-9), channel(kick=1e-9, first=QUARTER)])
    # four kicks of 1 ns a period, 4 F_CH times the width at any crossover
    for f_x in (1e3, F_X_FAR):
        assert input_referred_tone(pieces, kicked, 199e3, 1e3, f_x) == pytest.approx(4 * F_CH * 1e-9, rel=1e-3)


def test_gm_mismatch_folds_at_twice_the_chopping_frequency():
    # a mismatch e alternates at 2 F_CH: e / pi of the error at 2 F_CH + 1 kHz, nothing at 4 F_CH - 1 kHz
    mismatch = 0.01
    pair = [channel(gm=1 + mismatch / 2), channel(gm=1 - mismatch / 2, first=QUARTER)]
    pieces = fillin_weight(pair, windows())
    pins = pins_weight(pair)
    assert input_referred_tone(pieces, pins, 2 * F_CH + 1e3, 1e3, F_X_FAR) == pytest.approx(mismatch / math.pi, rel=1e-6)
    assert input_referred_tone(pieces, pins, 4 * F_CH - 1e3, 1e3, F_X_FAR) < 1e-12


@pytest.mark.parametrize("mismatch", [0.01, -0.01])
def test_gm_mismatch_sign_with_window_skew(mismatch):
    # at 4 F_CH a skew d between the windows gives -2 e d F_CH against a step s at each start giving +4 s F_CH
    skew, step = 10e-9, 0.1e-9
    pair = [channel(gm=1 + mismatch / 2), channel(gm=1 - mismatch / 2, first=QUARTER)]
    pieces = fillin_weight(pair, windows(skew, (step,) * 4))
    expected = abs(4 * step - 2 * mismatch * skew) * F_CH
    tone = input_referred_tone(pieces, pins_weight(pair), 4 * F_CH - 1e3, 1e3, F_X_FAR)
    assert tone == pytest.approx(expected, rel=0.01)


def test_steps_of_one_channel_alone_fold_at_twice_the_chopping_frequency():
    # steps s1 where channel 1 comes in and none for channel 2 give 2 F_CH s1 at 2 F_CH, either channel alike
    pair = [channel(), channel(first=QUARTER)]
    one = input_referred_tone(fillin_weight(pair, windows(steps=(1e-9, 0.0, 1e-9, 0.0))), pins_weight(pair),
                              2 * F_CH + 1e3, 1e3, F_X_FAR)
    two = input_referred_tone(fillin_weight(pair, windows(steps=(0.0, 1e-9, 0.0, 1e-9))), pins_weight(pair),
                              2 * F_CH + 1e3, 1e3, F_X_FAR)
    assert one == pytest.approx(2 * F_CH * 1e-9, rel=1e-3)
    assert two == pytest.approx(one, rel=1e-9)


def test_cross_loss_counts_only_inside_the_selected_window():
    # channel 1 sees channel 2's edges at 7.5 and 17.5 us inside its own windows when both are shifted
    inside = Channel(gm=(1.0, 1.0), edges=(), cross=((5e-6, 1e-9), (15e-6, 1e-9)), kick=())
    outside = Channel(gm=(1.0, 1.0), edges=(), cross=((10e-6, 1e-9), (0.0, 1e-9)), kick=())
    other = Channel(gm=(1.0, 1.0), edges=(), cross=(), kick=())
    counted = harmonic(fillin_weight([inside, other], windows()), 0)
    skipped = harmonic(fillin_weight([outside, other], windows()), 0)
    assert counted == pytest.approx(1 - 2e-9 / PERIOD, rel=1e-12)
    assert skipped == pytest.approx(1.0, rel=1e-12)


def test_chopping_edge_areas():
    # output both on from 2 to 9 ns, inverted from 9 to 10 ns, then settling with 5 ns
    assert -sum(piece.coefficient(0) for piece in chopping_edge(10e-9, 2e-9, 9e-9, 5e-9)) == pytest.approx(19e-9)
    # the input flips at 1 ns, before the output makes at 2 ns: lost twice while settling under the old sign
    lost = -sum(piece.coefficient(0) for piece in chopping_edge(1e-9, 2e-9, 3e-9, 0.0))
    assert lost == pytest.approx(2 * 1e-9 + 1e-9)
    with pytest.raises(ValueError):
        chopping_edge(10e-9, 9e-9, 2e-9, 5e-9)


def test_settling_for_width_round_trip_and_limits():
    tau = settling_for_width(30e-9, 16e-9, 2e-9, 15e-9)
    lost = -sum(piece.coefficient(0) for piece in chopping_edge(16e-9, 2e-9, 15e-9, tau))
    assert lost == pytest.approx(30e-9, rel=1e-9)
    with pytest.raises(ValueError):
        settling_for_width(5e-9, 16e-9, 2e-9, 15e-9)


def test_held_weight_counts_every_own_edge():
    held = channel(cross=0.5e-9)
    edged = Channel(gm=(1.0, 1.0), edges=(Edge(4e-9, 0.0, 2e-9, 0.0), Edge(PERIOD / 2 + 4e-9, PERIOD / 2, PERIOD / 2 + 2e-9, 0.0)),
                    cross=held.cross, kick=())
    # each edge loses 2 ns both on and 2 ns inverted, 6 ns; each cross loss 0.5 ns
    assert harmonic(held_weight(edged), 0) == pytest.approx(1 - (2 * 6e-9 + 2 * 0.5e-9) / PERIOD, rel=1e-12)


def test_decay_and_pulse_coefficients():
    omega = 2 * math.pi * F_CH
    assert Decay(0.0, 1e-9, 1.0).coefficient(0) == pytest.approx(1e-9)
    assert abs(Decay(0.0, 1e-9, 1.0).coefficient(omega)) == pytest.approx(1e-9 / math.hypot(1, omega * 1e-9))
    assert Pulse(QUARTER, 1e-9).coefficient(omega) == pytest.approx(1j * 1e-9)


def test_noise_and_offset_of_fill_in():
    pair = [channel(noise=30e-9, offset=(1e-6, -1e-6)), channel(noise=40e-9, offset=(2e-6, 2e-6), first=QUARTER)]
    assert white_noise(pair, windows()) == pytest.approx(math.sqrt((30e-9 ** 2 + 40e-9 ** 2) / 2))
    # channel 1's offset alternates and cancels over its windows, channel 2's does not
    assert window_offset(pair, windows()) == pytest.approx(1e-6)


def test_crossover_formula():
    # the plan's figures: 40 uS, 1.1 uS, 30 pF and 60 uS give about 3.9 kHz
    assert crossover(40e-6, 1.1e-6, 30e-12, 60e-6) == pytest.approx(3.89e3, rel=0.01)
    with pytest.raises(ValueError):
        aux_transfer(1e3, 0.0)


def test_loop_interpolation_and_tone_dbc():
    frequency = np.logspace(2, 6, 41)
    error = 1 / (1 + 1e5 / (1j * frequency))
    gain = 10 * (1 - error)
    loop = Loop(frequency, error, gain)
    assert abs(loop.at(1e3, "gain")) == pytest.approx(abs(10 * (1 - 1 / (1 + 1e5 / 1e3j))), rel=1e-3)
    with pytest.raises(ValueError):
        loop.at(5e6, "gain")
    pieces = delay_weight(1e-9, F_CH)
    ideal = [Box(0.0, PERIOD, 1.0)]
    level = tone_dbc(pieces, ideal, loop, F_X_FAR, 199e3, 1e3)
    expected = db(abs(loop.at(1e3, "gain")) * abs(loop.at(199e3, "error")) * 4 * 1e-9 * F_CH / abs(loop.at(199e3, "gain")))
    assert level == pytest.approx(expected, abs=0.01)


def test_a_weight_that_passes_nothing_fails():
    with pytest.raises(ValueError):
        input_referred_tone([Box(0.0, PERIOD, 0.0)], [Box(0.0, PERIOD, 1.0)], 199e3, 1e3, F_X_FAR)
