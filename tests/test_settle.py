"""Settling time with its window guard."""

import numpy as np
import pytest

from conftest import run_module, run_ngspice, write_wrdata
from measure import settle

TAU = 0.5e-3
STEP = 1e-3
FINAL = 1.2
TIME = np.linspace(0, 6e-3, 6001)


def first_order(time=TIME):
    return np.where(time < STEP, 0.0, FINAL * (1 - np.exp(-(time - STEP) / TAU)))


def write_tran(path, signal, time=TIME, **extra):
    return write_wrdata(path, "time", time, {"v(vout)": signal, **extra})


def measure(cli, path, *options, final=FINAL, window=("1.15", "1.25"), unit="ms", name="settle_ms"):
    return cli(settle.main, path, "--signal", "v(vout)", "--after", STEP, "--final", final,
               "--tolerance", "0.01", "--window", *window, "--name", name, "--unit", unit,
               "--prefix", "vout", *options)


def test_first_order_step(tmp_path, cli):
    result = measure(cli, write_tran(tmp_path / "tran.txt", first_order()))
    assert result.status == 0, result.stderr
    assert result.one("settle_ms") == pytest.approx(TAU * np.log(100) * 1e3, rel=0.01)
    assert result.one("vout_final_v") == pytest.approx(FINAL)
    assert result.one("vout_end_v") == pytest.approx(first_order()[-1], rel=1e-5)


def test_units(tmp_path, cli):
    path = write_tran(tmp_path / "tran.txt", first_order())
    milliseconds = measure(cli, path).one("settle_ms")
    microseconds = measure(cli, path, unit="us", name="settle_us").one("settle_us")
    assert microseconds == pytest.approx(1000 * milliseconds, rel=1e-6)
    assert microseconds == pytest.approx(TAU * np.log(100) * 1e6, rel=0.01)


def test_late_exit_counts(tmp_path, cli):
    # Ringing that settles early, then one bump three bands high at 4 ms
    band = 0.01 * FINAL
    ringing = FINAL * (1 - np.exp(-(TIME - STEP) / 0.1e-3) * np.cos(2 * np.pi * 20e3 * (TIME - STEP)))
    ringing = np.where(TIME < STEP, 0.0, ringing)
    width = 0.1e-3
    bump = 3 * band * np.exp(-((TIME - 4e-3) / width) ** 2)
    result = measure(cli, write_tran(tmp_path / "tran.txt", ringing + bump))
    assert result.status == 0, result.stderr
    exit_time = 4e-3 + width * np.sqrt(np.log(3))
    assert result.one("settle_ms") == pytest.approx((exit_time - STEP) * 1e3, rel=0.002)

    early = measure(cli, write_tran(tmp_path / "early.txt", ringing)).one("settle_ms")
    assert early < 1.0


def test_dip_below_counts_as_well(tmp_path, cli):
    band = 0.01 * FINAL

    def dipped(time):
        return first_order(time) - 3 * band * np.exp(-((time - 4e-3) / 0.1e-3) ** 2)

    # Band exit of the analytic signal, by bisection after the dip's centre
    low, high = 4e-3, 5e-3
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(dipped(middle) - FINAL) > band else (low, middle)

    result = measure(cli, write_tran(tmp_path / "tran.txt", dipped(TIME)))
    assert result.one("settle_ms") == pytest.approx((low - STEP) * 1e3, rel=0.002)


def test_settled_before_start(tmp_path, cli):
    signal = np.full_like(TIME, FINAL * 1.005)
    signal[TIME < 0.5e-3] = 0.0
    assert measure(cli, write_tran(tmp_path / "flat.txt", signal)).one("settle_ms") == 0.0

    # Inside the band at the start time, then out again: the exit counts
    signal[(TIME > 2e-3) & (TIME < 2.5e-3)] = FINAL * 1.02
    result = measure(cli, write_tran(tmp_path / "late.txt", signal))
    assert result.one("settle_ms") == pytest.approx(1.5, abs=0.002)


def test_final_outside_window(tmp_path, cli):
    stuck = 0.6 * (1 - np.exp(-TIME / TAU))
    result = measure(cli, write_tran(tmp_path / "tran.txt", stuck), final=0.6)
    assert result.status != 0
    assert "settle_ms" not in result.figures
    assert result.one("vout_final_v") == pytest.approx(0.6)
    assert result.one("vout_end_v") == pytest.approx(stuck[-1], rel=1e-5)
    assert "window" in result.stderr


