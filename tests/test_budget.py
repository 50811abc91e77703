"""Budget split: known shares, worst picks in both orders, and inputs that must fail."""

import math
from pathlib import Path

import pytest

from meas.raw import write_raw
from model import budget
from model.budget import BudgetError

CASES = Path(__file__).parent / "cases"


# noise

def test_noise_keeps_sources_and_drops_device_entries():
    entries = [("n.xdut.xp.xi.x0.nmos", 9.0), ("n.xdut.xp.xi.x0.nmos_idid", 3.0),
               ("n.xdut.xp.xi.x0.nmos_flicker", 4.0), ("rsp", 1.0), ("rsp_thermal", 1.0)]
    kept = budget.source_entries(entries)
    assert kept == [("n.xdut.xp.xi.x0.nmos_idid", 3.0), ("n.xdut.xp.xi.x0.nmos_flicker", 4.0),
                    ("rsp_thermal", 1.0)]


def test_noise_groups_add_powers_by_position():
    sources = [("n.xdut.xp.xi.x0.nmos_idid", 3e-6), ("n.xdut.xp.xi.x1.pmos_idid", 4e-6),
               ("n.xdut.xb2.xi1.x0.nmos_idid", 12e-6), ("rsp_thermal", 1e-6), ("rsn_thermal", 1e-6)]
    total = math.sqrt(9 + 16 + 144 + 1 + 1) * 1e-6
    groups = budget.noise_groups(total, sources)
    assert math.sqrt(groups["P integrator (xdut.xp.xi)"]) == pytest.approx(5e-6)
    assert math.sqrt(groups["B2 node 1 (xdut.xb2.xi1)"]) == pytest.approx(12e-6)
    assert groups["source resistors (rsp, rsn)"] == pytest.approx(2e-12)
    assert sum(groups.values()) == pytest.approx(total ** 2)


def test_noise_groups_keep_node_1_and_node_2_apart():
    sources = [("n.xdut.xb1.xi1.x0.nmos_idid", 1e-6), ("n.xdut.xb1.xi2.x0.nmos_idid", 2e-6)]
    groups = budget.noise_groups(math.sqrt(5) * 1e-6, sources)
    assert groups["B1 node 1 (xdut.xb1.xi1)"] == pytest.approx(1e-12)
    assert groups["B1 node 2 (xdut.xb1.xi2)"] == pytest.approx(4e-12)


def test_noise_groups_fail_when_the_shares_miss_the_total():
    sources = [("n.xdut.xp.xi.x0.nmos_idid", 3e-6)]
    with pytest.raises(BudgetError):
        budget.noise_groups(6e-6, sources)


def test_noise_groups_fail_on_an_unknown_source():
    with pytest.raises(BudgetError):
        budget.noise_groups(1e-6, [("n.xsomewhere.x0.nmos_idid", 1e-6)])


def test_noise_groups_fail_on_a_negative_source():
    with pytest.raises(BudgetError):
        budget.noise_groups(1e-6, [("rsp_thermal", -1e-6)])


def test_noise_sources_read_an_integrated_plot(tmp_path):
    raw = tmp_path / "noise.raw"
    write_raw(raw, "Integrated Noise", {
        "v(onoise_total)": [5e-6], "v(inoise_total)": [1.0],
        "v(onoise_total_rsp)": [9e-6], "v(onoise_total_rsp_thermal)": [3e-6],
        "v(onoise_total_n.xdut.xp.xi.x0.nmos)": [7e-6],
        "v(onoise_total_n.xdut.xp.xi.x0.nmos_idid)": [4e-6]})
    total, sources = budget.noise_sources(raw)
    assert total == pytest.approx(5e-6)
    assert sorted(sources) == [("n.xdut.xp.xi.x0.nmos_idid", pytest.approx(4e-6)),
                               ("rsp_thermal", pytest.approx(3e-6))]


