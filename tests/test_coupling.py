import os
import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from measure import coupling

BALANCED = (CASES / "coupling_balanced.sp").read_text()


def test_balanced_record_is_within_both_limits():
    values, named, rows = coupling.figures(BALANCED, 3.3)
    assert values["coupled_charge_fc"] == pytest.approx(0.1 * 3.3, rel=1e-9)
    assert values["channel_ratio_pct"] == pytest.approx(5.0, rel=1e-9)
    assert values["coupled_charge_fc"] < 0.5 and values["channel_ratio_pct"] < 10
    assert "from p1sb into c1p and c1n" in named
    assert len(rows.splitlines()) == 1 + len(coupling.LINES) * len(coupling.PAIRS) + 2 + len(coupling.MIRRORS)


def test_only_the_named_cell_is_read():
    between = coupling.capacitors(BALANCED)
    assert frozenset(("a", "vss")) not in between
    assert between[frozenset(("s2", "o1n"))] == pytest.approx(0.5e-15)


def test_parallel_pieces_and_continuations_add_up():
    between = coupling.capacitors(BALANCED)
    assert between[frozenset(("intp", "vss"))] == pytest.approx(3.39e-15)
    assert between[frozenset(("p1xb", "vss"))] == pytest.approx(25.8e-15)
    assert coupling.total(between, "d2p") == pytest.approx(4.4e-15)


# the mirrored layout of the design review's finding on paired-net ratios: every mirror reads
# alike while s2 puts 4.1 fC into channel 1
def test_selector_beside_one_output():
    values, named, _ = coupling.figures((CASES / "coupling_selector.sp").read_text(), 3.3)
    assert values["coupled_charge_fc"] == pytest.approx((1.31 - 0.066) * 3.3, rel=1e-9)
    assert "from s2 into o1p and o1n, 0.066 and 1.31 fF" in named
    assert values["channel_ratio_pct"] < 10


def test_charge_follows_the_swing():
    text = (CASES / "coupling_selector.sp").read_text()
    low, _, _ = coupling.figures(text, 3.0)
    high, _, _ = coupling.figures(text, 3.6)
    assert high["coupled_charge_fc"] / low["coupled_charge_fc"] == pytest.approx(1.2, rel=1e-9)


def test_one_chopped_output_heavier_than_its_mirror():
    values, named, _ = coupling.figures((CASES / "coupling_channel.sp").read_text(), 3.3)
    assert values["channel_ratio_pct"] == pytest.approx(20.0, rel=1e-9)
    assert "from c1p and c2p, 21.84 and 18.2 fF" in named


def test_mirror_figure_is_the_same_either_way_round():
    heavier_two = BALANCED.replace("Cw14 c2p vss 18f", "Cw14 c2p vss 21.64f")
    values, named, _ = coupling.figures(heavier_two, 3.3)
    assert values["channel_ratio_pct"] == pytest.approx(20.0, rel=1e-9)
    assert "from c1p and c2p, 18.2 and 21.84 fF" in named


@pytest.mark.parametrize("old, new, reason", [
    ("Cw23 d2n vss 4.4f\n", "", "no capacitor reaches d2n"),
    ("Cw26 intn vss", "Cw26 xmux_intn vss", "no capacitor reaches intn"),
    ("Cw13 c1n vss 18f", "Cw13 c1n vss", "line 30 is not 'name net net value'"),
    ("Cw13 c1n vss 18f", "Cw13 c1n vss 18f m=2", "is not 'name net net value'"),
    ("Cw13 c1n vss 18f", "Cw13 c1n vss eighteen", "holds no capacitance"),
    ("Cw13 c1n vss 18f", "Cw13 c1n vss -18f", "negative"),
    (".subckt fillin_core", ".subckt fillin_other", "does not define fillin_core"),
    (".ends fillin_core", "", "has no .ends"),
    ("Cw0 a1p vss 20f", ".subckt inner a\n.ends\nCw0 a1p vss 20f", "subcircuit inside"),
])
def test_bad_record_fails(old, new, reason):
    assert old in BALANCED
    with pytest.raises(ValueError, match=re.escape(reason)):
        coupling.figures(BALANCED.replace(old, new), 3.3)


def test_zero_total_or_swing_fails():
    with pytest.raises(ValueError, match="d2n has no capacitance"):
        coupling.figures(BALANCED.replace("Cw23 d2n vss 4.4f", "Cw23 d2n vss 0"), 3.3)
    with pytest.raises(ValueError, match="swing"):
        coupling.figures(BALANCED, 0.0)


def test_cell_without_capacitors_fails():
    with pytest.raises(ValueError, match="holds no capacitors"):
        coupling.capacitors(".subckt fillin_core a b\nX0 a b vss vss sg13_hv_nmos w=1u l=1u\n.ends\n")


def model_bench(folder, netlist):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), "--drawn", "fillin_core"], cwd=ROOT,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(CASES / "tone_header.sp"),
                                   SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="3.3"))


# the extraction is read before any simulation, so these fail in a second
def test_model_bench_fails_on_a_missing_net(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(BALANCED.replace("Cw23 d2n vss 4.4f\n", ""))
    result = model_bench(tmp_path, netlist)
    assert result.returncode != 0 and "no capacitor reaches d2n" in result.stderr
    assert not result.stdout and not list(tmp_path.glob("*.sp"))


def test_model_bench_fails_on_a_bad_line(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(BALANCED.replace("Cw13 c1n vss 18f", "Cw13 c1n vss 18f m=2"))
    result = model_bench(tmp_path, netlist)
    assert result.returncode != 0 and "is not 'name net net value'" in result.stderr
