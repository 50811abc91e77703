"""Model fit: known curves, spectra and responses, and inputs that must fail."""

import math

import numpy as np
import pytest

from model import bench
from model.bench import FitError


def test_curvature_recovers_odd_terms_and_ignores_even_ones():
    v = np.linspace(-0.3, 0.3, 121)
    current = 1.7e-3 * (v - 2.5 * v ** 3 - 15 * v ** 5) + 4e-4 * v ** 2 + 1e-6
    g1, a3, a5 = bench.fit_curvature(v, current)
    assert g1 == pytest.approx(1.7e-3, rel=1e-6)
    assert a3 == pytest.approx(-2.5, rel=1e-5)
    assert a5 == pytest.approx(-15, rel=1e-4)


def test_curvature_keeps_the_sign_of_the_slope():
    v = np.linspace(-0.3, 0.3, 61)
    g1, a3, _ = bench.fit_curvature(v, -(v + 3 * v ** 3))
    assert g1 == pytest.approx(-1)
    assert a3 == pytest.approx(3)


def test_curvature_order_of_points_does_not_matter():
    v = np.linspace(-0.3, 0.3, 61)
    current = v - 2 * v ** 3
    assert bench.fit_curvature(v[::-1], current[::-1]) == pytest.approx(bench.fit_curvature(v, current))


def test_curvature_needs_the_whole_span():
    v = np.linspace(-0.1, 0.3, 41)
    with pytest.raises(FitError):
        bench.fit_curvature(v, v)


def test_curvature_refuses_unequal_arrays():
    with pytest.raises(FitError):
        bench.fit_curvature(np.linspace(-0.3, 0.3, 61), np.zeros(60))


def test_code_law_recovers_a_quadratic_through_the_reference():
    codes = np.array([0, 8, 16, 24, 31])
    gms = 0.8e-3 * (1 + 0.02 * (codes - 13) - 1e-4 * (codes - 13) ** 2)
    slope, bend = bench.fit_code_law(codes, gms, 13, 0.8e-3)
    assert slope == pytest.approx(0.02, rel=1e-6)
    assert bend == pytest.approx(-1e-4, rel=1e-5)


def test_code_law_at_an_end_code():
    codes = np.array([0, 8, 16, 24, 31])
    gms = 1e-3 * (1 + 0.03 * codes)
    slope, bend = bench.fit_code_law(codes, gms, 0, 1e-3)
    assert slope == pytest.approx(0.03, rel=1e-6)
    assert bend == pytest.approx(0, abs=1e-9)


def test_code_law_refuses_a_zero_gm():
    with pytest.raises(FitError):
        bench.fit_code_law([0, 8, 16], [1e-3, 0, 1e-3], 8, 1e-3)


def test_pole_from_a_45_degree_lag():
    assert bench.pole_from_phase(-45, 1e9) == pytest.approx(1 / (2 * math.pi * 1e9))


def test_pole_refuses_a_lead():
    with pytest.raises(FitError):
        bench.pole_from_phase(3.0)


def test_white_level_of_a_flat_spectrum_with_a_flicker_corner():
    freq = np.logspace(3, 8, 51)
    density = 1e-11 * np.sqrt(1 + 1e6 / freq)
    level = bench.white_level(freq, density)
    assert level == pytest.approx(1e-22, rel=0.1)
    assert level > 1e-22


def test_white_level_needs_points_in_its_band():
    with pytest.raises(FitError):
        bench.white_level(np.logspace(3, 6, 31), np.ones(31))


def test_white_level_refuses_a_zero_density():
    freq = np.logspace(6, 8, 21)
    with pytest.raises(FitError):
        bench.white_level(freq, np.zeros(21))


def test_cutoff_of_a_first_order_response():
    freq = np.logspace(5, np.log10(3e8), 800)
    h = 0.9 / (1 + 1j * freq / 50e6)
    assert bench.cutoff(freq, h) == pytest.approx(50e6, rel=1e-3)


def test_cutoff_needs_a_crossing():
    freq = np.logspace(5, 7, 100)
    with pytest.raises(FitError):
        bench.cutoff(freq, 1 / (1 + 1j * freq / 50e6))