def test_late_as_span(tmp_path, cli):
    # A start-up that never happens: the operating point and the run both stay at zero
    dead = np.zeros_like(TIME)
    result = measure(cli, write_tran(tmp_path / "dead.txt", dead), "--late-as-span", final=0.0)
    assert result.status == 0, result.stderr
    assert result.one("settle_ms") == pytest.approx((TIME[-1] - STEP) * 1e3)
    assert "lower bound" in result.stderr
    # Without the option the same run gives no figure
    assert "settle_ms" not in measure(cli, write_tran(tmp_path / "dead2.txt", dead), final=0.0).figures

    # Arriving within the window changes nothing: the band entry is measured as before
    result = measure(cli, write_tran(tmp_path / "tran.txt", first_order()), "--late-as-span")
    assert result.one("settle_ms") == pytest.approx(TAU * np.log(100) * 1e3, rel=0.01)

    # Ending inside the window but off the final value stays unjudged
    low = first_order() * 0.97
    assert "settle_ms" not in measure(cli, write_tran(tmp_path / "low.txt", low), "--late-as-span").figures

    # Above the window counts as late too
    high = first_order() * 1.1
    result = measure(cli, write_tran(tmp_path / "high.txt", high), "--late-as-span")
    assert result.one("settle_ms") == pytest.approx((TIME[-1] - STEP) * 1e3)


def test_last_sample_disagrees(tmp_path, cli):
    low = first_order() * 0.97
    result = measure(cli, write_tran(tmp_path / "tran.txt", low))
    assert result.status != 0
    assert "settle_ms" not in result.figures
    assert result.one("vout_end_v") == pytest.approx(low[-1], rel=1e-5)
    assert "last sample" in result.stderr


def test_final_from_vector(tmp_path, cli):
    # An operating point written beside the transient, one value repeated
    path = write_tran(tmp_path / "tran.txt", first_order(), vop=np.full_like(TIME, 1.19))
    result = measure(cli, path, final="vop")
    assert result.one("vout_final_v") == pytest.approx(1.19)
    band_entry = STEP - TAU * np.log(1 - 1.19 * 0.99 / FINAL)
    assert result.one("settle_ms") == pytest.approx((band_entry - STEP) * 1e3, rel=0.01)

    missing = measure(cli, path, final="v(nothing)")
    assert missing.status != 0 and missing.figures == {}


def test_start_after_the_end_fails(tmp_path, cli):
    path = write_tran(tmp_path / "tran.txt", first_order())
    result = cli(settle.main, path, "--signal", "v(vout)", "--after", "7m", "--final", FINAL,
                 "--window", "1.15", "1.25", "--name", "settle_ms", "--unit", "ms")
    assert result.status != 0
    assert "settle_ms" not in result.figures


@pytest.mark.parametrize("text", [
    None,
    "",
    " time v(vout)\n 0.0 1.2\n 1e-3 oops\n",
    " time v(vout)\n 0.0 1.2\n 1e-3\n",
    " time v(vout)\n 0.0 nan\n 1e-3 1.2\n 2e-3 1.2\n",
    " time v(other)\n 0.0 1.2\n 1e-3 1.2\n",
])
def test_garbled_input(tmp_path, cli, text):
    path = tmp_path / "tran.txt"
    if text is not None:
        path.write_text(text)
    result = measure(cli, path)
    assert result.status != 0
    assert "settle_ms" not in result.figures
    assert "vout_end_v" not in result.figures
    assert result.stderr.strip()


def test_ngspice_rc_step(tmp_path):
    deck = """RC step for the settling script
V1 in 0 pwl(0 0 1m 0 1.00001m 1.2)
R1 in out 500k
C1 out 0 1n
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 1u 6m
wrdata startup.txt v(out)
.endc
.end
"""
    run_ngspice(tmp_path, deck)
    result = run_module("settle", "startup.txt", "--signal", "v(out)", "--after", "1m", "--final", "1.2",
                        "--window", "1.15", "1.25", "--name", "settle_us", "--unit", "us",
                        env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.status == 0, result.stderr
    assert result.one("settle_us") == pytest.approx(500 * np.log(100), rel=0.01)
    assert "out_final_v" in result.figures
