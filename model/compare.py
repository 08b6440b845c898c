"""Model against transistors over a band: PSRR and the bandgap noise gain."""

import math

import numpy as np

from measure import MeasureError

# Below this transistor gain the noise gain is judged on linear magnitudes against the NCEN-off gain
SWITCH_DB = -30.0
FLOOR_SHARE = 0.03


def band_points(frequency, band, per_decade=10):
    """The points of the sweep inside band, which they must cover at per_decade points a decade or more."""
    frequency = np.asarray(frequency, dtype=float)
    low, high = band
    if frequency.ndim != 1 or len(frequency) < 2:
        raise MeasureError("the frequency sweep needs at least two points")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies must be positive, finite and rising")
    slack = 1e-9
    if frequency[0] > low * (1 + slack) or frequency[-1] < high * (1 - slack):
        raise MeasureError(f"the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz) does not cover "
                           f"{low:g} to {high:g} Hz")
    inside = (frequency >= low * (1 - slack)) & (frequency <= high * (1 + slack))
    steps = np.diff(np.log10(frequency[inside]))
    if len(steps) == 0 or np.max(steps) > 1 / per_decade + 1e-6:
        raise MeasureError(f"the sweep has fewer than {per_decade} points a decade between {low:g} and {high:g} Hz")
    return inside


def _magnitudes(values, count, what):
    values = np.abs(np.asarray(values))
    if values.shape != (count,):
        raise MeasureError(f"{what} has {values.size} points where the sweep has {count}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MeasureError(f"{what} holds a zero or a value that is not finite")
    return values


def worst_db(frequency, model, transistors, band, per_decade=10):
    """The largest difference in dB between two responses over the band, and its frequency."""
    inside = band_points(frequency, band, per_decade)
    count = len(frequency)
    difference = np.abs(20 * np.log10(_magnitudes(model, count, "the model's response")
                                      / _magnitudes(transistors, count, "the transistors' response")))
    worst = int(np.argmax(np.where(inside, difference, -1)))
    return float(difference[worst]), float(frequency[worst])


def gain_errors(frequency, model, transistors, band, per_decade=10, switch_db=SWITCH_DB, share=FLOOR_SHARE):
    """Noise gain errors, NCEN on and off, as (worst dB error, worst floor error).

    model, transistors: {"on": gain, "off": gain}, linear magnitudes on the sweep. Where the
    transistors' gain is above switch_db the error is the difference in dB. Below it the
    error is |model - transistors| over the transistors' NCEN-off gain at that frequency,
    which the row holds to `share`. Each worst is (error, state, frequency); a kind of error
    with no point in the band is 0 with no state.
    """
    inside = band_points(frequency, band, per_decade)
    count = len(frequency)
    gains = {}
    for source, found in (("model", model), ("transistors", transistors)):
        for state in ("on", "off"):
            if state not in found:
                raise MeasureError(f"no {source} noise gain with NCEN {state}")
            owner = "the model's" if source == "model" else "the transistors'"
            gains[source, state] = _magnitudes(found[state], count, f"{owner} noise gain, NCEN {state}")

    decibels = (0.0, None, None)
    floor = (0.0, None, None)
    limit = 10 ** (switch_db / 20)
    for state in ("on", "off"):
        measured = gains["transistors", state]
        fitted = gains["model", state]
        loud = inside & (measured > limit)
        quiet = inside & ~(measured > limit)
        in_db = np.abs(20 * np.log10(fitted / measured))
        in_floor = np.abs(fitted - measured) / gains["transistors", "off"]
        for kind, mask, error in (("db", loud, in_db), ("floor", quiet, in_floor)):
            if not np.any(mask):
                continue
            index = int(np.argmax(np.where(mask, error, -1)))
            found = (float(error[index]), state, float(frequency[index]))
            if kind == "db" and found[0] > decibels[0]:
                decibels = found
            elif kind == "floor" and found[0] > floor[0]:
                floor = found
    return decibels, floor


def spot_db(frequency, values, at):
    """20 log10 of a response's magnitude at one frequency, interpolated on log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"{at:g} Hz is outside the sweep")
    level = 20 * np.log10(_magnitudes(values, len(frequency), "the response"))
    return float(np.interp(math.log10(at), np.log10(frequency), level))
