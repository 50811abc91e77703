"""The control cases of benches/degeneration.py, on a copy of the real integrator."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import degeneration  # noqa: E402


@pytest.fixture
def project(tmp_path):
    (tmp_path / "ip").mkdir()
    shutil.copy(ROOT / "ip" / "integrator.spice", tmp_path / "ip")
    return tmp_path


def nodes(project, prefix):
    """Node lists of the integrator's instances whose names start with prefix."""
    found = {}
    for line in (project / "ip" / "integrator.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith(prefix):
            found[fields[0]] = fields[1:]
    return found


def test_tied_gates_leave_one_gate_node(project):
    before = nodes(project, "X")
    assert degeneration.tie_gates(project) >= 3
    after = nodes(project, "X")
    assert after.keys() == before.keys()
    for name, fields in after.items():
        assert "sdcn" not in fields, name
        assert fields == ["sdcp" if field == "sdcn" else field for field in before[name]]


def test_cms_control_moves_every_divider_end(project):
    dividers = {**nodes(project, "XRD"), **nodes(project, "XCD")}
    ends = sum(field in ("outp", "outn") for fields in dividers.values() for field in fields[:2])
    assert ends >= 2
    assert degeneration.move_to_cms(project) == ends
    for name, fields in {**nodes(project, "XRD"), **nodes(project, "XCD")}.items():
        assert not {"outp", "outn"} & set(fields[:2]), name
    # the cells and the loads keep their outputs
    assert nodes(project, "XGA")["XGA"][2:4] == ["outp", "outn"]
    assert nodes(project, "XP1")["XP1"][0] == "outp"


def test_integrator_without_dividers_moves_nothing(project):
    path = project / "ip" / "integrator.spice"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines()
                            if not line.upper().startswith(("XRD", "XCD"))))
    assert degeneration.move_to_cms(project) == 0


def test_missing_figures_are_reported(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "thd,tt_1v20_27,-48.15,dBc,schematic\n"
        "thd_full_scale,tt_1v20_27,nan,dBc,schematic\n"
        "thd,ff_1v26_85,-,dBc,schematic\n"
    )
    figures, missing = degeneration.read_figures(tmp_path, ["tt_1v20_27", "ff_1v26_85"])
    assert figures == {("thd", "tt_1v20_27"): (-48.15, "?")}
    assert missing == ["thd at ff_1v26_85", "thd_full at tt_1v20_27", "thd_full at ff_1v26_85"]
    assert degeneration.read_figures(tmp_path / "absent", ["tt_1v20_27"])[1] == [
        "thd at tt_1v20_27", "thd_full at tt_1v20_27"]
