import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from measure import decks, period_averages, read_columns, settled_value

STEP = 50e-9
PERIOD = 20e-6
FIRST_RISE = 25e-6
HIGH = 1.2


def bench(script, folder, *arguments, **environment):
    """Run a bench script from the project root and return its exit status, figures and stderr."""
    result = subprocess.run([sys.executable, str(ROOT / "benches" / script), *map(str, arguments)], cwd=ROOT,
                            capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder), **environment))
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"([A-Za-z_]\w*) = (\S+)", line)
        assert match, f"stray output line {line!r}"
        figures[match[1]] = float(match[2])
    if result.returncode:
        assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    return result.returncode, figures, result.stderr


def write_table(path, columns):
    """Write vectors as ngspice wrdata does, a complex one as two columns of the same name."""
    names, data = [], []
    for name, values in columns.items():
        parts = [values.real, values.imag] if np.iscomplexobj(values) else [values]
        names += [name] * len(parts)
        data += parts
    np.savetxt(path, np.column_stack(data), fmt="%.12e", header=" ".join(names), comments="")


def chopping_clock(stop, step=STEP):
    """Time grid and ch1 at 50 kHz with 20 ns edges, first rising at 25 us."""
    time = step * np.arange(round(stop / step) + 1)
    corners, levels = [0.0, FIRST_RISE], [0.0, 0.0]
    for rise in np.arange(FIRST_RISE, stop, PERIOD):
        corners += [rise + 20e-9, rise + PERIOD / 2, rise + PERIOD / 2 + 20e-9, rise + PERIOD]
        levels += [HIGH, HIGH, 0.0, 0.0]
    return time, np.interp(time, corners, levels)


def amp_record(path, stop=700e-6, idd=82e-6, sense_step=50e-3, tau=40e-6):
    """amp.txt with a first-order wake-up from 50 us (tau 40 us, 50 mV), a step at 450 us, a gain of 9.98 and chopper ripple."""
    time, ch1 = chopping_clock(stop)
    ripple = 2 * ch1 / HIGH - 1
    sense = sense_step * np.clip((time - 450e-6) / 1e-6, 0, 1)
    output = 5e-3 + 50e-3 * np.exp(-np.clip(time - 50e-6, 0, None) / tau) + 2e-3 * ripple
    output += 9.98 * sense * (1 - np.exp(-np.clip(time - 450e-6, 0, None) / 10e-6))
    write_table(path, {"time": time, "out": 0.9 + output, "ref": np.full_like(time, 0.9), "inp": 0.9 + sense,
                       "ch1": ch1, "idd": idd + 10e-6 * ripple})


# with a 60 us time constant the output is still about 60 uV from final at the step, which
# the mean of the last periods would take for final; the geometric fit reads the true final
@pytest.mark.parametrize("tau", [40e-6, 60e-6])
def test_amp_figures(tmp_path, tau):
    amp_record(tmp_path / "amp.txt", tau=tau)
    status, figures, _ = bench("amp_post.py", tmp_path)
    assert status == 0

    # first period whose exact average is within 200 uV, counted from enable at 10 us, with ch1
    # crossing half its level midway between two samples
    ends = FIRST_RISE + STEP / 2 + PERIOD * np.arange(1, 20)
    starts = ends - PERIOD
    exact = 50e-3 * tau / PERIOD * (np.exp(-(starts - 50e-6) / tau) - np.exp(-(ends - 50e-6) / tau))
    expected = ends[np.flatnonzero(exact <= 200e-6)[0]] - 10e-6
    assert figures["t_wake_us"] == pytest.approx(expected * 1e6, abs=1e-3)
    assert figures["idd_ua"] == pytest.approx(82.0, abs=1e-3)
    assert figures["gain"] == pytest.approx(9.98, abs=1e-4)


