"""The model's bandgap noise: its sources, their fit to the transistors' spectra, and the model's own gain."""

import numpy as np
import pytest

from conftest import write_wrdata
from measure import MeasureError
from model import bench, fitting, network

FREQUENCY = np.logspace(0, 7, 71)

# near what the bench finds at tt: a 130 kHz loop, VBP carrying a seventh of it
NOISE = {"ref_white": 5e-13, "ref_flicker": 6e-10, "tau_loop": 1.2e-6, "q_loop": 0.9, "ref_floor": 1e-14,
         "tau_floor": 5e-8, "share_k": -0.15, "tau_zero": 1.1e-6, "bp_white": 1e-15, "bp_flicker": 3e-11,
         "tau_bp": 4e-8}


def paths():
    """VOUT per volt at VREF (2 below a 330 Hz cut, 0.015 above it) and at VBP (rising to about 2)."""
    s = 2j * np.pi * FREQUENCY
    to_ref = 2 * (1 + s / (2 * np.pi * 3e4)) / ((1 + s / (2 * np.pi * 300)) * (1 + s / (2 * np.pi * 2e6)))
    to_bp = 8e-3 * (1 + s / (2 * np.pi * 3e3)) / (1 + s / (2 * np.pi * 3e6)) ** 2
    return to_ref, to_bp


def measured(values=NOISE):
    found = network.bandgap_noise(values, FREQUENCY, paths())
    return {"vref": found["vref"], "vbp": found["vbp"], "split": found["split"], "vout_on": found["vout"],
            "vout_off": found["vout"]}


def test_bandgap_noise_known_answer():
    # at 1 Hz: VREF 5e-13 + 6e-10 + 1e-14, VBP the share's 0.15^2 of the loop plus its own
    found = network.bandgap_noise(NOISE, np.array([1.0]), (np.array([2.0]), np.array([0.0])))
    loop = 5e-13 + 6e-10
    assert found["vref"][0] == pytest.approx(loop + 1e-14, rel=1e-4)
    assert found["vbp"][0] == pytest.approx(0.15 ** 2 * loop + 1e-15 + 3e-11, rel=1e-4)
    assert found["split"][0] == pytest.approx(1.15 ** 2 * loop + 1e-14 + 1e-15 + 3e-11, rel=1e-4)
    assert found["vout"][0] == pytest.approx(4 * (loop + 1e-14), rel=1e-4)


def test_share_fit_known_answer_and_sign():
    s = 2j * np.pi * FREQUENCY
    for gain in (-0.15, 0.2):
        share = gain * (1 + s * 1.1e-6) / (1 + s * 4e-8)
        found = fitting.fit_share(FREQUENCY, share, 4e-8, np.ones(len(s)), np.ones(len(s)))
        assert found["share_k"] == pytest.approx(gain, rel=1e-9)
        assert found["tau_zero"] == pytest.approx(1.1e-6, rel=1e-9)
    with pytest.raises(MeasureError):
        fitting.fit_share(FREQUENCY, share, 4e-8, np.zeros(len(s)), np.zeros(len(s)))


def test_noise_fit_recovers_the_sources(monkeypatch):
    # the network's own paths stand in for the fitted network, so the fit must find the sources again
    monkeypatch.setattr(network, "noise_paths", lambda values, frequency, ncen: paths())
    found, residual = fitting.fit_noise({}, FREQUENCY, measured(), paths())
    assert residual < 0.02
    for name in ("ref_white", "ref_flicker", "tau_loop", "share_k", "tau_zero", "tau_bp"):
        assert found[name] == pytest.approx(NOISE[name], rel=0.05), name
    gain = np.sqrt(network.bandgap_noise(found, FREQUENCY, paths())["vout"] / measured()["vref"])
    assert np.max(np.abs(20 * np.log10(gain / np.sqrt(measured()["vout_on"] / measured()["vref"])))) < 0.2


def test_noise_fit_refuses_a_missing_or_garbled_spectrum(monkeypatch):
    monkeypatch.setattr(network, "noise_paths", lambda values, frequency, ncen: paths())
    for change in ("missing", "nan", "zero"):
        spectra = measured()
        if change == "missing":
            del spectra["split"]
        else:
            spectra["vbp"][20] = np.nan if change == "nan" else 0.0
        with pytest.raises(MeasureError):
            fitting.fit_noise({}, FREQUENCY, spectra, paths())


def write_model_noise(folder, scale_out=1.0, drop=None):
    """The four model noise runs, each source giving 1 nV at VREF and scale_out nV at VOUT."""
    for state, instance in (("on", "non"), ("off", "noff")):
        for output, level in (("out", scale_out), ("ref", 1.0)):
            vectors = {f"onoise_{instance}_{source}": np.full(len(FREQUENCY), level * 1e-9)
                       for source in network.BANDGAP_SOURCES + ("amp_white", "rc_thermal") if source != drop}
            vectors["onoise_spectrum"] = np.full(len(FREQUENCY), 3e-9)
            write_wrdata(folder / f"model_noise_{output}_{state}.txt", "frequency", FREQUENCY, vectors)


def test_model_gain_reads_only_the_bandgap_sources(tmp_path):
    write_model_noise(tmp_path, scale_out=0.5)
    frequency, gains = bench.model_gains(tmp_path)
    assert len(frequency) == len(FREQUENCY)
    assert np.allclose(gains["on"], 0.5) and np.allclose(gains["off"], 0.5)


def test_model_gain_refuses_a_missing_source(tmp_path):
    write_model_noise(tmp_path, drop="ref_white")
    with pytest.raises(MeasureError):
        bench.model_gains(tmp_path)


def test_bench_exits_non_zero_and_prints_no_error_figure_on_garbled_runs(tmp_path, monkeypatch, capsys):
    # the transistor runs are stood in for by a folder whose responses are garbled
    for name, value in (("SIGNOFF_HEADER", "h.spice"), ("SIGNOFF_NETLIST", "n.spice"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    osdi = tmp_path / "chotra.osdi"
    osdi.write_text("")
    monkeypatch.setattr(bench, "simulate_transistors", lambda folder, header, netlist, iload: {})
    (tmp_path / "ac_vsup.txt").write_text("frequency vin\n1 nonsense\n")
    assert bench.main(["--osdi", str(osdi)]) == 1
    captured = capsys.readouterr()
    assert "model bench:" in captured.err
    assert "psrr_err_db" not in captured.out and "gain_err_db" not in captured.out
