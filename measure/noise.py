"""Bandgap noise at VOUT with the compensation on and off, and the output noise in a band."""

import argparse
import functools
import math
import os
import re
import sys

import numpy as np

from measure import MeasureError, complain, figure, number
from measure.spicedata import finite, locate, read, vector

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# onoise_r.xdut.r2, onoise_r.xdut.r2_thermal, onoise.m.xdut.xm1.msky130_fd_pr__pfet_01v8.id
_DEVICE = re.compile(r"^onoise[._](.+)$")
_FLAT_NAME = re.compile(r"^[a-z]\.(.+)$")


def device_vectors(data):
    """Map each device's path to its total noise vector, leaving out the parts.

    ngspice writes a total per device and then its parts, named by the total plus
    "_thermal", "_1overf", ".id" and so on. A name counts as a part when a shorter name
    in the file is it minus one such suffix, unless it has parts of its own (a resistor
    r1_a next to r1 is a device of its own).
    """
    labels = {}
    for name in data:
        match = _DEVICE.match(name)
        if match and match.group(1) != "spectrum" and not match.group(1).startswith("total"):
            labels[match.group(1)] = name

    def parent(label):
        for position in range(len(label) - 1, 0, -1):
            if label[position] in "._" and label[:position] in labels and "." not in label[position + 1:]:
                return label[:position]
        return None

    parents = {label: parent(label) for label in labels}
    with_parts = set(parents.values())
    devices = {}
    for label, name in labels.items():
        if label in with_parts or parents[label] is None:
            flat = _FLAT_NAME.match(label)
            devices[flat.group(1) if flat else label] = name
    return devices


def interpolate(frequency, values, at):
    """Values at the frequencies `at`, interpolated log-log (linear in log f where a value is zero)."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    slack = 1e-9
    if np.any(at < frequency[0] * (1 - slack)) or np.any(at > frequency[-1] * (1 + slack)):
        raise MeasureError(f"{at.min():g} to {at.max():g} Hz is not inside the sweep "
                           f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    at = np.clip(at, frequency[0], frequency[-1])
    log_frequency = np.log10(frequency)
    log_at = np.log10(at)
    if np.all(values > 0):
        return 10 ** np.interp(log_at, log_frequency, np.log10(values))
    return np.interp(log_at, log_frequency, values)


def _sweep(data, path):
    if data.scale != "frequency":
        raise MeasureError(f"{path}: the first column is {data.scale}, not frequency (after noise, "
                           "the current plot holds the integrated noise, and setplot previous selects the spectrum)")
    frequency = finite(data[data.scale], f"{path}: {data.scale}")
    if len(frequency) < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: {data.scale} is not a rising sweep of positive frequencies")
    return frequency


def block_power(data, prefix, path="noise data"):
    """Noise power at the output (V^2/Hz) of every device inside instance `prefix`, over the sweep."""
    frequency = _sweep(data, path)
    inside = prefix.lower().rstrip(".") + "."
    chosen = {device: name for device, name in device_vectors(data).items() if device.lower().startswith(inside)}
    if not chosen:
        raise MeasureError(f"{path}: no device noise vector lies inside {prefix} "
                           "(the noise command needs its last argument, points per summary)")

    power = np.zeros_like(frequency)
    for name in chosen.values():
        density = data[name]
        if np.iscomplexobj(density):
            raise MeasureError(f"{path}: {name} is complex, not a noise density")
        power += finite(density, f"{path}: {name}") ** 2
    return power


def block_density(data, prefix, at, path="noise data"):
    """Noise density at the output (V/rtHz) of every device inside instance `prefix`, at frequency `at`."""
    return float(interpolate(_sweep(data, path), np.sqrt(block_power(data, prefix, path)), at)[0])


def resistor_thermal_density(ohms, kelvin):
    """Open-circuit thermal noise of a resistor, sqrt(4kTR), in V/rtHz."""
    if not ohms > 0 or not kelvin > 0:
        raise MeasureError(f"thermal noise needs a positive resistance and temperature ({ohms:g} ohm, {kelvin:g} K)")
    return math.sqrt(4 * BOLTZMANN * kelvin * ohms)


def rc_density(data, ohms, kelvin, frequency, signal="v(vout)", path="rc data"):
    """Thermal noise of a noiseless resistor carried to VOUT, sqrt(4kT/R) |Z(f)|, on `frequency`.

    The file holds VOUT per ampere of a current source placed across the resistor.
    """
    sweep = _sweep(data, path)
    impedance = np.abs(finite(vector(data, signal, path), f"{path}: {signal}"))
    current = resistor_thermal_density(ohms, kelvin) / ohms
    return current * interpolate(sweep, impedance, frequency)


def band_grid(frequency, low, high):
    """The sweep's points inside (low, high), with low and high added."""
    if not low < high:
        raise MeasureError(f"empty band {low:g} to {high:g} Hz")
    inner = frequency[(frequency > low) & (frequency < high)]
    return np.concatenate(([low], inner, [high]))


