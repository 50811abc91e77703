"""The Verilog-A integrator against its own equations, compiled with OpenVAF and run in ngspice."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

GM = 0.8e-3
GO = 50e-6
C = 2e-12
CP = 0.5e-12
TP = 100e-12

MODEL = (f".model gmc integrator (gm_ref={GM} code_ref=13 gm_slope=0.02 gm_bend=-1e-4 go={GO} "
         f"go_slope=0.01 go_bend=2e-4 cp={CP} cin=0.1p tp={TP} tp_slope=-0.01 tp_bend=1e-4 "
         f"a3=-3 a5=-20 in2=1e-22)")


def run(tmp_path, body, control):
    if not shutil.which("openvaf") or not shutil.which("ngspice"):
        pytest.fail("openvaf and ngspice are needed")
    osdi = tmp_path / "integrator.osdi"
    compiled = subprocess.run(["openvaf", str(ROOT / "model" / "integrator.va"), "-o", str(osdi)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    deck = tmp_path / "test.sp"
    deck.write_text(f"* model test\n{MODEL}\n{body}\n.control\npre_osdi {osdi}\n{control}\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def test_dc_gain_unity_frequency_and_pole(tmp_path):
    body = "Vin a 0 dc 0 ac 1\nN1 a 0 0 0 op on 0 0 gmc c=2p code=13"
    control = """ac lin 3 1k 100meg 1g
let h = v(op) - v(on)
let a0 = mag(h[0])
echo "a0 = $&a0"
ac lin 1 100meg 100meg
let h = v(op) - v(on)
let mag100 = mag(h)
let ph100 = 180 / pi * cph(h)
echo "mag100 = $&mag100"
echo "ph100 = $&ph100"
"""
    figures = run(tmp_path, body, control)
    assert figures["a0"] == pytest.approx(2 * GM / GO, rel=1e-3)
    w = 2 * math.pi * 100e6
    h = 2 * GM / (GO + 1j * w * (C + CP)) / (1 + 1j * w * TP)
    assert figures["mag100"] == pytest.approx(abs(h), rel=1e-3)
    assert figures["ph100"] == pytest.approx(math.degrees(math.atan2(h.imag, h.real)), abs=0.01)


def test_code_laws(tmp_path):
    body = "Vin a 0 dc 0 ac 1\nN1 a 0 0 0 op on 0 0 gmc c=2p code=31"
    control = """ac lin 1 1k 1k
let a0 = mag(v(op) - v(on))
echo "a0 = $&a0"
ac lin 1 1g 1g
let ph = 180 / pi * cph(v(op) - v(on))
echo "ph = $&ph"
"""
    figures = run(tmp_path, body, control)
    d = 31 - 13
    gm = GM * (1 + 0.02 * d - 1e-4 * d * d)
    go = GO * (1 + 0.01 * d + 2e-4 * d * d)
    tp = TP * (1 - 0.01 * d + 1e-4 * d * d)
    assert figures["a0"] == pytest.approx(2 * gm / go, rel=1e-3)
    w = 2 * math.pi * 1e9
    h = 2 * gm / (go + 1j * w * (C + CP)) / (1 + 1j * w * tp)
    assert figures["ph"] == pytest.approx(math.degrees(math.atan2(h.imag, h.real)), abs=0.01)


def test_transfer_curvature_and_both_inputs(tmp_path):
    # 0.1 V on a and 0.05 V on b add through f, each with its own curvature
    body = "Va a 0 dc 0.1\nVb b 0 dc 0.05\nN1 a 0 b 0 op on 0 0 gmc c=2p code=13"
    control = """op
let vd = v(op) - v(on)
echo "vd = $&vd"
"""
    figures = run(tmp_path, body, control)

    def f(v):
        return v * (1 - 3 * v * v - 20 * v ** 4)

    assert figures["vd"] == pytest.approx(2 * GM * (f(0.1) + f(0.05)) / GO, rel=1e-4)


def test_output_noise(tmp_path):
    # white current on each output: differential noise is sqrt(2 in2) / go at low frequency
    body = "Vin a 0 dc 0 ac 1\nN1 a 0 0 0 op on 0 0 gmc c=2p code=13"
    control = """noise v(op,on) vin lin 2 1k 2k
setplot previous
let s = onoise_spectrum[0]
echo "s = $&s"
"""
    figures = run(tmp_path, body, control)
    assert figures["s"] == pytest.approx(math.sqrt(2e-22) / GO, rel=1e-3)


def test_two_integrator_loop(tmp_path):
    # a biquad with every code law in use, against its node equations
    body = ("Vin a 0 dc 0 ac 1\n"
            "N1 a 0 v2n v2p v1p v1n 0 0 gmc c=1p code=20\n"
            "N2 v1p v1n v2n v2p v2p v2n 0 0 gmc c=2p code=20")
    control = """ac lin 1 100meg 100meg
let h = v(v2p) - v(v2n)
let m = mag(h)
let ph = 180 / pi * cph(h)
echo "m = $&m"
echo "ph = $&ph"
"""
    figures = run(tmp_path, body, control)
    d = 20 - 13
    gm = GM * (1 + 0.02 * d - 1e-4 * d * d)
    go = GO * (1 + 0.01 * d + 2e-4 * d * d)
    tp = TP * (1 - 0.01 * d + 1e-4 * d * d)
    s = 2j * math.pi * 100e6
    drive = 2 * gm / (1 + s * tp)
    y1 = go + s * (1e-12 + CP + 0.1e-12)
    y2 = go + s * (2e-12 + CP + 2 * 0.1e-12)
    k = drive / (y2 + drive)
    h = k * drive / (y1 + drive * k)
    assert figures["m"] == pytest.approx(abs(h), rel=1e-3)
    assert figures["ph"] == pytest.approx(math.degrees(math.atan2(h.imag, h.real)), abs=0.05)


def test_control_voltage_adds_to_the_code(tmp_path):
    # code 13 with 18 V on ctl against ref must equal code 31, both signs of the law in use
    body = ("Vin a 0 dc 0 ac 1\nVref r 0 dc 0.6\nVctl c r dc 18\n"
            "N1 a 0 0 0 op on r c gmc c=2p code=13")
    control = """ac lin 1 1k 1k
let a0 = mag(v(op) - v(on))
echo "a0 = $&a0"
ac lin 1 1g 1g
let ph = 180 / pi * cph(v(op) - v(on))
echo "ph = $&ph"
"""
    figures = run(tmp_path, body, control)
    d = 31 - 13
    gm = GM * (1 + 0.02 * d - 1e-4 * d * d)
    go = GO * (1 + 0.01 * d + 2e-4 * d * d)
    tp = TP * (1 - 0.01 * d + 1e-4 * d * d)
    assert figures["a0"] == pytest.approx(2 * gm / go, rel=1e-3)
    w = 2 * math.pi * 1e9
    h = 2 * gm / (go + 1j * w * (C + CP)) / (1 + 1j * w * tp)
    assert figures["ph"] == pytest.approx(math.degrees(math.atan2(h.imag, h.real)), abs=0.01)
