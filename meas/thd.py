import argparse
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from meas.raw import read_raw

POINTS_PER_PERIOD = 256

# with fewer points the spline misreads a ninth harmonic by more than 0.1 dB
MIN_POINTS_PER_PERIOD = 48

HARMONICS = range(2, 10)


def harmonic_amplitudes(time, signal, f0, periods, highest=9):
    """Amplitudes of harmonics 0..highest over the last whole periods of the record."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal)
    if np.iscomplexobj(signal):
        signal = signal.real
    signal = signal.astype(float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError("time and signal must be 1-D arrays of the same length")
    if not f0 > 0:
        raise ValueError(f"f0 must be positive, not {f0}")
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a whole number of at least 1, not {periods}")
    periods = int(periods)
    if not 1 <= highest < POINTS_PER_PERIOD // 2:
        raise ValueError(f"harmonic {highest} is out of range")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("record holds non-finite values")

    # a repeated time point keeps its later value, since the spline needs rising time
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not increasing")
    keep = np.append(np.diff(time) > 0, True)
    time, signal = time[keep], signal[keep]

    span = periods / f0
    if time.size < 2 or time[-1] - time[0] < span * (1 - 1e-9):
        length = time[-1] - time[0] if time.size else 0.0
        raise ValueError(
            f"record spans {length:.4g} s, shorter than {periods} periods "
            f"of {f0:g} Hz ({span:.4g} s)"
        )
    start = time[-1] - span
    density = np.count_nonzero(time >= start - span * 1e-9) / periods
    if density < MIN_POINTS_PER_PERIOD:
        raise ValueError(
            f"only {density:.1f} points per period in the last {periods} periods, "
            f"at least {MIN_POINTS_PER_PERIOD} are needed"
        )

    # cubic, because linear interpolation leaves a distortion floor of its own
    # (near -85 dBc at 64 points per period)
    first = max(np.searchsorted(time, start) - 4, 0)
    spline = CubicSpline(time[first:], signal[first:])
    count = POINTS_PER_PERIOD * periods
    samples = spline(start + np.arange(count) * span / count)

    # no window: the record holds exactly whole periods, so every harmonic
    # sits on its own bin and nothing leaks into the others
    spectrum = np.abs(np.fft.rfft(samples)) / count
    bins = periods * np.arange(highest + 1)
    amplitudes = 2 * spectrum[bins]
    amplitudes[0] = spectrum[0]
    return amplitudes


def thd_dbc(time, signal, f0, periods):
    """THD of harmonics 2..9 against the fundamental, in dBc."""
    amplitudes = harmonic_amplitudes(time, signal, f0, periods, max(HARMONICS))
    fundamental = _fundamental(amplitudes)
    power = np.sum(amplitudes[list(HARMONICS)] ** 2)
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(power / fundamental**2))


def harmonic_dbc(time, signal, f0, periods, k):
    """Level of harmonic k against the fundamental, in dBc."""
    if int(k) != k or k < 2:
        raise ValueError(f"harmonic number must be a whole number of at least 2, not {k}")
    amplitudes = harmonic_amplitudes(time, signal, f0, periods, int(k))
    fundamental = _fundamental(amplitudes)
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(amplitudes[int(k)] / fundamental))


def _fundamental(amplitudes):
    if not amplitudes[1] > 0:
        raise ValueError("no fundamental at f0")
    return amplitudes[1]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.thd",
        description="THD (harmonics 2 to 9) of a transient in an ngspice raw file.",
    )
    parser.add_argument("rawfile")
    parser.add_argument("--pos", required=True, help="signal, or its positive side")
    parser.add_argument("--neg", help="negative side of a differential signal")
    parser.add_argument("--f0", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, required=True,
                        help="whole periods at the end of the record to analyse")
    parser.add_argument("--name", default="thd_dbc", help="name printed for the THD")
    parser.add_argument("--hd2-name", help="also print HD2 under this name")
    parser.add_argument("--hd3-name", help="also print HD3 under this name")
    parser.add_argument("--plot", help="Plotname to read (default: the first plot)")
    args = parser.parse_args(argv)

    try:
        plot = read_raw(args.rawfile, args.plot)
        if plot.flags != "real":
            raise ValueError(f"{args.rawfile}: plot {plot.plotname!r} is not a transient")
        time = plot["time"]
        signal = plot[args.pos]
        if args.neg:
            signal = signal - plot[args.neg]
        lines = [(args.name, thd_dbc(time, signal, args.f0, args.periods))]
        for name, k in ((args.hd2_name, 2), (args.hd3_name, 3)):
            if name:
                lines.append((name, harmonic_dbc(time, signal, args.f0, args.periods, k)))
    except ValueError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    for name, value in lines:
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