def test_noise_sources_need_the_total(tmp_path):
    raw = tmp_path / "noise.raw"
    write_raw(raw, "Integrated Noise", {"v(onoise_total_rsp_thermal)": [3e-6]})
    with pytest.raises(BudgetError):
        budget.noise_sources(raw)


def test_noise_sources_fail_on_a_missing_file(tmp_path):
    with pytest.raises(BudgetError):
        budget.noise_sources(tmp_path / "none.raw")


# offset

def sample(added, gains):
    """Figures of one offset run for known own offsets and section gains (mV)."""
    levels, level = [], 0.0
    for a, g in zip(added, gains):
        level = g * level + a
        levels.append(level)
    steps, step = [1.0], 1.0
    for g in gains:
        step *= g
        steps.append(step)
    figures = dict(zip(budget.LEVELS, levels))
    figures.update(zip(budget.STEPS, steps))
    return figures


def test_offset_sample_recovers_each_sections_own_offset():
    part = budget.offset_sample(sample([2.0, -1.0, 0.5, 3.0], [0.99, 0.97, 0.96, 0.98]))
    assert part["added"] == pytest.approx([2.0, -1.0, 0.5, 3.0])
    assert part["gains"] == pytest.approx([0.99, 0.97, 0.96, 0.98])
    assert part["input"] == pytest.approx([2.0 / 0.99, -1.0 / 0.97, 0.5 / 0.96, 3.0 / 0.98])
    assert sum(part["output"]) == pytest.approx(part["total"])
    assert part["output"][0] == pytest.approx(2.0 * 0.97 * 0.96 * 0.98)


def test_offset_sample_keeps_the_sign_of_an_inverting_section():
    part = budget.offset_sample(sample([1.0, 0.0, 0.0, 0.0], [1.0, -1.0, 1.0, 1.0]))
    assert part["output"][0] == pytest.approx(-1.0)
    assert part["total"] == pytest.approx(-1.0)


def test_offset_table_sigma_per_section():
    samples = [sample([s, 0.0, 2 * s, 0.0], [1.0, 1.0, 1.0, 1.0]) for s in (-1.0, 0.0, 1.0)]
    result = budget.offset_table(samples)
    assert result["sigma_added"] == pytest.approx([1.0, 0.0, 2.0, 0.0])
    assert result["sigma_total"] == pytest.approx(3.0)
    assert result["count"] == 3


def test_offset_needs_every_figure():
    figures = sample([1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0])
    del figures["lev_b2_mv"]
    with pytest.raises(BudgetError):
        budget.offset_sample(figures)


def test_offset_needs_two_samples():
    with pytest.raises(BudgetError):
        budget.offset_table([sample([1.0, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0])])


def test_log_figures_refuse_a_garbled_value():
    with pytest.raises(BudgetError):
        budget.log_figures("code = 13\nlev_p_mv = 1.2.3\n", "run.log")
    with pytest.raises(BudgetError):
        budget.log_figures("lev_p_mv = nan\n", "run.log")
    assert budget.log_figures("code = 13\nnote: x\n", "run.log") == {"code": 13.0}


# group delay and thd

def test_shares_add_up_to_the_last_step():
    values = [0.45, 0.60, 0.40, 0.42, 0.50]
    parts = budget.shares(values)
    assert parts == pytest.approx([0.45, 0.15, -0.20, 0.02, 0.08])
    assert sum(parts) == pytest.approx(values[-1])


def test_in_phase_sum_of_equal_levels():
    assert budget.in_phase_dbc([-60.0, -60.0]) == pytest.approx(-60 + 20 * math.log10(2))
    assert budget.in_phase_dbc([-40.0, -80.0]) == pytest.approx(budget.in_phase_dbc([-80.0, -40.0]))
    with pytest.raises(BudgetError):
        budget.in_phase_dbc([])


