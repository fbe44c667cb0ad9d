import subprocess
import sys
from pathlib import Path

import pytest

from layout import merge_fingers

CASES = Path(__file__).parent / "cases" / "fingers"
MIRROR = (CASES / "mirror.spice").read_text()


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def params(fields):
    return dict(field.split("=") for field in fields[6:])


def test_parallel_fingers_become_one_device():
    text, note = merge_fingers.merge(MIRROR)
    found = devices(text)
    assert sorted(found) == ["X0", "X2"]
    # X1 is X0 with drain and source listed the other way round
    assert found["X0"][1:6] == ["gnd", "in", "in", "gnd", "sg13_hv_nmos"]
    merged = params(found["X0"])
    assert merged["m"] == "2" and merged["w"] == "10u" and merged["l"] == "4u"
    assert float(merged["as"]) == pytest.approx(1.5e-12)   # X0 ad 1p, X1 as 2p
    assert float(merged["ad"]) == pytest.approx(2.5e-12)   # X0 as 3p, X1 ad 2p
    assert float(merged["ps"]) == pytest.approx(5e-6)      # X0 pd 4u, X1 ps 6u
    assert float(merged["pd"]) == pytest.approx(7e-6)      # X0 ps 8u, X1 pd 6u
    assert params(found["X2"])["m"] == "1"
    assert "Cw0 in gnd 1.5e-14" in text and text.rstrip().endswith(".ends mirror")
    assert note == "3 fingers merged into 2 devices, 2 shorted dummies dropped"


@pytest.mark.parametrize("order", [1, -1])
def test_fingers_on_other_nets_or_sizes_stay_apart(order):
    lines = ["X0 a g b gnd sg13_hv_nmos w=10u l=4u", "X1 a h b gnd sg13_hv_nmos w=10u l=4u",
             "X2 a g b gnd sg13_hv_nmos w=20u l=4u", "X3 a g b gnd sg13_hv_pmos w=10u l=4u",
             "X4 b g a gnd sg13_hv_nmos w=10u l=4u m=3"][::order]
    text, _ = merge_fingers.merge("\n".join(lines))
    found = devices(text)
    assert len(found) == 4
    counts = sorted(params(fields)["m"] for fields in found.values())
    assert counts == ["1", "1", "1", "4"]


def test_junction_mean_weighs_each_line_by_its_m():
    text, _ = merge_fingers.merge("X0 a g b gnd sg13_hv_nmos w=10u l=4u ad=1p\nX1 a g b gnd sg13_hv_nmos w=10u l=4u ad=2p m=3")
    merged = params(devices(text)["X0"])
    assert merged["m"] == "4" and float(merged["ad"]) == pytest.approx(1.75e-12)


def test_other_elements_pass_unchanged():
    lines = ["Xq c b e gnd npn13G2 Nx=2", "Xr a b gnd rsil w=2e-6 l=1.4e-6", "X0 a g b gnd sg13_lv_nmos w=1u l=0.13u"]
    text, note = merge_fingers.merge("\n".join(lines))
    assert text.splitlines()[:2] == lines[:2]
    assert note.startswith("1 fingers merged into 1 devices")


@pytest.mark.parametrize("text, words", [
    ("X0 a g b gnd sg13_hv_nmos l=4u", "has no w"),
    ("X0 a g b gnd sg13_hv_nmos w=ten l=4u", "is not a number"),
    ("X0 a g b gnd sg13_hv_nmos w=10u l=4u ad", "is no name=value"),
    ("X0 a g b gnd sg13_hv_nmos w=10u\n+ l=4u", "continuation"),
    ("Cw0 a gnd 1f\n", "no MOS device"),
    (".subckt a x\nX0 x g b gnd sg13_hv_nmos w=1u l=1u\n.ends\n.subckt b y\n.ends", "second .subckt"),
    ("", "no MOS device"),
])
def test_garbled_or_empty_netlist_fails(text, words):
    with pytest.raises(merge_fingers.NetlistError, match=words):
        merge_fingers.merge(text)


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "layout/merge_fingers.py", str(tmp_path / "absent.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1 and "absent.spice" in result.stderr
    assert not (tmp_path / "out.spice").exists()
