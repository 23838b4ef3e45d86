import pytest

from conftest import CASES, ROOT
from measure import check_steps, read_columns, read_time_points, tone_dbc, tone_level, tran_max_step

PRESENT = (199e3, 1e3, 50e3, 100e3, 200e3)


def test_simulator_floor_below_100_dbc(ngspice, tmp_path):
    deck = CASES / "floor.sp"
    max_step = tran_max_step(deck.read_text())
    assert max_step == tran_max_step((ROOT / "benches" / "tone.sp").read_text())

    ngspice(deck, tmp_path)
    check_steps(read_time_points(tmp_path / "floor_steps.txt"), 0.5e-3, 1.5e-3, max_step)
    data = read_columns(tmp_path / "floor.txt", ["time", "out", "ref"])
    output = data["out"] - data["ref"]

    # 20 mV through a gain of 10 with a pole at 1.6 MHz
    carrier = tone_level(data["time"], output, 199e3, 0.5e-3, 1.5e-3, PRESENT)
    assert carrier == pytest.approx(0.2, rel=0.02)
    assert tone_dbc(data["time"], output, 1e3, 199e3, 0.5e-3, 1.5e-3, PRESENT) < -100
