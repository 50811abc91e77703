import argparse
import sys

import numpy as np

from meas.raw import read_raw

MIN_POINTS = 20


def group_delay(freq, h):
    """Group delay in seconds, -d(unwrapped phase)/d(omega), at every frequency of freq."""
    freq = _frequencies(freq)
    h = np.asarray(h, dtype=complex)
    if h.shape != freq.shape:
        raise ValueError("freq and h must be 1-D arrays of the same length")
    if freq.size < 3:
        raise ValueError(f"{freq.size} frequencies, at least 3 are needed")
    if np.any(h == 0) or not np.all(np.isfinite(h)):
        raise ValueError("response is zero or non-finite, so it has no phase")

    # numpy's gradient takes central differences weighted for unequal steps
    phase = np.unwrap(np.angle(h))
    return -np.gradient(phase, 2 * np.pi * freq, edge_order=2)


def deviation_pct(freq, tau, fmax):
    """Largest |tau - tau0| / tau0 in percent for freq <= fmax, tau0 at the lowest frequency."""
    freq = _frequencies(freq)
    tau = np.asarray(tau, dtype=float)
    if tau.shape != freq.shape:
        raise ValueError("freq and tau must be 1-D arrays of the same length")
    if not fmax > 0:
        raise ValueError(f"fmax must be positive, not {fmax}")
    if freq[-1] < fmax * (1 - 1e-9):
        raise ValueError(f"frequency grid ends at {freq[-1]:g} Hz, below fmax {fmax:g} Hz")
    inside = freq <= fmax * (1 + 1e-9)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise ValueError(
            f"{np.count_nonzero(inside)} frequencies up to fmax {fmax:g} Hz, "
            f"at least {MIN_POINTS} are needed"
        )
    tau0 = tau[0]
    if not tau0 > 0:
        raise ValueError(f"delay at the lowest frequency is {tau0:g} s, not positive")
    return float(np.max(np.abs(tau[inside] - tau0)) / tau0 * 100)


def _frequencies(freq):
    freq = np.asarray(freq)
    if np.iscomplexobj(freq):
        freq = freq.real
    freq = freq.astype(float)
    if freq.ndim != 1:
        raise ValueError("freq must be a 1-D array")
    if not np.all(np.isfinite(freq)) or np.any(freq < 0):
        raise ValueError("frequencies must be finite and not negative")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be strictly increasing")
    return freq


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.group_delay",
        description="Group-delay deviation from an AC plot of an ngspice raw file. "
        f"The grid must reach fmax and hold at least {MIN_POINTS} points up to it.",
    )
    parser.add_argument("rawfile")
    parser.add_argument("--pos", required=True, help="output, or its positive side")
    parser.add_argument("--neg", help="negative side of a differential output")
    parser.add_argument("--ref", help="input that the output is divided by")
    parser.add_argument("--ref-neg", help="negative side of a differential input")
    parser.add_argument("--fmax", type=float, required=True,
                        help="highest frequency of the deviation, in Hz")
    parser.add_argument("--name", default="dev_pct", help="name printed for the deviation")
    parser.add_argument("--delay-name", default="delay_ns",
                        help="name printed for the delay at the lowest frequency")
    parser.add_argument("--plot", help="Plotname to read (default: the first plot)")
    args = parser.parse_args(argv)
    if args.ref_neg and not args.ref:
        parser.error("--ref-neg needs --ref")

    try:
        plot = read_raw(args.rawfile, args.plot)
        if plot.flags != "complex":
            raise ValueError(f"{args.rawfile}: plot {plot.plotname!r} is not an AC analysis")
        freq = plot["frequency"].real
        h = plot[args.pos]
        if args.neg:
            h = h - plot[args.neg]
        if args.ref:
            reference = plot[args.ref]
            if args.ref_neg:
                reference = reference - plot[args.ref_neg]
            if np.any(reference == 0):
                raise ValueError(f"{args.rawfile}: reference {args.ref} is zero")
            h = h / reference
        tau = group_delay(freq, h)
        deviation = deviation_pct(freq, tau, args.fmax)
    except ValueError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    print(f"{args.name} = {deviation:.2f}")
    print(f"{args.delay_name} = {tau[0] * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
