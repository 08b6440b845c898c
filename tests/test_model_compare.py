"""The model bench's error measures over the band: PSRR and the bandgap noise gain."""

import numpy as np
import pytest

from measure import MeasureError
from model import compare

# the bench's sweep, dec 10 1 10meg
SWEEP = np.logspace(0, 7, 71)


def flat(level):
    return np.full(len(SWEEP), level, dtype=float)


# PSRR

def test_worst_db_known_answer_and_where():
    transistors = flat(1e-3)
    model = flat(1e-3) * 10 ** (1.5 / 20)
    model[40] = 1e-3 * 10 ** (-2.4 / 20)
    error, where = compare.worst_db(SWEEP, model, transistors, (1, 1e7))
    assert error == pytest.approx(2.4, abs=1e-9)
    assert where == pytest.approx(1e4)


def test_worst_db_catches_a_factor_of_two_in_either_order():
    transistors = flat(2e-5) * (1 + 1j)
    for model, where in ((2 * transistors, 0), (transistors / 2, 70)):
        shifted = transistors.copy()
        shifted[where] = model[where]
        error, found = compare.worst_db(SWEEP, shifted, transistors, (1, 1e7))
        assert error == pytest.approx(20 * np.log10(2), abs=1e-9)
        assert found == pytest.approx(SWEEP[where])
        assert compare.worst_db(SWEEP, transistors, shifted, (1, 1e7))[0] == pytest.approx(error)


def test_worst_db_looks_only_inside_the_band():
    model = flat(1.0)
    model[-1] = 100.0
    assert compare.worst_db(SWEEP, model, flat(1.0), (1, 1e6))[0] == pytest.approx(0.0)


@pytest.mark.parametrize("garble", ["nan", "zero", "short", "sparse", "narrow", "falling"])
def test_worst_db_refuses_garbled_input(garble):
    frequency, model, transistors = SWEEP.copy(), flat(1e-3), flat(1e-3)
    if garble == "nan":
        model[10] = np.nan
    elif garble == "zero":
        transistors[3] = 0
    elif garble == "short":
        model = model[:-1]
    elif garble == "sparse":
        frequency, model, transistors = SWEEP[::2], model[::2], transistors[::2]
    elif garble == "narrow":
        frequency = np.logspace(1, 7, 71)
    elif garble == "falling":
        frequency = frequency[::-1]
    with pytest.raises(MeasureError):
        compare.worst_db(frequency, model, transistors, (1, 1e7))


def test_spot_db():
    assert compare.spot_db(SWEEP, flat(1e-3), 1.0) == pytest.approx(-60.0)
    with pytest.raises(MeasureError):
        compare.spot_db(SWEEP, flat(1e-3), 2e7)


# Noise gain

def gains(on_db, off_db=6.0):
    return {"on": flat(10 ** (on_db / 20)), "off": flat(10 ** (off_db / 20))}


def test_gain_errors_known_answer():
    transistors = gains(-24.0)
    model = gains(-22.5, 6.5)
    (decibels, state, where), (floor, floor_state, _) = compare.gain_errors(SWEEP, model, transistors, (1, 1e6))
    assert decibels == pytest.approx(1.5)
    assert state == "on" and where == pytest.approx(1.0)
    assert floor == 0.0 and floor_state is None


def test_gain_errors_catch_a_factor_of_two_in_either_state():
    for state in ("on", "off"):
        transistors = gains(-20.0)
        model = gains(-20.0)
        model[state] = model[state].copy()
        model[state][30] *= 2 if state == "on" else 0.5
        (decibels, found, where), _ = compare.gain_errors(SWEEP, model, transistors, (1, 1e6))
        assert decibels == pytest.approx(20 * np.log10(2))
        assert found == state and where == pytest.approx(1e3)


def test_gain_errors_switch_at_minus_30_db():
    # just above -30 dB the error is in dB, just below it is the floor's share of the NCEN-off gain
    transistors = gains(-29.9)
    transistors["on"][50:] = 10 ** (-30.1 / 20)
    model = {"on": transistors["on"] * 2, "off": transistors["off"]}
    (decibels, _, where), (floor, state, floor_where) = compare.gain_errors(SWEEP, model, transistors, (1, 1e6))
    assert decibels == pytest.approx(20 * np.log10(2))
    assert where < 1e5
    # |2 t - t| / t_off with t = -30.1 dB and t_off = 6 dB
    assert floor == pytest.approx(10 ** (-30.1 / 20) / 10 ** (6 / 20))
    assert state == "on" and floor_where >= 1e5


def test_gain_floor_error_in_either_order():
    transistors = gains(-40.0)
    low = 10 ** (-40 / 20)
    for model_on, expected in ((low + 0.05, 0.05), (low - 0.005, 0.005)):
        model = {"on": flat(model_on), "off": transistors["off"]}
        _, (floor, state, _) = compare.gain_errors(SWEEP, model, transistors, (1, 1e6))
        assert floor == pytest.approx(expected / 10 ** (6 / 20))
        assert state == "on"


@pytest.mark.parametrize("garble", ["missing", "nan", "zero", "short"])
def test_gain_errors_refuse_garbled_input(garble):
    model, transistors = gains(-24.0), gains(-24.0)
    if garble == "missing":
        del model["off"]
    elif garble == "nan":
        transistors["on"][5] = np.nan
    elif garble == "zero":
        model["on"][0] = 0
    elif garble == "short":
        transistors["off"] = transistors["off"][:-3]
    with pytest.raises(MeasureError):
        compare.gain_errors(SWEEP, model, transistors, (1, 1e6))
