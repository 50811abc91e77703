"""layout/merge_fingers.py: parallel fingers merged, floating resistor bodies removed."""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"
SCRIPT = ROOT / "layout" / "merge_fingers.py"

spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(text):
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and len(tokens) > 5 and tokens[5].startswith("sg13"):
            found[tokens[0]] = (tokens[1:6], dict(t.split("=", 1) for t in tokens[6:]))
    return found


def test_fingers_of_one_device_merge_in_either_orientation():
    text, fingers, count, bodies, dropped, moved = merge_fingers.merge(CASE.read_text())
    found = devices(text)
    assert (fingers, count) == (5, 4)
    nodes, params = found["X0"]
    assert nodes == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert params["w"] == "10u" and params["ng"] == "2" and params["l"] == "0.13u"
    # X1 runs the other way, so its source area belongs to X0's drain
    assert params["ad"] == "1.9p" and params["as"] == "1.2p"
    assert params["pd"] == "10.76u" and params["ps"] == "6.4u"


def test_other_length_and_kind_stay_apart():
    found = devices(merge_fingers.merge(CASE.read_text())[0])
    assert set(found) == {"X0", "X2", "X3", "X6"}
    assert found["X2"][1]["ng"] == "1" and found["X3"][0][4] == "sg13_lv_pmos"


def test_floating_bodies_go_and_their_signal_capacitance_stays_on_vss():
    text, _, _, bodies, dropped, moved = merge_fingers.merge(CASE.read_text())
    assert bodies == 1 and dropped == pytest.approx(3e-15) and moved == pytest.approx(2e-15)
    assert "net_5_6" not in text and "Rfloat" not in text
    assert "Cw1 a vss 2e-15" in text and "Cw2 " not in text
    assert "Cw0 a b 1e-15" in text and "X4 a net_3_4 vss rhigh" in text


def joined():
    return merge_fingers.join_series(merge_fingers.merge(CASE.read_text())[0])


def test_series_pieces_become_one_resistor_with_their_capacitance():
    text, pieces, resistors, dummies = joined()
    assert (pieces, resistors) == (4, 1)
    assert "X4 a b vss rhigh l=50u w=0.5u b=0" in text
    assert "net_3_4" not in text
    assert "Cw3_0 a vss 2e-15" in text and "Cw3_1 b vss 2e-15" in text


def test_shorted_dummies_go():
    text, _, _, dummies = joined()
    assert dummies == 3
    assert "X6 " not in text and "X7 " not in text and "net_7_8" not in text


def test_chain_of_two_widths_fails():
    bad = CASE.read_text().replace("X5 net_3_4 b vss rhigh l=25u w=0.5u", "X5 net_3_4 b vss rhigh l=25u w=1u")
    with pytest.raises(ValueError):
        merge_fingers.join_series(merge_fingers.merge(bad)[0])


def test_garbled_width_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(CASE.read_text().replace("w=5u l=0.13u", "w=5x l=0.13u", 1))


def test_missing_junction_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(CASE.read_text().replace("as=0.6p ps=3.2u ", "", 1))


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0 and "does not exist" in run.stderr


def test_netlist_without_mos_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell a b\nX4 a b 0 rhigh l=25u w=0.5u b=0\n.ends cell\n")
    run = subprocess.run([sys.executable, str(SCRIPT), str(empty), str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0 and "no MOS device" in run.stderr
