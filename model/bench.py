"""Fits the Verilog-A integrator from transistor runs at one corner and compares the filters.

Runs as signoff's command bench `model`: model/fit.sp simulates the b3 node-1 integrator in
place and a held twin at the code that the transistor filter's cutoff search picks, with the
cells from $SIGNOFF_NETLIST. The fitted parameters go to model_params.spice in $SIGNOFF_DIR,
model/integrator.va is compiled with OpenVAF, and the model filter runs beside the transistors.
"""

import argparse
import importlib.util
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.group_delay import deviation_pct, group_delay  # noqa: E402
from meas.raw import read_raw  # noqa: E402

_SPEC = importlib.util.spec_from_file_location("cap_arrays", ROOT / "ip" / "cap_arrays.py")
cap_arrays = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(cap_arrays)

F_PHASE = 116e6        # frequency of the gm phase in the fit deck
F_GD = 50e6            # group delay deviation up to the cutoff
NOISE_BAND = (10e6, 50e6)
CURVE_SPAN = 0.2       # differential volts of the transfer fit, 400 mVppd
FULL_SCALE_VPPD = 0.3
CODES = (0, 8, 16, 24, 31)
NGSPICE_MINUTES = 20

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
LAWS = {"gm": "gm_code{}_ms", "phase": "phase_code{}_deg", "go": "go_code{}_us"}
NEEDED = (("code", "vcm_v", "go_us", "gm_ms", "c_out_ff", "c_in_ff", "gm_phase_deg", "c_unit_ff",
           "gm_twin_ms", "phase_twin_deg", "go_twin_us", "twin_noise_total")
          + tuple(name.format(c) for name in LAWS.values() for c in CODES))


class FitError(RuntimeError):
    pass


# reading runs

def parse_figures(text):
    """Every 'name = number' line of an ngspice log; a name printed twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise FitError(f"unreadable figure {line.strip()!r}") from None
    return figures


def require(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise FitError(f"the fit run printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise FitError(f"the fit run printed non-finite {', '.join(bad)}")


def read_columns(path, count):
    """wrdata output: x y pairs, one pair for each vector; keeps x and the y columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: {error}") from None
    if data.shape[1] != 2 * count or data.shape[0] < 3:
        raise FitError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                       f"expected {2 * count} columns")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(count)]


# fits

def fit_curvature(vd, current, span=CURVE_SPAN):
    """Odd fit current = g1 (v + a3 v^3 + a5 v^5) for |v| <= span; returns g1, a3, a5.

    The odd part of the curve is taken first, so a shift of the curve's centre adds nothing.
    """
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    if vd.shape != current.shape or vd.ndim != 1:
        raise FitError("the transfer curve needs two 1-D arrays of one length")
    order = np.argsort(vd)
    vd, current = vd[order], current[order]
    inside = np.abs(vd) <= span * (1 + 1e-9)
    if vd[0] > -span * 0.999 or vd[-1] < span * 0.999 or np.count_nonzero(inside) < 9:
        raise FitError(f"the transfer curve does not cover +-{span} V with 9 points")
    v = vd[inside]
    odd = (current[inside] - np.interp(-v, vd, current)) / 2
    basis = np.column_stack([v, v ** 3, v ** 5])
    (g1, g3, g5), *_ = np.linalg.lstsq(basis, odd, rcond=None)
    if g1 == 0:
        raise FitError("the transfer curve has no slope at zero")
    return float(g1), float(g3 / g1), float(g5 / g1)