def test_filter_figures_of_a_delay_and_a_pole():
    freq = np.logspace(5, np.log10(2e8), 700)
    h = 0.5 * np.exp(-2j * math.pi * freq * 10e-9) / (1 + 1j * freq / 50e6)
    figures = bench.filter_figures(freq, h)
    pole = 1 / (2 * math.pi * 50e6)
    assert figures["f3db_mhz"] == pytest.approx(50, rel=1e-3)
    assert figures["dc_gain_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert figures["delay_ns"] == pytest.approx((10e-9 + pole) * 1e9, rel=1e-4)
    # the grid stops short of 50 MHz by less than a step
    assert figures["gd_dev_pct"] == pytest.approx(100 * pole / 2 / (10e-9 + pole), rel=1e-2)


def test_dynamic_range_of_a_known_noise():
    # 300 mVppd is 106.07 mVrms
    assert bench.dynamic_range_db(106.066) == pytest.approx(60, abs=1e-3)


def test_dynamic_range_refuses_zero_noise():
    with pytest.raises(FitError):
        bench.dynamic_range_db(0)


def test_figures_are_read_and_garbled_values_fail():
    assert bench.parse_figures("code = 13\nnoise\ngm_ms = 8.5e-1\n") == {"code": 13, "gm_ms": 0.85}
    with pytest.raises(FitError):
        bench.parse_figures("gm_ms = 0.8x5\n")


def test_missing_figures_fail():
    with pytest.raises(FitError):
        bench.require({"code": 13}, ["code", "gm_ms"])
    with pytest.raises(FitError):
        bench.require({"code": float("nan")}, ["code"])


def test_capacitors_scale_with_the_corner_and_keep_the_routes():
    typical = bench.capacitors(1.0)
    slow = bench.capacitors(1.1)
    assert slow["c_b1_1"] == pytest.approx(1.1 * typical["c_b1_1"])
    assert slow["c_route"] == typical["c_route"]
    assert typical["c_b1_1"] > typical["c_b1_2"]


def test_parameter_file_holds_every_card_and_key():
    values = {key: 1.0 + index for index, key in enumerate(bench.MODEL_KEYS)}
    text = bench.params_text({"a": values, "b": values}, {"c_p": 2e-12}, 13, 0.6, "note")
    assert text.count(".model ") == 2
    assert "+ gm_ref=1.000000000e+00" in text
    assert f"+ in2={float(len(bench.MODEL_KEYS)):.9e}" in text
    assert ".param c_p=2.000000000e-12" in text and ".param code=13" in text
    with pytest.raises(KeyError):
        bench.params_text({"a": {"gm_ref": 1.0}}, {}, 13, 0.6, "note")


def test_deck_puts_includes_after_the_title_and_temp_before_control(tmp_path):
    template = tmp_path / "t.sp"
    template.write_text("* title\n.include $ROOT/a.spice\n.control\nrun\n.endc\n.end\n")
    text = bench.deck(template, tmp_path / "out.sp", {"ROOT": "/x"}, includes=("h.spice",),
                      temp=-40).read_text()
    assert text.splitlines()[:3] == ["* title", ".include h.spice", ".include /x/a.spice"]
    assert ".temp -40\n.control" in text


def test_deck_without_control_cannot_take_a_temperature(tmp_path):
    template = tmp_path / "t.sp"
    template.write_text("* title\nR1 a 0 1\n.end\n")
    with pytest.raises(FitError):
        bench.deck(template, tmp_path / "out.sp", {}, temp=27)


def test_corner_temperatures_come_from_the_limits():
    assert bench.corner_temperature("ss_1v14_m40") == -40
    assert bench.corner_temperature("ff_1v26_85") == 85
    with pytest.raises(FitError):
        bench.corner_temperature("nokit_corner")


def test_unit_side_is_the_one_in_the_committed_arrays():
    text = (bench.ROOT / "ip" / "cap_b1_1.spice").read_text()
    assert f"cap_cmim w={bench.unit_side():.3f}u l={bench.unit_side():.3f}u" in text