def test_design_caps_hold_the_whole_node_in_the_array():
    caps = budget.design_caps(1e9, 0.0, 1.0, 0.0, 0.0)
    from model.bench import cap_arrays
    ideal = cap_arrays.design(gain=1e9, tau=0.0)
    assert caps["c_p"] == pytest.approx(2 * ideal["p"])
    assert caps["c_b3_2"] == pytest.approx(2 * ideal["b3_2"])
    shifted = budget.design_caps(1e9, 0.0, 2.0, 0.0, 0.0, {"p": 1e-13})
    assert shifted["c_p"] == pytest.approx(2 * (2 * ideal["p"] + 1e-13))


def test_committed_array_sums_units_and_trim():
    total, design = budget.committed_array(CASES / "budget_cap_array.spice")
    unit = 1.5e-15 * 100 + 0.04e-15 * 40
    trim = 1.5e-15 * 25 + 0.04e-15 * 20
    assert total == pytest.approx(2 * unit + trim)
    assert design == pytest.approx(0.3e-12)


def test_committed_array_refuses_a_garbled_element():
    with pytest.raises(BudgetError):
        budget.committed_array(CASES / "budget_cap_garbled.spice")


def test_committed_array_fails_on_a_missing_file():
    with pytest.raises(BudgetError):
        budget.committed_array(CASES / "no_such_array.spice")


def test_read_model_fails_on_a_missing_folder(tmp_path):
    with pytest.raises(BudgetError):
        budget.read_model(tmp_path)


def test_signoff_thd_reads_the_rows(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "thd,tt_1v20_27,-47.8,dBc,schematic\nthd_full_scale,tt_1v20_27,-34.2,dBc,schematic\n"
                      "thd,ff_1v26_85,-47.21,dBc,schematic\n")
    assert budget.signoff_thd(values) == {"tt_1v20_27": -47.8, "ff_1v26_85": -47.21}
    values.write_text("row,where,value,unit,netlist\nthd,tt_1v20_27,,dBc,schematic\n")
    with pytest.raises(BudgetError):
        budget.signoff_thd(values)


def test_section_filter_gives_each_section_its_own_card(tmp_path):
    text = budget.section_filter(tmp_path / "filter.spice").read_text()
    for section in budget.SECTIONS:
        assert f"outgmc7_integrator_{section} " in text
    assert "first_order_model_p c={c_p}" in text
    assert "biquad_model_b3 c1={c_b3_1}" in text
    assert "outgmc7_integrator " not in text


def test_worst_corner_is_picked_in_both_orders():
    low = {"results": [{"gd_dev_pct": 0.5, "f3db_mhz": 50.0}], "steps": ["ideal"],
           "figures": {"model_gd_dev_pct": 0.5, "transistor_gd_dev_pct": 0.5}}
    high = {"results": [{"gd_dev_pct": 1.7, "f3db_mhz": 50.0}], "steps": ["ideal"],
            "figures": {"model_gd_dev_pct": 1.7, "transistor_gd_dev_pct": 1.7}}
    for gd in ({"a": low, "b": high}, {"b": high, "a": low}):
        text = budget.document("abc", "make budget", 1.0, {}, gd, {}, {"values": {}, "source": ""},
                               None, None, {})
        assert "1.70 % (b, worst of 2)" in text
        assert "missing" in text


def test_signoff_source_names_the_recorded_commit(tmp_path):
    run = tmp_path / "outgmc7"
    run.mkdir()
    assert "records no commit" in budget.signoff_source(run)
    (run / "commit").write_text("abc1234\n")
    assert budget.signoff_source(run).startswith("the sign-off run of commit abc1234 (")


def test_signoff_thd_needs_a_thd_row(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nthd,tt_1v20_27,-47.8,dBc,schematic\n"
                      "thd,ff_1v26_85,-47.21,dBc,schematic\n")
    assert budget.signoff_thd(values) == {"tt_1v20_27": -47.8, "ff_1v26_85": -47.21}
    values.write_text("row,where,value,unit,netlist\ncutoff,tt_1v20_27,50.08,MHz,schematic\n")
    with pytest.raises(BudgetError):
        budget.signoff_thd(values)