def fit_code_law(codes, gms, code_ref, gm_at_ref):
    """gm(code) = gm(code_ref) (1 + slope d + bend d^2), d = code - code_ref.

    The twin's gm across the codes, against its own gm at code_ref, sets the shape.
    """
    codes = np.asarray(codes, dtype=float)
    gms = np.asarray(gms, dtype=float)
    if codes.shape != gms.shape or codes.size < 2 or np.any(gms <= 0) or not gm_at_ref > 0:
        raise FitError("gm across the codes needs two or more positive values")
    ratio = gms / gm_at_ref - 1
    d = codes - code_ref
    keep = d != 0
    if np.count_nonzero(keep) < 2:
        raise FitError("gm across the codes needs two codes besides the reference")
    basis = np.column_stack([d[keep], d[keep] ** 2])
    (slope, bend), *_ = np.linalg.lstsq(basis, ratio[keep], rcond=None)
    return float(slope), float(bend)


def pole_from_phase(phase_deg, frequency=F_PHASE):
    """Time constant of the one pole that lags by -phase_deg at frequency."""
    if not -90 < phase_deg <= 0:
        raise FitError(f"a gm phase of {phase_deg:.3f} degrees is not a lag below 90 degrees")
    return math.tan(math.radians(-phase_deg)) / (2 * math.pi * frequency)


def white_level(freq, density, band=NOISE_BAND):
    """Mean of the noise power density (A^2/Hz) over band, from an amplitude spectrum."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise FitError(f"the noise spectrum has fewer than 3 points from {band[0]:g} to {band[1]:g} Hz")
    if not np.all(np.isfinite(density[inside])) or np.any(density[inside] <= 0):
        raise FitError("the noise spectrum is not positive and finite in its band")
    return float(np.mean(density[inside] ** 2))


# filter figures

def response(path):
    """Frequency and complex gain (v(outp) - v(outn)) / (v(inp) - v(inn)) of an AC raw file."""
    try:
        plot = read_raw(path)
        freq = plot["frequency"].real
        h = (plot["v(outp)"] - plot["v(outn)"]) / (plot["v(inp)"] - plot["v(inn)"])
    except (OSError, ValueError) as error:
        raise FitError(str(error)) from None
    return freq, h


def cutoff(freq, h):
    """-3.0103 dB frequency against the lowest frequency, by linear interpolation in dB."""
    rel = 20 * np.log10(np.abs(h) / np.abs(h[0]))
    below = np.nonzero(rel <= -3.0103)[0]
    if below.size == 0 or below[0] == 0:
        raise FitError("the response has no -3 dB point in its sweep")
    k = below[0]
    return float(np.interp(-3.0103, [rel[k], rel[k - 1]], [freq[k], freq[k - 1]]))


def filter_figures(freq, h):
    tau = group_delay(freq, h)
    return {"f3db_mhz": cutoff(freq, h) / 1e6,
            "dc_gain_db": float(20 * np.log10(np.abs(h[0]))),
            "delay_ns": float(tau[0] * 1e9),
            "gd_dev_pct": deviation_pct(freq, tau, F_GD)}


def dynamic_range_db(vn_uvrms, full_scale_vppd=FULL_SCALE_VPPD):
    if not vn_uvrms > 0:
        raise FitError(f"integrated noise of {vn_uvrms} uVrms")
    return 20 * math.log10(full_scale_vppd / (2 * math.sqrt(2)) / (vn_uvrms * 1e-6))


# parameters

def fit(figures, curve, spectrum, code_ref):
    """Model parameters of one corner from the fit run's figures and curves."""
    gm_ref = figures["gm_ms"] * 1e-3
    _, a3, a5 = fit_curvature(*curve)

    # the twin's gm, pole and conductance across the codes set the shape of each code law
    def law(name, reference, convert=float):
        return fit_code_law(CODES, [convert(figures[LAWS[name].format(c)]) for c in CODES],
                            code_ref, convert(figures[reference]))

    slope, bend = law("gm", "gm_twin_ms")
    go_slope, go_bend = law("go", "go_twin_us")
    tp_slope, tp_bend = law("phase", "phase_twin_deg", pole_from_phase)
    # the twin's differential current carries both sides' noise, and the model's two
    # output sources are independent
    in2 = white_level(*spectrum) / 2
    unit = unit_side()
    unit_design = cap_arrays.DENSITY * unit ** 2 + cap_arrays.FRINGE * 4 * unit
    return {"gm_ref": gm_ref, "code_ref": code_ref, "gm_slope": slope, "gm_bend": bend,
            "go": figures["go_us"] * 1e-6, "go_slope": go_slope, "go_bend": go_bend,
            "cp": figures["c_out_ff"] * 1e-15, "cin": figures["c_in_ff"] * 1e-15,
            "tp": pole_from_phase(figures["gm_phase_deg"]), "tp_slope": tp_slope,
            "tp_bend": tp_bend,
            "a3": a3, "a5": a5, "in2": in2,
            "cap_scale": figures["c_unit_ff"] * 1e-15 / unit_design,
            "vcm": figures["vcm_v"]}


