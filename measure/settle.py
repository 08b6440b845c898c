"""Settling time of a transient, printed only when the final value is believable."""

import argparse
import re
import sys

import numpy as np

from measure import MeasureError, complain, figure, number
from measure.spicedata import finite, locate, read, vector

UNITS = {"s": 1.0, "ms": 1e3, "us": 1e6, "ns": 1e9}


def settling_time(time, signal, after, final, tolerance):
    """Time from `after` on which the signal stays within tolerance * |final| of final.

    The entry into the band is interpolated between the last sample outside it and the
    next one. A signal already inside the band at `after`, and inside to the end, gives 0.
    """
    if not time[0] <= after < time[-1]:
        raise MeasureError(f"start time {after:g} s lies outside the transient ({time[0]:g} to {time[-1]:g} s)")
    band = tolerance * abs(final)
    if band <= 0:
        raise MeasureError("the band is empty (zero final value or tolerance)")

    error = signal - final
    outside = np.nonzero(np.abs(error) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(signal) - 1:
        raise MeasureError(f"the last sample ({signal[-1]:.6g}) lies outside the band {final:.6g} +- {band:.3g}")

    edge = final + np.sign(error[last]) * band
    fraction = (edge - signal[last]) / (signal[last + 1] - signal[last])
    entry = time[last] + fraction * (time[last + 1] - time[last])
    return max(0.0, entry - after)


def default_prefix(signal):
    """vout for v(vout), vref for v(xdut.vref)."""
    inner = re.sub(r"^[a-z]+\((.*)\)$", r"\1", signal.lower())
    return re.sub(r"\W+", "_", inner.split(".")[-1]).strip("_") or "signal"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.settle",
        description="Settling time after a start time, guarded by a window on the final value.")
    parser.add_argument("file", help="wrdata file of a transient")
    parser.add_argument("--signal", required=True, help="vector to judge, e.g. v(vout)")
    parser.add_argument("--after", default="0", help="start time in s (SPICE suffixes allowed)")
    parser.add_argument("--final", required=True,
                        help="value to settle to: a number, or a vector of the file whose last sample is used")
    parser.add_argument("--tolerance", default="0.01", help="band, relative to the final value")
    parser.add_argument("--window", nargs=2, required=True, metavar=("LO", "HI"),
                        help="the final value must lie in [LO, HI]")
    parser.add_argument("--name", required=True, help="figure name, e.g. settle_ms")
    parser.add_argument("--unit", required=True, choices=sorted(UNITS))
    parser.add_argument("--prefix", help="stem for PREFIX_final_v and PREFIX_end_v (default from --signal)")
    parser.add_argument("--late-as-span", action="store_true",
                        help="when the run ends outside the window, print the time from the start to the "
                             "end of the run, a lower bound that fails any limit shorter than the run")
    args = parser.parse_args(argv)

    try:
        after = number(args.after)
        tolerance = number(args.tolerance)
        low, high = (number(text) for text in args.window)
    except ValueError as error:
        parser.error(str(error))
    if low > high:
        parser.error(f"window {low:g} to {high:g} is empty")
    prefix = args.prefix or default_prefix(args.signal)

    # Final value and last sample
    final = None
    try:
        final = number(args.final)
    except ValueError:
        pass

    try:
        data = read(locate(args.file))
        time = finite(data[data.scale], f"{args.file}: {data.scale}")
        signal = vector(data, args.signal, args.file)
        if np.iscomplexobj(signal):
            raise MeasureError(f"{args.file}: {args.signal} is complex, not a transient")
        finite(signal, f"{args.file}: {args.signal}")
        if len(time) < 2 or np.any(np.diff(time) < 0):
            raise MeasureError(f"{args.file}: {data.scale} does not rise")
        if final is None:
            reference = vector(data, args.final, args.file)
            if np.iscomplexobj(reference):
                raise MeasureError(f"{args.file}: {args.final} is complex")
            final = float(finite(reference, f"{args.file}: {args.final}")[-1])
    except MeasureError as error:
        if final is not None:
            figure(f"{prefix}_final_v", final)
        complain(f"no {args.name}: {error}")
        return 1

    figure(f"{prefix}_final_v", final)
    figure(f"{prefix}_end_v", signal[-1])

    # A signal that has not arrived by the end of the run settles later than the run lasts
    if args.late_as_span and not low <= signal[-1] <= high:
        if not time[0] <= after < time[-1]:
            complain(f"no {args.name}: start time {after:g} s lies outside the transient")
            return 1
        complain(f"{args.name}: the last sample {signal[-1]:.6g} lies outside the window {low:g} to {high:g}; "
                 f"printed as the run's length after the start, a lower bound")
        figure(args.name, (time[-1] - after) * UNITS[args.unit])
        return 0

    # Guards
    if not low <= final <= high:
        complain(f"no {args.name}: final value {final:.6g} lies outside the window {low:g} to {high:g}")
        return 1
    if abs(signal[-1] - final) > tolerance * abs(final):
        complain(f"no {args.name}: the last sample {signal[-1]:.6g} is not within "
                 f"{tolerance:g} of the final value {final:.6g}")
        return 1

    try:
        settled = settling_time(time, signal, after, final, tolerance)
    except MeasureError as error:
        complain(f"no {args.name}: {error}")
        return 1
    figure(args.name, settled * UNITS[args.unit])
    return 0


if __name__ == "__main__":
    sys.exit(main())
