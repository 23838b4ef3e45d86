import pytest

from conftest import CASES
from measure import read_columns, tone_dbc, tone_level

PRESENT = (199e3, 1e3, 50e3, 100e3, 200e3)


def test_simulator_floor_below_100_dbc(ngspice, tmp_path):
    ngspice(CASES / "floor.sp", tmp_path)
    data = read_columns(tmp_path / "floor.txt", ["time", "out", "ref"])
    output = data["out"] - data["ref"]

    # 20 mV through a gain of 10 with a pole at 1.6 MHz
    carrier = tone_level(data["time"], output, 199e3, 0.5e-3, 1.5e-3, PRESENT)
    assert carrier == pytest.approx(0.2, rel=0.02)
    assert tone_dbc(data["time"], output, 1e3, 199e3, 0.5e-3, 1.5e-3, PRESENT) < -100
