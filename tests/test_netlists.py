"""Rules for the hand-written and generated netlists under ip/."""

import re
from pathlib import Path

import pytest

IP = Path(__file__).resolve().parent.parent / "ip"
KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
KIT_PASSIVES = {"cap_cmim", "rhigh", "rppd"}
JUNCTIONS = ("ad", "as", "pd", "ps")

# the tuned top alone holds the logic: XSPICE bridges, the d_cosim instance whose model the deck
# defines, and kit standard cells as the logic's drivers
MIXED = {"outgmc7_tuned.spice"}
BRIDGES = {"adc_bridge", "dac_bridge"}
COSIM_MODEL = "tune_ctrl_cosim"
KIT_CELLS = {"sg13g2_buf_2"}


def cards(path):
    """Instance cards of a netlist with continuation lines joined."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckts(paths):
    names = set()
    for path in paths:
        for line in cards(path):
            if line.lower().startswith(".subckt"):
                names.add(line.split()[1].lower())
    return names


NETLISTS = sorted(IP.glob("*.spice"))
OWN = subckts(NETLISTS)


def instance_model(tokens):
    positional = [t for t in tokens[1:] if "=" not in t]
    return positional[-1].lower()


def test_netlists_found():
    assert len(NETLISTS) >= 10
    assert {"gm_cell", "integrator", "outgmc7", "tune_dac", "bias"} <= OWN


@pytest.mark.parametrize("path", NETLISTS, ids=lambda p: p.name)
def test_elements(path):
    mixed = path.name in MIXED
    bridges = set()
    for line in cards(path):
        if line.startswith("."):
            keyword = line.split()[0].lower()
            if mixed and keyword == ".model" and line.split()[2].lower() in BRIDGES:
                bridges.add(line.split()[1].lower())
                continue
            assert keyword in {".subckt", ".ends"}, f"{path.name}: {line}"
            continue
        tokens = line.split()
        kind = tokens[0][0].upper()
        if kind == "A":
            assert mixed, f"{path.name}: XSPICE element {tokens[0]} outside the tuned top"
            assert tokens[-1].lower() in bridges | {COSIM_MODEL}, f"{path.name}: {line}"
            continue
        if kind == "C":
            # plain capacitors are wire-load estimates only
            assert tokens[0].lower().startswith("cw_"), f"{path.name}: {line}"
            assert tokens[2].lower() == "vss", f"{path.name}: {line}"
            continue
        assert kind == "X", f"{path.name}: element {tokens[0]} is not a kit device or a subcircuit"
        model = instance_model(tokens)
        if mixed and model in KIT_CELLS:
            continue
        assert model in KIT_MOS | KIT_PASSIVES | OWN, f"{path.name}: unknown model {model}"
        params = {t.split("=")[0].lower() for t in tokens if "=" in t}
        if model in OWN:
            assert "m" not in params, f"{path.name}: m= on own subcircuit in {line}"
        if model in KIT_MOS:
            missing = [j for j in JUNCTIONS if j not in params]
            assert not missing, f"{path.name}: {tokens[0]} lacks {missing}"
            assert "m" not in params, f"{path.name}: m= on {tokens[0]}"


def test_cell_with_an_ideal_source_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt bad a b\nV1 a b 0.6\n.ends bad\n")
    with pytest.raises(AssertionError):
        test_elements(bad)


def test_mos_without_junctions_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt bad d g s\nXM1 d g s s sg13_lv_nmos w=1u l=0.13u ng=1\n.ends bad\n")
    with pytest.raises(AssertionError):
        test_elements(bad)


def test_integrator_keeps_cmo_and_cmg_apart():
    header = next(l for l in cards(IP / "integrator.spice") if l.lower().startswith(".subckt"))
    ports = header.split()[2:]
    assert "cmo" in ports and "cmg" in ports
    for section in ("first_order.spice", "biquad.spice"):
        for line in cards(IP / section):
            tokens = line.split()
            if tokens[0].upper().startswith("XI"):
                pins = [t for t in tokens[1:] if "=" not in t][:-1]
                cmo, cmg = pins[ports.index("cmo")], pins[ports.index("cmg")]
                assert cmo == cmg, f"{section}: {tokens[0]} leaves cmo and cmg apart"


def test_top_brings_out_vcm():
    header = next(l for l in cards(IP / "outgmc7.spice") if l.lower().startswith(".subckt"))
    assert "vcm" in header.split()[2:]


def test_logic_outside_the_tuned_top_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt bad a b\n.model tin adc_bridge in_low=0.6 in_high=0.6\n"
                   "A1 [a] [b] tin\n.ends bad\n")
    with pytest.raises(AssertionError):
        test_elements(bad)


def test_tuned_top_with_an_unknown_xspice_model_fails(tmp_path):
    bad = tmp_path / "outgmc7_tuned.spice"
    bad.write_text(".subckt outgmc7_tuned a b\nA1 [a] [b] d_and_gate\n.ends outgmc7_tuned\n")
    with pytest.raises(AssertionError):
        test_elements(bad)
