import numpy as np
import pytest

from model.bench import load, read_blocks, read_loop
from model.records import (NAMES, Record, deficit, line, mean_over, record, scaled_part, selector_figures,
                           timeline)

SLOPE = 3.7e3


def uneven_time(stop, dense=(5e-6, 6e-6)):
    """Time points every 10 ns, and every 0.1 ns inside one dense stretch, as a simulator takes them."""
    coarse = np.arange(0.0, stop, 10e-9)
    fine = np.arange(dense[0], dense[1], 0.1e-9)
    return np.unique(np.concatenate([coarse, fine, [stop]]))


def ramp_record(time, output, pins=None):
    vectors = {name.removeprefix("xfill."): np.zeros_like(time) for name in NAMES}
    vectors["ip"] = output / 2
    vectors["in"] = -output / 2
    if pins is not None:
        vectors["inp"] = pins
    return Record(time, vectors)


def test_line_and_mean_weigh_time_not_points():
    time = uneven_time(10e-6)
    signal = 2.0 + SLOPE * time
    slope, start = line(time, signal, 4e-6, 7e-6)
    assert slope == pytest.approx(SLOPE, rel=1e-9)
    assert start == pytest.approx(2.0 + SLOPE * 4e-6, rel=1e-9)
    step = np.where(time < 5.5e-6, 0.0, 1.0)
    assert mean_over(time, step, 4e-6, 7e-6) == pytest.approx(0.5, abs=1e-3)
    with pytest.raises(ValueError):
        line(time, signal, 9e-6, 11e-6)


def test_deficit_reads_charge_lost_at_an_edge():
    # 0.5 ns of signal lost at 5 us, and the output moves on at the same slope
    time = uneven_time(10e-6)
    output = SLOPE * time - SLOPE * 0.5e-9 * (time > 5e-6)
    lost, slope, level = deficit(ramp_record(time, output), 5e-6, 5e-6)
    assert lost / slope == pytest.approx(0.5e-9, rel=1e-6)
    assert level == pytest.approx(SLOPE * 5e-6, rel=1e-6)


def test_deficit_between_two_windows_counts_the_gap_between_them():
    # the outgoing window ends at 5 us, the incoming one starts 10 ns later at another slope
    time = uneven_time(10e-6)
    output = np.where(time < 5e-6, SLOPE * time, SLOPE * 5e-6 + 1.01 * SLOPE * np.clip(time - 5.01e-6, 0, None))
    lost, slope, _ = deficit(ramp_record(time, output), 5e-6, 5.01e-6)
    assert lost == pytest.approx(0.0, abs=1e-9)
    assert slope == pytest.approx(1.01 * SLOPE, rel=1e-9)


def test_scaled_part_removes_the_level():
    width, drift = 0.4e-9, 1e-5
    rows = [(width * slope + 100e-6 + drift * level, slope, level, np.sign(slope))
            for slope, level in ((SLOPE, 0.03), (SLOPE, 0.10), (-SLOPE, 0.14), (-SLOPE, 0.06))]
    assert scaled_part(rows)[0] == pytest.approx(width, rel=1e-6)
    # a twin difference alone reads the drift as signal
    assert scaled_part([rows[1], rows[2]], with_level=False)[0] != pytest.approx(width, rel=0.05)


def test_scaled_part_refuses_what_it_cannot_separate():
    with pytest.raises(ValueError):
        scaled_part([(1e-6, SLOPE, 0.0, 1), (2e-6, SLOPE, 0.1, 1), (3e-6, SLOPE, 0.2, 1)])
    with pytest.raises(ValueError):
        scaled_part([(1e-6, SLOPE, 0.05, 1), (-1e-6, -SLOPE, 0.05, -1)])
    with pytest.raises(ValueError):
        scaled_part([(1e-6, SLOPE, float("nan"), 1), (-1e-6, -SLOPE, 0.05, -1)], with_level=False)
    with pytest.raises(ValueError):
        scaled_part([(1e-6, SLOPE, 0.05), (-1e-6, -SLOPE, 0.05)], with_level=False)


def test_scaled_part_with_an_offset_larger_than_the_signal():
    # an offset of three times the signal keeps every slope positive; the input's polarity still separates them
    width, gain = 0.4e-9, SLOPE / 2e-3
    rows = [(width * gain * (sign * 2e-3 + 6e-3) + 50e-6, gain * (sign * 2e-3 + 6e-3), 0.0, sign) for sign in (1, -1)]
    assert scaled_part(rows, with_level=False)[0] == pytest.approx(width, rel=1e-9)


def test_selector_figures_pick_the_worst_in_either_order():
    for gaps, handovers in (([13e-9, 15e-9], [-2e-12, 1e-12]), ([15e-9, 13e-9], [1e-12, -2e-12])):
        figures = selector_figures(([3e-9, 3.2e-9], [2e-9]), gaps, handovers)
        assert figures["gap_ns"] == pytest.approx(13)
        assert figures["gap_max_ns"] == pytest.approx(15)
        assert figures["handover_ns"] == pytest.approx(0.002)
        assert figures["sel_skew_ns"] == pytest.approx(1.1)
    assert selector_figures(([2e-9], [3.1e-9]), [1e-9], [0.0])["sel_skew_ns"] == pytest.approx(1.1)
    with pytest.raises(ValueError):
        selector_figures(([], [2e-9]), [1e-9], [0.0])


