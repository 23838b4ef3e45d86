import numpy as np
import pytest

from conftest import ROOT
from measure import check_steps, read_time_points, tone_dbc, tone_level, tran_max_step, uniform_step

PRESENT = (199e3, 1e3, 50e3, 100e3, 200e3)


def record(step=10e-9, stop=1.3e-3, start=0.2e-3):
    """A carrier, a small tone, clock tones and DC on a uniform grid."""
    time = start + step * np.arange(round((stop - start) / step) + 1)
    signal = (0.9 + 0.2 * np.sin(2 * np.pi * 199e3 * time + 0.3) + 3e-3 * np.cos(2 * np.pi * 1e3 * time - 1.1)
              + 5e-3 * np.sin(2 * np.pi * 50e3 * time) + 2e-3 * np.sin(2 * np.pi * 150e3 * time) + 1e-3 * np.sin(2 * np.pi * 200e3 * time))
    return time, signal


def test_known_amplitudes():
    time, signal = record()
    assert tone_level(time, signal, 1e3, 0.3e-3, 1.3e-3, PRESENT) == pytest.approx(3e-3, rel=1e-6)
    assert tone_level(time, signal, 199e3, 0.3e-3, 1.3e-3, PRESENT) == pytest.approx(0.2, rel=1e-6)
    assert tone_dbc(time, signal, 1e3, 199e3, 0.3e-3, 1.3e-3, PRESENT) == pytest.approx(20 * np.log10(3e-3 / 0.2), abs=1e-4)


def test_tone_and_carrier_not_swapped():
    time, signal = record()
    assert tone_dbc(time, signal, 199e3, 1e3, 0.3e-3, 1.3e-3, PRESENT) == pytest.approx(-20 * np.log10(3e-3 / 0.2), abs=1e-4)


def test_window_edges_a_rounding_error_off():
    time, signal = record()
    assert tone_level(time + 1e-15, signal, 1e3, 0.3e-3, 1.3e-3, PRESENT) == pytest.approx(3e-3, rel=1e-6)


def test_partial_periods_fail():
    time, signal = record()
    with pytest.raises(ValueError, match="not a whole number"):
        tone_level(time, signal, 1e3, 0.3e-3, 1.2995e-3, PRESENT)
    with pytest.raises(ValueError, match="of 1000 Hz"):
        tone_level(time, signal, 200e3, 0.3e-3, 0.8e-3, (1e3,))


def test_window_outside_data_fails():
    time, signal = record()
    with pytest.raises(ValueError, match="data cover"):
        tone_level(time, signal, 1e3, 0.35e-3, 1.35e-3, PRESENT)


def test_coarse_grid_fails():
    time, signal = record(step=20e-9)
    with pytest.raises(ValueError, match="exceeds 10 ns"):
        tone_level(time, signal, 1e3, 0.3e-3, 1.3e-3, PRESENT)


def test_non_uniform_grid_fails():
    time, signal = record()
    time[5000] += 2e-9
    with pytest.raises(ValueError, match="not uniform"):
        tone_level(time, signal, 1e3, 0.3e-3, 1.3e-3, PRESENT)
    with pytest.raises(ValueError, match="not uniform"):
        uniform_step(time[::-1])


def test_garbled_signal_fails():
    time, signal = record()
    with pytest.raises(ValueError, match="real"):
        tone_level(time, signal[:-1], 1e3, 0.3e-3, 1.3e-3, PRESENT)
    with pytest.raises(ValueError, match="real"):
        tone_level(time, signal + 0j, 1e3, 0.3e-3, 1.3e-3, PRESENT)
    with pytest.raises(ValueError, match="at least 2"):
        uniform_step(time[:1])


def raw_points(steps, start=0.4e-3, stop=1.6e-3):
    """Time points that repeat the given steps from start to past stop."""
    pattern = np.resize(steps, int((stop - start) / min(steps)) + 2)
    time = start + np.concatenate(([0.0], np.cumsum(pattern)))
    return time[:np.searchsorted(time, stop) + 1]


def write_points(path, time):
    lines = [" steps_time          steps_time"] + [f" {value:.12e}  {value:.12e}" for value in time]
    path.write_text("\n".join(lines) + "\n")


def test_largest_step_in_window():
    time = raw_points([20e-9, 50e-9, 30e-9])
    assert check_steps(time, 0.5e-3, 1.5e-3, 50e-9) == pytest.approx(50e-9, rel=1e-9)
    assert check_steps(time, 0.5e-3, 1.5e-3, 60e-9) == pytest.approx(50e-9, rel=1e-9)


@pytest.mark.parametrize("at", [0.5e-3, 1.499e-3])
def test_one_long_step_found_early_or_late(at):
    time = raw_points([10e-9])
    time[np.searchsorted(time, at) + 1:] += 35e-9
    assert check_steps(time, 0.5e-3, 1.5e-3, 50e-9) == pytest.approx(45e-9, rel=1e-6)