def test_amp_timeline_options(tmp_path):
    amp_record(tmp_path / "amp.txt")
    status, figures, _ = bench("amp_post.py", tmp_path, "--enable-us", 30)
    assert status == 0
    assert figures["t_wake_us"] == pytest.approx(bench("amp_post.py", tmp_path)[1]["t_wake_us"] - 20, abs=1e-3)


@pytest.mark.parametrize("record, reason", [
    ({"stop": 650e-6}, "not over"),
    ({"idd": -82e-6}, "not positive"),
    ({"sense_step": 0.0}, "sense step"),
])
def test_amp_bad_run_fails(tmp_path, record, reason):
    amp_record(tmp_path / "amp.txt", **record)
    status, figures, stderr = bench("amp_post.py", tmp_path)
    assert status != 0 and reason in stderr


def test_amp_missing_file_fails(tmp_path):
    status, figures, stderr = bench("amp_post.py", tmp_path)
    assert status != 0 and "no such file" in stderr and not figures


def offset_record(path, offset=35e-6, drift=0.0, tail=0.0, tau=46e-6):
    """offset.txt over 600 us with an input offset, chopper ripple, an output drift (V/s) and a settling tail."""
    time, ch1 = chopping_clock(600e-6)
    output = 10 * offset + 1e-3 * (2 * ch1 / HIGH - 1) + drift * time + 10 * tail * np.exp(-time / tau)
    write_table(path, {"time": time, "out": 1.0 + output, "ref": np.full_like(time, 1.0), "ch1": ch1})


def test_offset_figures(tmp_path):
    offset_record(tmp_path / "offset.txt", offset=-35e-6)
    status, figures, _ = bench("offset_post.py", tmp_path)
    assert status == 0
    assert figures["vos_uv"] == pytest.approx(-35.0, abs=1e-3)
    assert figures["vos_fit_rms_uv"] == pytest.approx(0.0, abs=1e-3)


def test_offset_settling_tail_is_extrapolated(tmp_path):
    # a tail of 1 mV at the input with a 46 us time constant, as at the slow corner,
    # is still above 1 uV in the last period before 250 us, and the fit reads the settled -2 uV through it
    offset_record(tmp_path / "offset.txt", offset=-2e-6, tail=1e-3)
    status, figures, _ = bench("offset_post.py", tmp_path, "--to-us", 250)
    assert status == 0
    assert figures["vos_last_uv"] > -1.0
    assert figures["vos_uv"] == pytest.approx(-2.0, abs=0.01)
    assert figures["vos_ratio"] == pytest.approx(np.exp(-20 / 46), abs=0.002)


def test_offset_drift_fails(tmp_path):
    # a drift is no geometric decay, and the bench can't tell where it would settle
    offset_record(tmp_path / "offset.txt", drift=10.0)
    status, figures, stderr = bench("offset_post.py", tmp_path)
    assert status != 0 and "too slowly" in stderr and not figures


def test_offset_bad_input_fails(tmp_path):
    status, _, stderr = bench("offset_post.py", tmp_path)
    assert status != 0 and "no such file" in stderr
    offset_record(tmp_path / "offset.txt")
    status, _, stderr = bench("offset_post.py", tmp_path, "--from-us", 570)
    assert status != 0 and "period" in stderr
    (tmp_path / "offset.txt").write_text(" time out ref\n 0 1 1\n 1e-9 1 1\n")
    status, _, stderr = bench("offset_post.py", tmp_path)
    assert status != 0 and "no vector ch1" in stderr


# both records hold 250 us in the offset bench's format, in 250 ns steps, with ch1 first rising at 26.25 us.
# the input offset settles to -2 uV from a 1 mV tail with a 46 us time constant, under 1 mV of chopper
# ripple at the output, and the ringing record adds 5 uV at 15 kHz at the input.
def test_offset_clean_decay_passes():
    status, figures, _ = bench("offset_post.py", CASES, "--file", "offset_clean.txt")
    assert status == 0
    assert figures["vos_uv"] == pytest.approx(-2.0, abs=0.01)
    assert figures["vos_fit_rms_uv"] < 0.01