def integrate_power(frequency, power, low, high):
    """Integral of a power density over [low, high], exact for a power law between points."""
    grid = band_grid(frequency, low, high)
    values = interpolate(frequency, power, grid)

    total = 0.0
    for start, stop, first, second in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if first > 0 and second > 0:
            ratio = stop / start
            slope = math.log(second / first) / math.log(ratio)
            if abs(slope + 1) < 1e-9:
                total += first * start * math.log(ratio)
            else:
                total += first * start / (slope + 1) * (ratio ** (slope + 1) - 1)
        else:
            total += 0.5 * (first + second) * (stop - start)
    return total


def temperature_kelvin(celsius_text):
    """Kelvin from --temp-c, else from SIGNOFF_TEMP."""
    text = celsius_text if celsius_text is not None else os.environ.get("SIGNOFF_TEMP")
    if text is None or not text.strip():
        raise MeasureError("no temperature: give --temp-c or run under signoff (SIGNOFF_TEMP)")
    try:
        return number(text) + ZERO_CELSIUS
    except ValueError as error:
        raise MeasureError(f"temperature {text!r} is not a number") from error


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.noise",
        description="Bandgap noise at VOUT with NCEN on and off, and VOUT noise with the RC's thermal noise added.")
    parser.add_argument("--on", required=True, help="noise spectrum, NCEN on")
    parser.add_argument("--off", required=True, help="noise spectrum, NCEN off")
    parser.add_argument("--prefix", required=True, help="instance path of the bandgap, e.g. xdut.xbg")
    parser.add_argument("--rc-ac", required=True, help="ac run: VOUT per ampere across the RC resistor")
    parser.add_argument("--rc-ohms", required=True, help="the RC resistor")
    parser.add_argument("--rc-signal", default="v(vout)", help="vector of the ac run (default v(vout))")
    parser.add_argument("--temp-c", help="temperature in C (default SIGNOFF_TEMP)")
    parser.add_argument("--at", default="10k", help="spot frequency (default 10k)")
    parser.add_argument("--band", nargs=2, default=["100", "100k"], metavar=("LO", "HI"),
                        help="band of vout_uvrms (default 100 100k)")
    args = parser.parse_args(argv)

    try:
        ohms = number(args.rc_ohms)
        at = number(args.at)
        low, high = (number(text) for text in args.band)
    except ValueError as error:
        parser.error(str(error))

    status = 0

    def attempt(name, compute):
        nonlocal status
        try:
            value = compute()
            figure(name, value)
            return value
        except MeasureError as error:
            complain(f"no {name}: {error}")
            status = 1
            return None

    @functools.lru_cache(maxsize=None)
    def load(path):
        return read(locate(path))

    # Bandgap at the spot frequency
    bg_on = attempt("bg_on_nv", lambda: 1e9 * block_density(load(args.on), args.prefix, at, args.on))
    bg_off = attempt("bg_off_nv", lambda: 1e9 * block_density(load(args.off), args.prefix, at, args.off))

    def cut():
        if bg_on is None or bg_off is None:
            raise MeasureError("the bandgap density is missing for NCEN on or off")
        if bg_on <= 0 or bg_off <= 0:
            raise MeasureError(f"the bandgap density is zero ({bg_on:g} nV on, {bg_off:g} nV off)")
        return 20 * math.log10(bg_off / bg_on)

    attempt("cut_db", cut)

    # RC resistor and the band
    def rc_spot():
        kelvin = temperature_kelvin(args.temp_c)
        return 1e9 * rc_density(load(args.rc_ac), ohms, kelvin, np.array([at]), args.rc_signal, args.rc_ac)[0]

    def band_rms():
        kelvin = temperature_kelvin(args.temp_c)
        data = load(args.on)
        frequency = _sweep(data, args.on)
        total = vector(data, "onoise_spectrum", args.on)
        if np.iscomplexobj(total):
            raise MeasureError(f"{args.on}: onoise_spectrum is complex, not a noise density")
        finite(total, f"{args.on}: onoise_spectrum")

        grid = band_grid(frequency, low, high)
        total = interpolate(frequency, total, grid)
        resistor = rc_density(load(args.rc_ac), ohms, kelvin, grid, args.rc_signal, args.rc_ac)
        return 1e6 * math.sqrt(integrate_power(grid, total ** 2 + resistor ** 2, low, high))

    attempt("rc_nv", rc_spot)
    attempt("vout_uvrms", band_rms)
    return status


if __name__ == "__main__":
    sys.exit(main())