def unit_side():
    """Side in um of the arrays' unit capacitor, as ip/cap_arrays.py writes it in the netlists."""
    return round(cap_arrays.square_side(cap_arrays.UNIT), 3)


def capacitors(scale):
    """Design-table arrays per side (ip/cap_arrays.py), at this corner's capacitance."""
    figures = cap_arrays.node_figures()
    arrays = cap_arrays.arrays(cap_arrays.design(figures=figures), figures)
    caps = {f"c_{node}": value * scale for node, value in arrays.items()}
    caps["c_route"] = cap_arrays.C_ROUTE
    caps["c_sampler"] = cap_arrays.C_SAMPLER * scale
    return caps


MODEL_KEYS = ("gm_ref", "code_ref", "gm_slope", "gm_bend", "go", "go_slope", "go_bend", "cp", "cin",
              "tp", "tp_slope", "tp_bend", "a3", "a5", "in2")


def params_text(cards, caps, code, vcm, note):
    """A parameter file: one .model card for each name in cards, the arrays, vcm and the code."""
    lines = [f"* {note}"]
    for name, values in cards.items():
        lines.append(f".model {name} integrator (")
        lines += [f"+ {key}={values[key]:.9e}" for key in MODEL_KEYS]
        lines.append("+ )")
    lines += [f".param {name}={value:.9e}" for name, value in caps.items()]
    lines.append(f".param vcm={vcm:.6f}")
    lines.append(f".param code={int(code)}")
    return "\n".join(lines) + "\n"


# runs

def deck(template, target, substitutions, title=None, includes=(), temp=None):
    """A deck from a template: $NAME substituted, includes after the title, .temp before .control."""
    text = Path(template).read_text()
    for key, value in substitutions.items():
        text = text.replace(f"${key}", str(value))
    if temp is not None:
        if "\n.control" not in text:
            raise FitError(f"{template}: no .control section to put .temp before")
        text = text.replace("\n.control", f"\n.temp {temp}\n.control", 1)
    first, _, rest = text.partition("\n")
    head = [title or first] + [f".include {path}" for path in includes]
    Path(target).write_text("\n".join(head) + "\n" + rest)
    return Path(target)


def corner_temperature(corner, limits=ROOT / "signoff" / "outgmc7.limits.toml"):
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for entry in corners:
        if entry.get("name") == corner:
            return entry["temp"]
    raise FitError(f"{limits}: no corner {corner}")


def ngspice(folder, deck_path, log_name):
    log = Path(folder, log_name)
    command = ["ngspice", "-b", str(deck_path)]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=NGSPICE_MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise FitError(f"{deck_path}: ngspice ran past {NGSPICE_MINUTES} minutes") from None
    log.write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise FitError(f"{deck_path}: ngspice exit {result.returncode} (log {log})")
    for line in text.splitlines():
        lower = line.lower()
        if lower.startswith("error") or "fatal" in lower or "timestep too small" in lower \
                or "measurement failed" in lower or "no such vector" in lower:
            raise FitError(f"{deck_path}: {line.strip()} (log {log})")
    return text