def test_offset_ringing_fails():
    # the decay ratio alone passes this record, whose extrapolation reads 0.1 uV against the settled -2 uV
    data = read_columns(CASES / "offset_ringing.txt", ["time", "out", "ref", "ch1"])
    _, averages = period_averages(data["time"], (data["out"] - data["ref"]) / 10, data["ch1"], 110e-6)
    value, ratio, rms = settled_value(averages)
    assert ratio < 0.9 and abs(value + 2e-6) > 1.5e-6 and rms > 2e-6

    status, figures, stderr = bench("offset_post.py", CASES, "--file", "offset_ringing.txt")
    assert status != 0 and "geometric fit" in stderr and not figures


def loop_file(path, loop, source=2e3, load=50e3):
    """AC file of Middlebrook ratios for a loop with return ratio loop(f)."""
    frequency = np.logspace(1, 9, 401)
    amplifier = loop(frequency) * (source + load) / load
    write_table(path, {"frequency": frequency, "tv": amplifier + source / load, "ti": (amplifier + 1) * load / source})


def one_pole(frequency):
    return 1e3 / (1 + 1j * frequency / 1e3)


def two_pole(frequency):
    return 1e3 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1.5e6))


def test_loop_figures(tmp_path):
    loop_file(tmp_path / "one.txt", one_pole)
    loop_file(tmp_path / "two.txt", two_pole)
    status, figures, _ = bench("loop_post.py", tmp_path, "one.txt:pm_deg:gbw_mhz", "two.txt:two_pm_deg")
    assert status == 0
    assert figures == pytest.approx({"pm_deg": 90.057, "gbw_mhz": 1.0, "two_pm_deg": 60.066}, abs=2e-3)


def test_loop_worst_in_both_orders(tmp_path):
    loop_file(tmp_path / "one.txt", one_pole)
    loop_file(tmp_path / "two.txt", two_pole)
    for joined in ("one.txt+two.txt", "two.txt+one.txt"):
        status, figures, _ = bench("loop_post.py", tmp_path, f"{joined}:pm:gbw")
        assert status == 0
        assert figures == pytest.approx({"pm": 60.066, "gbw": 0.866}, abs=2e-3)


@pytest.mark.parametrize("argument, reason", [
    ("one.txt", "is not FILE"),
    ("one.txt:pm:gbw:more", "is not FILE"),
    ("one.txt:9pm", "is not FILE"),
    ("one.txt+:pm", "is not FILE"),
    ("one.txt:pm:pm", "named twice"),
    ("absent.txt:pm", "no such file"),
    ("real.txt:pm", "complex"),
])
def test_loop_bad_argument_fails(tmp_path, argument, reason):
    loop_file(tmp_path / "one.txt", one_pole)
    write_table(tmp_path / "real.txt", {"frequency": np.logspace(1, 9, 9), "tv": np.ones(9), "ti": np.ones(9)})
    status, figures, stderr = bench("loop_post.py", tmp_path, argument)
    assert status != 0 and reason in stderr and not figures


def tone_environment():
    return {"SIGNOFF_HEADER": str(CASES / "tone_header.sp"), "SIGNOFF_NETLIST": str(CASES / "tone_netlist.sp")}


