"""The logic bench's and the flow script's readers, on saved outputs and broken ones."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "flow"))

import figures  # noqa: E402
import logic  # noqa: E402


def clean_log():
    return (CASES / "logic" / "clean.log").read_text()


def test_clean_run_gives_zero_figures():
    values, cases = logic.parse(clean_log())
    assert values == {"failures": 0, "unknown_outputs": 0}
    assert cases == []


def test_failing_cases_are_listed():
    text = clean_log().replace("failures = 0", "failures = 2")
    text = "FAIL uniform law 3: code 9, nearest 11\nFAIL uniform dead master: done rose\n" + text
    values, cases = logic.parse(text)
    assert values["failures"] == 2
    assert cases[1] == "FAIL uniform dead master: done rose"


@pytest.mark.parametrize("line", ["failures = 0", "unknown_outputs = 0"])
def test_missing_figure_fails(line):
    with pytest.raises(logic.BenchError, match="printed 0"):
        logic.parse(clean_log().replace(line + "\n", ""))


def test_repeated_figure_fails():
    with pytest.raises(logic.BenchError, match="printed 2"):
        logic.parse(clean_log() + "failures = 0\n")


def test_fail_lines_must_match_the_count():
    with pytest.raises(logic.BenchError, match="1 FAIL lines"):
        logic.parse("FAIL uniform law 1: lock time 16.00 us\n" + clean_log())


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "vvp" else "/bin/true")
    with pytest.raises(logic.BenchError, match="vvp is not on PATH"):
        logic.run(tmp_path)


@pytest.fixture
def reports(tmp_path):
    shutil.copytree(CASES / "flow_reports", tmp_path / "reports")
    return tmp_path / "reports"


def test_flow_figures_from_saved_reports(reports):
    values = figures.figures(reports)
    assert values["setup_slack_ns"] == pytest.approx(8.9833)
    assert values["hold_slack_ns"] == pytest.approx(0.1063)
    assert values["drc_violations"] == 0
    assert values["klayout_drc_violations"] == 10


def test_route_violations_are_counted(reports):
    shutil.copy(reports / "route_drc_two.rpt", reports / "5_route_drc.rpt")
    assert figures.figures(reports)["drc_violations"] == 2


@pytest.mark.parametrize("name", ["slack_slow.rpt", "slack_fast.rpt", "5_route_drc.rpt", "6_drc_count.rpt"])
def test_missing_report_fails(reports, name, capsys):
    (reports / name).unlink()
    assert figures.main(["--reports", str(reports)]) == 1
    assert "missing report" in capsys.readouterr().err


def test_unconstrained_slack_fails(reports):
    (reports / "slack_slow.rpt").write_text("corner slow setup_ns 1e+30\ncorner slow hold_ns 1e+30\n")
    with pytest.raises(figures.ReportError, match="nothing was timed"):
        figures.figures(reports)


def test_garbled_slack_fails(reports):
    (reports / "slack_fast.rpt").write_text("corner fast hold_ns INF\n")
    with pytest.raises(figures.ReportError, match="hold slack at fast"):
        figures.figures(reports)


def test_garbled_drc_count_fails(reports):
    (reports / "6_drc_count.rpt").write_text("")
    with pytest.raises(figures.ReportError, match="unreadable"):
        figures.figures(reports)
