import os
import re
import subprocess
import sys

import numpy as np

from conftest import ROOT

SCRIPT = ROOT / "benches" / "band_post.py"

FREQUENCY = 100 * 10 ** (np.arange(0, 57) / 20)
F_CH = 50e3
F_X = 5e3
GAIN = 10.0

# output densities of the closed loop at gain 10; the channel's input pair has a 40 khz flicker
# corner, so with its choppers static it would read about 600 nv/rthz at 100 hz
AUX_WHITE = 30e-9
AUX_CORNER = 40e3
MAIN_WHITE = 20e-9
MAIN_CORNER = 20e3
RESISTOR = 12e-9


def aux_transfer(frequency):
    """Channel output current to the output: an integrator, then the loop's gain of 10 above f_x."""
    return GAIN * F_X / np.abs(F_X + 1j * frequency)


def main_suppression(frequency):
    """The offset-correction loop removes the main path's error below f_x."""
    return np.abs(1j * frequency / (F_X + 1j * frequency))


def densities(frequency=FREQUENCY):
    """Output densities of three generators: the channel's pair, the main pair and the gain network."""
    aux_input = AUX_WHITE * np.sqrt(1 + AUX_CORNER / frequency)
    aux = aux_input * aux_transfer(frequency)
    main = MAIN_WHITE * np.sqrt(1 + MAIN_CORNER / frequency) * GAIN * main_suppression(frequency)
    resistor = RESISTOR * GAIN * np.ones_like(frequency)
    return {"n.xfl.xa1.xm1.nsg13_hv_pmos": aux, "n.xmainl.xm1.nsg13_hv_pmos": main, "r.xgainl.xr1": resistor}


def write_record(folder, parts=None, total=None, transfer=None, frequency=FREQUENCY):
    """band.raw with each generator and its sources, and inject.txt, as the noise bench writes them."""
    parts = densities(frequency) if parts is None else parts
    output = np.sqrt(sum(values ** 2 for values in parts.values())) if total is None else total
    vectors = [("frequency", frequency), ("inoise_spectrum", output / GAIN)]
    for device, values in parts.items():
        vectors.append((f"onoise_{device}", values))
        vectors.append((f"onoise_{device}_flicker", values * 0.8))
        vectors.append((f"onoise_{device}_flicker", values * 0))
        vectors.append((f"onoise_{device}_thermal", values * 0.6))
    vectors.append(("onoise_spectrum", output))
    lines = ["Title: test record", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(vectors)]
    lines.append("Values:")
    for point in range(len(frequency)):
        lines.append(f" {point}\t{vectors[0][1][point]:.15e}")
        lines += [f"\t{values[point]:.15e}" for _, values in vectors[1:]]
    (folder / "band.raw").write_text("\n".join(lines) + "\n")
    transfer = aux_transfer(frequency) if transfer is None else transfer
    rows = ["frequency transfer"] + [f"{f:.12e} {t:.12e}" for f, t in zip(frequency, transfer)]
    (folder / "inject.txt").write_text("\n".join(rows) + "\n")


def post(folder):
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    figures = {match[1]: float(match[2]) for match in re.finditer(r"^([A-Za-z_]\w*) = (\S+)$", result.stdout, re.M)}
    if result.returncode:
        assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    return result.returncode, figures, result.stdout, result.stderr


def expected_band():
    """The band figure by hand: the channel's pair at its 50 khz density, carried by its transfer."""
    parts = densities()
    aux = AUX_WHITE * np.sqrt(1 + AUX_CORNER / F_CH) * aux_transfer(FREQUENCY)
    total = np.sqrt(aux ** 2 + parts["n.xmainl.xm1.nsg13_hv_pmos"] ** 2 + parts["r.xgainl.xr1"] ** 2) / GAIN
    band = FREQUENCY <= 50e3
    return np.max(total[band]), FREQUENCY[band][np.argmax(total[band])]


def test_large_channel_flicker_is_read_at_the_chopping_frequency(tmp_path):
    write_record(tmp_path)
    status, figures, output, _ = post(tmp_path)
    assert status == 0
    peak, frequency = expected_band()
    assert abs(figures["vn_band_nv"] / (peak * 1e9) - 1) < 1e-3
    assert abs(figures["vn_band_khz"] / (frequency / 1e3) - 1) < 1e-5
    assert figures["vn_band_static_nv"] > 500
    assert figures["vn_band_nv"] < 60
    assert "estimate" in output


def test_main_flicker_is_counted_as_it_is(tmp_path):
    parts = densities()
    parts["n.xmainl.xm1.nsg13_hv_pmos"] = parts["n.xmainl.xm1.nsg13_hv_pmos"] * 4
    write_record(tmp_path, parts)
    status, figures, _, _ = post(tmp_path)
    assert status == 0
    assert figures["vn_band_nv"] > 100


def test_densities_that_miss_the_total_fail(tmp_path):
    parts = densities()
    write_record(tmp_path, parts, total=np.sqrt(sum(values ** 2 for values in parts.values())) * 1.2)
    status, _, _, error = post(tmp_path)
    assert status == 1 and "make up" in error


def test_no_channel_generator_fails(tmp_path):
    parts = densities()
    parts["n.xother.xm1.nsg13_hv_pmos"] = parts.pop("n.xfl.xa1.xm1.nsg13_hv_pmos")
    write_record(tmp_path, parts)
    status, _, _, error = post(tmp_path)
    assert status == 1 and "xfl" in error


def test_transfer_on_its_own_grid_is_read_in_between(tmp_path):
    write_record(tmp_path)
    grid = np.logspace(2, np.log10(70e3), 29)
    rows = ["frequency transfer"] + [f"{f:.12e} {t:.12e}" for f, t in zip(grid, aux_transfer(grid))]
    (tmp_path / "inject.txt").write_text("\n".join(rows) + "\n")
    status, figures, _, _ = post(tmp_path)
    assert status == 0
    assert abs(figures["vn_band_nv"] / (expected_band()[0] * 1e9) - 1) < 2e-3


def test_transfer_short_of_the_noise_frequencies_fails(tmp_path):
    write_record(tmp_path)
    rows = (tmp_path / "inject.txt").read_text().splitlines()
    (tmp_path / "inject.txt").write_text("\n".join(rows[:-1]) + "\n")
    status, _, _, error = post(tmp_path)
    assert status == 1 and "covers" in error


def test_missing_or_cut_record_fails(tmp_path):
    status, _, _, error = post(tmp_path)
    assert status == 1 and "missing" in error
    write_record(tmp_path)
    text = (tmp_path / "band.raw").read_text().splitlines()
    (tmp_path / "band.raw").write_text("\n".join(text[:-5]) + "\n")
    status, _, _, error = post(tmp_path)
    assert status == 1 and "words" in error


def test_band_past_the_grid_fails(tmp_path):
    frequency = FREQUENCY[FREQUENCY <= 20e3]
    write_record(tmp_path, densities(frequency), frequency=frequency, transfer=aux_transfer(frequency))
    status, _, _, error = post(tmp_path)
    assert status == 1 and "within" in error
