import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from measure import offset_from_slopes, period_slopes

STEP = 20e-9
PERIOD = 20e-6
FIRST_RISE = 10e-6
HIGH = 1.2
STOP = 111e-6
INPUT_STEP = 71.25e-6


def clock(stop=STOP):
    """Time grid and ch1 at 50 kHz with 20 ns edges, first rising at 10 us."""
    time = STEP * np.arange(round(stop / STEP) + 1)
    corners, levels = [0.0, FIRST_RISE], [0.0, 0.0]
    for rise in np.arange(FIRST_RISE, stop, PERIOD):
        corners += [rise + 20e-9, rise + PERIOD / 2, rise + PERIOD / 2 + 20e-9, rise + PERIOD]
        levels += [HIGH, HIGH, 0.0, 0.0]
    return time, np.interp(time, corners, levels)


def core_record(path, offset=3e-6, slope_per_volt=1.8e6, step=2e-3, drift=0.0, stop=STOP):
    """core_offset.txt: an integrator output whose slope is slope_per_volt (V/s per V) times the input plus offset,
    with ripple in step with ch1 and a drift of the zero-input slope (V/s per s)."""
    time, ch1 = clock(stop)
    ripple = np.sin(2 * np.pi * time / PERIOD * 4) * (ch1 / HIGH)
    pins = np.where(time >= INPUT_STEP, step, 0.0) + 20e-6 + 5e-6 * ripple
    slope = slope_per_volt * (pins - 20e-6 - 5e-6 * ripple + offset) + drift * time
    output = 40e-3 + np.concatenate(([0.0], np.cumsum(np.diff(time) * (slope[1:] + slope[:-1]) / 2))) + 2e-3 * ripple
    columns = {"time": time, "ip": 1.4 + output / 2, "in": 1.4 - output / 2, "ch1": ch1,
               "inp": 0.9 + pins / 2, "inn": 0.9 - pins / 2}
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.12e", header=" ".join(columns), comments="")


def post(folder, *arguments):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "core_offset_post.py"), *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    figures = dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, figures, result.stderr


@pytest.mark.parametrize("offset", [3e-6, -47e-6])
def test_offset_known_answer(tmp_path, offset):
    core_record(tmp_path / "core_offset.txt", offset=offset)
    status, figures, stderr = post(tmp_path)
    assert status == 0, stderr
    assert figures["vos_uv"] == pytest.approx(offset * 1e6, abs=0.02)
    assert figures["vos_spread_uv"] == pytest.approx(0.0, abs=0.01)
    assert figures["int_out_mv"] == pytest.approx(40 + 1.8e6 * offset * 50.01e-6 * 1e3, abs=0.01)


def test_offset_with_inverting_gain(tmp_path):
    core_record(tmp_path / "core_offset.txt", offset=-12e-6, slope_per_volt=-2.5e6)
    status, figures, _ = post(tmp_path)
    assert status == 0
    assert figures["vos_uv"] == pytest.approx(-12.0, abs=0.02)


def test_drift_shows_in_spread(tmp_path):
    # the zero-input slope drifts by 1.8 V/s each 20 us period, 1 uV of input
    core_record(tmp_path / "core_offset.txt", drift=1.8 / PERIOD)
    status, figures, _ = post(tmp_path)
    assert status == 0
    assert figures["vos_spread_uv"] == pytest.approx(1.0, rel=0.02)


def test_bad_records_fail(tmp_path):
    status, figures, stderr = post(tmp_path)
    assert status != 0 and "no such file" in stderr and not figures

    core_record(tmp_path / "core_offset.txt", step=0.0)
    status, figures, stderr = post(tmp_path)
    assert status != 0 and "step" in stderr and not figures

    core_record(tmp_path / "core_offset.txt", stop=80e-6)
    status, figures, stderr = post(tmp_path)
    assert status != 0 and "no whole ch1 period" in stderr

    core_record(tmp_path / "core_offset.txt")
    status, figures, stderr = post(tmp_path, "--from-us", 50)
    assert status != 0 and "at least 2 period slopes" in stderr

    (tmp_path / "core_offset.txt").write_text("time ip in ch1 inp\n0 1 1 0 1\n1e-9 1 1 0 1\n")
    status, figures, stderr = post(tmp_path)
    assert status != 0 and "no vector inn" in stderr


def test_slopes_at_ch1_edges():
    time, ch1 = clock()
    signal = 3.0 * time + 1e-3 * np.sin(2 * np.pi * time / PERIOD)
    starts, slopes = period_slopes(time, signal, ch1, 20e-6, 100e-6)
    assert starts == pytest.approx([30.01e-6, 50.01e-6, 70.01e-6], abs=1e-12)
    assert slopes == pytest.approx(3.0, abs=1e-6)


def test_offset_from_slopes_in_both_orders():
    assert offset_from_slopes([1.0, 1.0], [4601.0], 2e-3) == pytest.approx((2e-3 / 4600, 0.0))
    assert offset_from_slopes([-1.0, -1.0], [-4601.0], 2e-3) == pytest.approx((2e-3 / 4600, 0.0))
    assert offset_from_slopes([4601.0, 4601.0], [1.0], -2e-3) == pytest.approx((4601 * 2e-3 / 4600, 0.0))
    value, spread = offset_from_slopes([1.0, 1.2], [4601.1], 2e-3)
    assert spread == pytest.approx(0.2 * 2e-3 / 4600, rel=1e-9)


@pytest.mark.parametrize("zero, stepped, step", [
    ([1.0], [4601.0], 2e-3),
    ([1.0, 1.0], [], 2e-3),
    ([1.0, 1.0], [1.0], 2e-3),
    ([1.0, 2.0], [1.5], 2e-3),
    ([1.0, np.nan], [4601.0], 2e-3),
    ([1.0, 1.0], [4601.0], 0.0),
])
def test_offset_from_slopes_refuses(zero, stepped, step):
    with pytest.raises(ValueError):
        offset_from_slopes(zero, stepped, step)


def test_crossover_in_khz(tmp_path):
    # integrator loop crossing at 5 kHz, and the same file read in MHz and Hz
    frequency = np.logspace(0, 8, 401)
    loop = 5e3 / (1j * frequency) / (1 + 1j * frequency / 2e6)
    source, load = 2e3, 50e3
    amplifier = loop * (source + load) / load
    columns = {"frequency": frequency, "tv": amplifier + source / load, "ti": (amplifier + 1) * load / source}
    names, data = [], []
    for name, values in columns.items():
        parts = [values.real, values.imag] if np.iscomplexobj(values) else [values]
        names += [name] * len(parts)
        data += parts
    np.savetxt(tmp_path / "aux_loop.txt", np.column_stack(data), fmt="%.12e", header=" ".join(names), comments="")

    result = subprocess.run([sys.executable, str(ROOT / "benches" / "loop_post.py"), "aux_loop.txt:aux_loop_pm_deg:f_x_khz",
                             "aux_loop.txt:pm_again:f_x_mhz", "aux_loop.txt:pm_hz:f_x_hz"], cwd=ROOT,
                            capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    figures = dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    assert figures["f_x_khz"] == pytest.approx(5.0, rel=0.01)
    assert figures["f_x_mhz"] == pytest.approx(5e-3, rel=0.01)
    assert figures["f_x_hz"] == pytest.approx(5e3, rel=0.01)
    assert figures["aux_loop_pm_deg"] == pytest.approx(90 - np.degrees(np.arctan(5e3 / 2e6)), abs=0.05)