@pytest.mark.parametrize("at", [0.5e-3 - 20e-9, 1.0e-3, 1.5e-3 - 20e-9])
def test_step_just_over_fails(at):
    time = raw_points([10e-9])
    index = np.searchsorted(time, at)
    time[index + 1:] += 40.01e-9
    with pytest.raises(ValueError, match="exceeds the maximum of 50 ns"):
        check_steps(time, 0.5e-3, 1.5e-3, 50e-9)


def test_step_over_outside_window_passes():
    time = raw_points([10e-9])
    for at in (0.45e-3, 1.55e-3):
        index = np.searchsorted(time, at)
        time[index + 1:] += 190e-9
    time[-1] = max(time[-1], 1.5e-3)
    assert check_steps(time, 0.5e-3, 1.5e-3, 50e-9) == pytest.approx(10e-9, rel=1e-6)


def test_step_ending_at_window_start_passes():
    time = np.concatenate(([0.2e-3], raw_points([10e-9], start=0.5e-3)))
    assert check_steps(time, 0.5e-3, 1.5e-3, 50e-9) == pytest.approx(10e-9, rel=1e-6)
    with pytest.raises(ValueError, match="exceeds"):
        check_steps(time, 0.5e-3 - 1e-9, 1.5e-3, 50e-9)


def test_points_short_of_window_fail():
    time = raw_points([10e-9], start=0.6e-3)
    with pytest.raises(ValueError, match="short of the window"):
        check_steps(time, 0.5e-3, 1.5e-3, 50e-9)
    with pytest.raises(ValueError, match="short of the window"):
        check_steps(time, 0.7e-3, 1.7e-3, 50e-9)


def test_garbled_points_fail():
    time = raw_points([10e-9])
    with pytest.raises(ValueError, match="goes back"):
        check_steps(time[::-1], 0.5e-3, 1.5e-3, 50e-9)
    time[300] = np.nan
    with pytest.raises(ValueError, match="nan"):
        check_steps(time, 0.5e-3, 1.5e-3, 50e-9)
    with pytest.raises(ValueError, match="at least 2"):
        check_steps(time[:1], 0.5e-3, 1.5e-3, 50e-9)


def test_points_file_round_trip(tmp_path):
    time = raw_points([20e-9, 50e-9, 30e-9])
    write_points(tmp_path / "steps.txt", time)
    assert check_steps(read_time_points(tmp_path / "steps.txt"), 0.5e-3, 1.5e-3, 50e-9) == pytest.approx(50e-9, rel=1e-6)


def test_missing_or_garbled_points_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read_time_points(tmp_path / "absent.txt")
    time = raw_points([10e-9])

    (tmp_path / "other.txt").write_text("\n".join([" time  out"] + [f" {value:.12e}  0.5" for value in time]))
    with pytest.raises(ValueError, match="not steps_time alone"):
        read_time_points(tmp_path / "other.txt")
    write_points(tmp_path / "cut.txt", time)
    (tmp_path / "cut.txt").write_text((tmp_path / "cut.txt").read_text()[:-20])
    with pytest.raises(ValueError, match="cells against"):
        read_time_points(tmp_path / "cut.txt")
    write_points(tmp_path / "differ.txt", time)
    lines = (tmp_path / "differ.txt").read_text().splitlines()
    lines[5] = lines[5].split()[0] + "  1.0e-3"
    (tmp_path / "differ.txt").write_text("\n".join(lines))
    with pytest.raises(ValueError, match="differ"):
        read_time_points(tmp_path / "differ.txt")


def test_max_step_is_the_tran_lines_fourth_value():
    assert tran_max_step((ROOT / "benches" / "tone.sp").read_text()) == pytest.approx(50e-9)
    assert tran_max_step("* deck\n.TRAN 10n 1.5m\n+ 0 20n uic\n.end\n") == pytest.approx(20e-9)
    assert tran_max_step(".tran 10n 1.5m 0.2m 10n\n") == pytest.approx(10e-9)


@pytest.mark.parametrize("deck, reason", [
    ("* deck\n.end\n", "0 .tran lines"),
    (".tran 10n 1.5m 0 50n\n.tran 10n 1m 0 50n\n", "2 .tran lines"),
    (".tran 10n 1.5m\n", "no maximum step"),
    (".tran 10n 1.5m 0 uic\n", "no maximum step"),
    (".tran 10n 1.5m 0 fifty\n", "not a SPICE number"),
    (".tran 10n 1.5m 0 0\n", "maximum step of 0"),
])
def test_tran_line_without_maximum_fails(deck, reason):
    with pytest.raises(ValueError, match=reason):
        tran_max_step(deck)
