"""Capacitor design: known predistorted values and the committed arrays."""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("cap_arrays", ROOT / "ip" / "cap_arrays.py")
cap_arrays = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cap_arrays)

# predistorted for A = 30 dB and no excess phase, at Gm = 0.95 mS (pF, differential),
# from the hand analysis of the plan, given to two decimals
PLAN = {"p": 3.63, "b1_1": 3.81, "b1_2": 1.88, "b2_1": 1.51, "b2_2": 2.12, "b3_1": 0.54, "b3_2": 3.26}


def test_lossy_values_match_the_table():
    caps = cap_arrays.design(gm=0.95e-3, gain=10 ** 1.5, tau=0.0)
    for node, value in PLAN.items():
        assert caps[node] * 1e12 == pytest.approx(value, rel=0.02), node


def test_lossless_biquad_is_textbook():
    w0, q = 2 * math.pi * 50e6 * 2.31748, 2.02329
    c1, c2 = cap_arrays.biquad(w0, q, 0.95e-3, 0.0, 0.0)
    assert math.sqrt(c2 / c1) == pytest.approx(q, rel=1e-6)
    assert 0.95e-3 / math.sqrt(c1 * c2) == pytest.approx(w0, rel=1e-6)


def test_excess_delay_lowers_the_q_predistortion():
    slow = cap_arrays.design(tau=0.0)
    late = cap_arrays.design(tau=100e-12)
    assert late["b3_2"] / late["b3_1"] < slow["b3_2"] / slow["b3_1"]


def test_committed_arrays_are_the_generated_ones(tmp_path):
    caps = cap_arrays.design()
    arrays = cap_arrays.arrays(caps)
    for node in caps:
        text = cap_arrays.netlist(node, caps[node], arrays[node])
        assert (ROOT / "ip" / f"cap_{node}.spice").read_text() == text, node


def test_array_capacitance_adds_up():
    caps = cap_arrays.design()
    arrays = cap_arrays.arrays(caps)
    for node in caps:
        text = cap_arrays.netlist(node, caps[node], arrays[node])
        total = 0.0
        for line in text.splitlines():
            if line.startswith("X") and " p vss " in line:
                side = float(line.split("w=")[1].split("u")[0])
                total += cap_arrays.DENSITY * side * side + cap_arrays.FRINGE * 4 * side
        assert total == pytest.approx(arrays[node], abs=2e-15), node