def compile_model(folder):
    target = Path(folder, "integrator.osdi")
    result = subprocess.run(["openvaf", str(ROOT / "model" / "integrator.va"), "-o", str(target)],
                            capture_output=True, text=True)
    Path(folder, "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.exists():
        raise FitError(f"openvaf failed (exit {result.returncode}, log {folder}/openvaf.log)")
    return target


def run(folder, header, netlist, project, source, temp):
    folder = Path(folder)
    fit_deck = deck(ROOT / "model" / "fit.sp", folder / "fit.sp",
                    {"ROOT": project, "UNIT_SIDE": f"{unit_side():.3f}u"}, includes=(header, netlist))
    figures = parse_figures(ngspice(folder, fit_deck, "fit.log"))
    require(figures, NEEDED)
    code = int(round(figures["code"]))
    curve = read_columns(folder / "twin_dc.txt", 2)
    vd, current = curve[1], curve[2]
    freq, density = read_columns(folder / "twin_noise.txt", 1)
    parameters = fit(figures, (vd, current), (freq, density), code)
    caps = capacitors(parameters["cap_scale"])
    params = folder / "model_params.spice"
    params.write_text(params_text({"outgmc7_integrator": parameters}, caps, code, parameters["vcm"],
                                  f"model parameters of one corner, generated by model/bench.py from {source}"))
    osdi = compile_model(folder)

    substitutions = {"ROOT": project, "PARAMS": params, "OSDI": osdi}
    for name in ("ac", "noise"):
        deck(ROOT / "model" / f"{name}.sp", folder / f"model_{name}.sp", substitutions, temp=temp)
    ngspice(folder, folder / "model_ac.sp", "model_ac.log")
    noise = parse_figures(ngspice(folder, folder / "model_noise.sp", "model_noise.log"))
    require(noise, ["vn_uvrms"])

    transistors = filter_figures(*response(folder / "filter_ac.raw"))
    model = filter_figures(*response(folder / "model_ac.raw"))
    out = {"code": code}
    out["fc_err_pct"] = abs(model["f3db_mhz"] - transistors["f3db_mhz"]) / transistors["f3db_mhz"] * 100
    out["dr_db"] = dynamic_range_db(noise["vn_uvrms"])
    out["vn_uvrms"] = noise["vn_uvrms"]
    for key, value in transistors.items():
        out[f"transistor_{key}"] = value
        out[f"model_{key}"] = model[key]
    for c in (0, 31):
        out[f"transistor_f3db_code{c}_mhz"] = cutoff(*response(folder / f"filter_ac_code{c}.raw")) / 1e6
    out.update({f"fit_{key}": parameters[key] for key in
                ("gm_slope", "gm_bend", "go_slope", "go_bend", "tp_slope", "tp_bend", "a3", "a5",
                 "cap_scale")})
    out["fit_gm_ms"] = parameters["gm_ref"] * 1e3
    out["fit_go_us"] = parameters["go"] * 1e6
    out["fit_cp_ff"] = parameters["cp"] * 1e15
    out["fit_cin_ff"] = parameters["cin"] * 1e15
    out["fit_pole_ghz"] = 1 / (2 * math.pi * parameters["tp"]) / 1e9
    out["fit_in_pa_rthz"] = math.sqrt(parameters["in2"]) * 1e12
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--temp", default=os.environ.get("SIGNOFF_TEMP"),
                        help="temperature of the model decks, in C")
    parser.add_argument("--source", default="signoff's netlist of the cells, extracted integrator core")
    args = parser.parse_args(argv)
    for name in ("folder", "header", "netlist", "temp"):
        if not getattr(args, name):
            parser.error(f"--{name} or its SIGNOFF_ variable is needed")
    try:
        out = run(args.folder, args.header, args.netlist, Path.cwd(), args.source, float(args.temp))
    except FitError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    lines = [f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}"
             for key, value in out.items()]
    Path(args.folder, "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