def test_tone_figures(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    status, figures, stderr = bench("tone.py", tmp_path, "--body", CASES / "tone_body.sp", **tone_environment())
    assert status == 0, stderr
    assert (tmp_path / "held.sp").read_text().splitlines()[3] == ".param hold_level=1"
    assert (tmp_path / "fillin.sp").read_text().splitlines()[3] == ".param hold_level=0"

    # 2 mV added at 1 kHz when held, against about 198 mV of carrier
    assert figures["tone_held_dbc"] == pytest.approx(20 * np.log10(2e-3 / 0.1985), abs=0.05)
    assert figures["tone_fillin_dbc"] < -100
    assert figures["fillin_gain_db"] == pytest.approx(figures["tone_held_dbc"] - figures["tone_fillin_dbc"], abs=1e-3)
    assert figures["held_seconds"] > 0 and figures["fillin_seconds"] > 0


def test_tone_bad_setup_fails(tmp_path):
    body = (CASES / "tone_body.sp").read_text()
    (tmp_path / "no_window.sp").write_text(body.replace("* window_start 0.3m\n", ""))
    (tmp_path / "broken.sp").write_text(body.replace("linear_amp", "absent_amp"))
    (tmp_path / "late.sp").write_text(body.replace("window_start 0.3m", "window_start 0.4m"))

    status, _, stderr = bench("tone.py", tmp_path, "--body", tmp_path / "no_window.sp", **tone_environment())
    assert status != 0 and "window_start" in stderr
    status, _, stderr = bench("tone.py", tmp_path, "--body", tmp_path / "broken.sp", **tone_environment())
    assert status != 0 and "run" in stderr
    status, _, stderr = bench("tone.py", tmp_path, "--body", tmp_path / "late.sp", **tone_environment())
    assert status != 0 and "data cover" in stderr
    status, _, stderr = bench("tone.py", tmp_path, "--body", CASES / "tone_body.sp", SIGNOFF_HEADER="")
    assert status != 0 and "SIGNOFF_HEADER" in stderr


def test_cosim_file_is_linked_in_lower_case(ngspice, tmp_path):
    assert shutil.which("iverilog"), "iverilog is not installed"
    build, folder = tmp_path / "Build", tmp_path / "run"
    build.mkdir()
    folder.mkdir()
    subprocess.run(["iverilog", "-g2012", "-o", str(build / "Divider.vvp"), str(CASES / "divider.v")], check=True)

    deck = decks.cosim_links((CASES / "cosim.sp").read_text().replace("$VVP", str(build / "Divider.vvp")), folder)
    assert 'sim_args=["./divider.vvp"]' in deck
    assert (folder / "divider.vvp").resolve() == build / "Divider.vvp"

    (folder / "cosim.sp").write_text(deck)
    ngspice(folder / "cosim.sp", folder)
    from measure import read_columns, rising_edges
    data = read_columns(folder / "cosim.txt", ["time", "ch1"])
    assert np.diff(rising_edges(data["time"], data["ch1"], 0)) == pytest.approx(PERIOD, abs=20e-9)

    with pytest.raises(ValueError, match="missing"):
        decks.cosim_links('.model x d_cosim sim_args=["/absent/Divider.vvp"]', folder)


FLAT_CORE = """\
.subckt fillin_core inp inn ch1 ch2 sel intp intn ib1 ib2 vdd vlogic vss
X0 a1p p1s inp vss sg13_hv_nmos w=1u l=0.45u
X1 intp s1 c1p vss sg13_hv_nmos w=2u l=0.45u
C0 intp vss 3.1f
.ends
"""


def test_drawn_core_is_accepted_only_flat():
    decks.check_drawn(".subckt other a b\n.ends\n" + FLAT_CORE, "fillin_core")

    schematic = FLAT_CORE.replace("X1 intp s1 c1p vss sg13_hv_nmos w=2u l=0.45u",
                                  "xa1 a1p a1n o1p o1n o1p o1n ib1 tg vdd vss aux_ota")
    with pytest.raises(ValueError, match="schematic"):
        decks.check_drawn(schematic, "fillin_core")
    with pytest.raises(ValueError, match="does not define"):
        decks.check_drawn(FLAT_CORE, "amp_core")
    with pytest.raises(ValueError, match="no devices"):
        decks.check_drawn(".subckt fillin_core a b\nC0 a b 1f\n.ends\n", "fillin_core")


def test_tone_drawn_cell_missing_fails(tmp_path):
    status, _, stderr = bench("tone.py", tmp_path, "--body", CASES / "tone_body.sp", "--drawn", "fillin_core", **tone_environment())
    assert status != 0 and "does not define fillin_core" in stderr