def pins_and_clocks(reversals):
    time = np.arange(0.0, 60e-6, 10e-9)
    sign = np.ones_like(time)
    for moment in reversals:
        sign = np.where(time >= moment, -sign, sign)
    rec = ramp_record(time, SLOPE * time, pins=2e-3 * sign)
    clock = ((time // 10e-6) % 2) * 1.2
    rec.vectors["ch1"] = clock
    rec.vectors["ch2"] = np.roll(clock, 500)
    rec.vectors["sel"] = ((time // 5e-6) % 2) * 1.2
    return rec


def test_timeline_finds_the_one_reversal():
    timing = timeline(pins_and_clocks([33e-6]), 21e-6)
    assert timing.reverse == pytest.approx(33e-6, abs=0.5e-6)
    assert timing.origin == pytest.approx(30e-6, abs=20e-9)
    with pytest.raises(ValueError):
        timeline(pins_and_clocks([33e-6, 45e-6]), 21e-6)


def test_record_refuses_missing_or_broken_vectors():
    time = np.arange(0.0, 2e-6, 10e-9)
    columns = {"time": time, **{name: np.zeros_like(time) for name in NAMES}}
    assert set(record(columns).vectors) == {name.removeprefix("xfill.") for name in NAMES}
    broken = dict(columns, inp=np.full_like(time, np.nan))
    with pytest.raises(ValueError):
        record(broken)
    del columns["sel"]
    with pytest.raises(KeyError):
        record(columns)


def test_blocks_file_known_and_broken(tmp_path):
    path = tmp_path / "model_blocks.txt"
    path.write_text("gm1 7.3615E-05 gm_cor 1.34026E-06 cint 2.98441E-11 vn_channel 3.44998E-08 vint_cm 1.37392\n")
    assert read_blocks(path)["cint"] == pytest.approx(29.8441e-12)
    path.write_text("gm1 7.3615E-05 gm_cor 1.34026E-06 cint 2.98441E-11 vn_channel 3.44998E-08\n")
    with pytest.raises(ValueError):
        read_blocks(path)
    path.write_text("gm1 7.3615E-05 gm_cor x cint 2.98441E-11 vn_channel 3.44998E-08 vint_cm 1.37392\n")
    with pytest.raises(ValueError):
        read_blocks(path)
    with pytest.raises(ValueError):
        read_blocks(tmp_path / "missing.txt")


def test_loop_file_must_rise(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("frequency error error gain gain\n100 1e-5 1e-4 10 0\n200 2e-5 2e-4 10 0\n")
    assert read_loop(path).gain[1] == pytest.approx(10)
    path.write_text("frequency error error gain gain\n200 1e-5 1e-4 10 0\n100 2e-5 2e-4 10 0\n")
    with pytest.raises(ValueError):
        read_loop(path)


def test_saved_model_reads_back(tmp_path):
    from model.bench import Model
    from model.fillin import Channel, Edge, Loop, Window
    frequency = np.logspace(2, 6, 5)
    loop = Loop(frequency, 1 / (1 + 1e5 / (1j * frequency)), 10 / (1 + 1j * frequency / 1e6))
    pair = tuple(Channel(gm=(55e-6, 55.1e-6), edges=(Edge(16e-9, 2e-9, 15e-9, 12e-9), Edge(10.016e-6, 10.002e-6, 10.015e-6, 12e-9)),
                         cross=((5e-6, 0.4e-9), (15e-6, 0.3e-9)), kick=((0.0, 0.6e-9), (10e-6, 0.6e-9))) for _ in range(2))
    windows = ([Window(2.5e-6, 7.5e-6, 0, 1e-9), Window(12.5e-6, 17.5e-6, 1, 0.1e-9)],
               [Window(7.5e-6, 12.5e-6, 0, 1e-9), Window(17.5e-6, 2.5e-6, 1, 0.1e-9)])
    model = Model(pair, windows, loop, 5e3, {"f_x_khz": 5.0})
    model.save(tmp_path / "model.json")
    assert load(tmp_path / "model.json").tones(199e3, 1e3) == pytest.approx(model.tones(199e3, 1e3), abs=1e-9)


def test_sweep_takes_the_largest_product_below_the_band_and_never_the_input():
    from model.bench import Model
    from model.fillin import Channel, Edge, Loop, Window
    from model.sweep import largest_tones
    frequency = np.logspace(2, 6.5, 50)
    loop = Loop(frequency, np.full(frequency.shape, 0.8 + 0j), np.full(frequency.shape, 10 + 0j))
    pair = tuple(Channel(gm=(55e-6, 55e-6), edges=(Edge(16e-9, 2e-9, 15e-9, 12e-9), Edge(10.016e-6, 10.002e-6, 10.015e-6, 12e-9)),
                         cross=(), kick=()) for _ in range(2))
    windows = ([Window(2.5e-6, 7.5e-6, 0), Window(12.5e-6, 17.5e-6, 1)],
               [Window(7.5e-6, 12.5e-6, 0), Window(17.5e-6, 2.5e-6, 1)])
    model = Model(pair, windows, loop, 1e12, {})
    held, fillin = largest_tones(model, [3e3, 97e3, 103e3, 130e3])
    # an input below the band is no product, and neither is one with nothing within 5 kHz of 2 F_CH
    assert np.isnan(held[0]) and np.isnan(held[3])
    # inputs on either side of 2 F_CH land at 3 kHz through the same harmonic
    assert held[1] == pytest.approx(held[2], abs=1e-6)
    assert held[1] == pytest.approx(model.tones(97e3, 3e3)[0])
