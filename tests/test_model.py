"""The model's network, its fit to measured responses and the bench's own arithmetic."""

import math

import numpy as np
import pytest

from conftest import write_wrdata
from measure import MeasureError
from model import bench, fitting, network

FREQUENCY = np.logspace(1, 7, 31)


def design(**changes):
    values = dict(network.GUESS)
    values.update(network.SHAPE_GUESS)
    values.update(k_nc_in=0.01, k_nc_bp=-2.0)
    values.update(changes)
    return values


def synthetic(values, frequency=FREQUENCY):
    """The ten excitations of the model bench, answered by the network itself."""
    found = []
    ones = np.ones(len(frequency), dtype=complex)
    runs = [(source, net, "", 1.0) for source, net in bench.EXCITATIONS]
    runs += [(source, net, "_off", 0.0) for source, net in bench.EXCITATIONS_OFF]
    for source, net, suffix, ncen in runs:
        vin = ones if source == "Vsup" else 1e-4 * ones
        vref = ones if source == "Vref" else 1e-3 * ones
        vbp = 1.003 * vin if source == "Vsup" else (ones if source == "Ibp" else 2e-4 * ones)
        experiment = {"vin": vin, "vref": vref, "vbp": vbp, "inject": {net: ones} if net else {},
                      "source": source + suffix, "ncen": ncen}
        if source == "Vfb":
            # DU1's input held 1 V above the divider
            experiment.update(fbi=ones, fbo=0 * ones)
        answer = network.predict(values, frequency, experiment)
        experiment.update({name: answer[name] for name in network.NODES})
        # the series source carries what leaves FBI through DU1's input
        s = 2j * np.pi * frequency
        leaving = values["c_in1"] * s * answer["fbi"] + values["c_fbx"] * s * (answer["fbi"] - answer["vref"]) \
            + values["c_fbin"] * s * (answer["fbi"] - answer["vin"]) + values["c_fbbp"] * s * (vbp - vin)
        experiment["ifb"] = experiment["inject"].get("fbi", 0) - leaving
        found.append(experiment)
    return found


def test_rc_copy_corner():
    # only the RC copy: VRC / VREF = 1 / (1 + s R C), -3 dB and -45 degrees at the corner
    values = {name: 0.0 for name in network.PARAMETERS + network.SHAPES}
    values.update(g_rc=1 / 16e6, c_rc=30e-12, tau_mirror=1e-9, tau_damp=1e-9, g_fa=1, g_fb=1,
                  g_up=1, g_div_low=1, g_load=1, gm_pass=0, c_load=0)
    corner = 1 / (2 * math.pi * 16e6 * 30e-12)
    answer = network.solve(values, [corner / 10, corner, corner * 10], {"vin": 0, "vref": 1})
    assert abs(answer["vrc"][1]) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert math.degrees(np.angle(answer["vrc"][1])) == pytest.approx(-45, abs=1e-6)
    assert abs(answer["vrc"][2]) == pytest.approx(1 / math.sqrt(101), rel=1e-6)


def test_closed_loop_gain_is_the_divider():
    # a healthy loop at 10 Hz: VOUT = VREF (1 + upper / lower), 2 with equal halves and 3 with the lower one halved
    values = design(gm2=0.0)
    answer = network.solve(values, [10.0], {"vin": 0, "vref": 1})
    assert abs(answer["vout"][0]) == pytest.approx(2.0, rel=1e-3)
    halved = network.solve(design(gm2=0.0, g_div_low=2 * network.GUESS["g_div_low"]), [10.0], {"vin": 0, "vref": 1})
    assert abs(halved["vout"][0]) == pytest.approx(3.0, rel=1e-3)


def test_linear_fit_recovers_the_network():
    # parameters away from the design guesses, so a fit that returns its start fails
    truth = design(gm1=2 * network.GUESS["gm1"], gm2=1.8 * network.GUESS["gm2"], c_c=2.5e-12,
                   gm_pass=0.5 * network.GUESS["gm_pass"], c_rc=40e-12, g_nb=-150e-6, k_nc_bp=-2.6)
    values, residual = network.fit_linear(synthetic(truth), FREQUENCY, network.shape_of(truth), ridge=1e-9, match=0)
    assert residual < 1e-6
    for name in ("gm1", "gm2", "c_c", "gm_pass", "c_rc", "g_rc", "a_mir", "gm_ca", "g_nb", "k_nc_bp", "k_nc_in"):
        assert values[name] == pytest.approx(truth[name], rel=1e-3), name


def test_lag_times_found_on_the_grid():
    truth = design(tau_mirror=1e-8, tau_damp=1e-9)
    grid = np.array([1e-9, 1e-8, 1e-7])
    values, _ = network.fit(synthetic(truth), FREQUENCY, network.shape_of(truth), grid, grid)
    assert values["tau_mirror"] == pytest.approx(1e-8)
    assert values["tau_damp"] == pytest.approx(1e-9)


def test_refine_moves_a_wrong_start_back():
    # the responses themselves pull a gm and the gate line's gain, 30 % off, back to the truth
    truth = design(tau_nc=20e-9, tau_nb=100e-9)
    start = dict(truth, gm_pass=1.3 * truth["gm_pass"], k_nc_bp=0.7 * truth["k_nc_bp"])
    values, residual = network.refine(start, synthetic(truth), FREQUENCY, iterations=20, pull=0)
    assert residual < 1e-4
    assert values["gm_pass"] == pytest.approx(truth["gm_pass"], rel=1e-3)
    assert values["k_nc_bp"] == pytest.approx(truth["k_nc_bp"], rel=1e-3)


def test_refine_counts_vout_against_vin_and_vbp_three_times():
    # VOUT doubled in one excitation at a time, the fit's start unmoved and every net counted: the
    # residual is three times as large for the supply and bias-line drives as for the loop probe
    truth = design(tau_nc=20e-9, tau_nb=100e-9)
    residuals = {}
    for source in ("Vsup", "Ibp", "Vfb", "Ibp_off"):
        experiments = synthetic(truth)
        entry = next(entry for entry in experiments if entry["source"] == source)
        entry["vout"] = 2 * entry["vout"]
        residuals[source] = network.refine(truth, experiments, FREQUENCY, iterations=0, relevance=0, pull=0)[1]
    assert residuals["Vsup"] == pytest.approx(3 * residuals["Vfb"], rel=1e-6)
    assert residuals["Ibp"] == pytest.approx(3 * residuals["Vfb"], rel=1e-6)
    assert residuals["Ibp_off"] == pytest.approx(residuals["Vfb"], rel=1e-6)


def test_fast_solution_equals_the_branch_sums():
    # the cached per-parameter equations give the same voltages as the branch list summed directly
    values = design(g_nb=-200e-6, c_tail=1e-12)
    experiment = synthetic(values)[2]
    equations = network.experiment_system(network.shape_of(values), FREQUENCY, experiment)
    doubled = dict(values, gm_pass=2 * values["gm_pass"])
    direct = network.predict(doubled, FREQUENCY, experiment)
    assert np.allclose(network.solved(doubled, equations)["vout"], direct["vout"], rtol=1e-12)
    assert not np.allclose(direct["vout"], network.predict(values, FREQUENCY, experiment)["vout"], rtol=1e-3)


def test_ratio_in_situ_finds_the_share_and_its_sign():
    frequency = np.logspace(3, 5, 21)
    for share in (0.9, -0.9):
        truth = design(gm2=share * network.GUESS["gm1"])
        ones = np.ones(len(frequency))
        drives = {"vin": 1e-4 * ones, "vref": 1e-3 * ones, "vbp": 2e-4 * ones}
        answer = network.solve(truth, frequency, drives, {"vrc": ones})
        measured = dict(answer, **drives)
        start = design(gm2=network.GUESS["gm1"])
        found = bench.ratio_in_situ(start, frequency, measured, band=(2e3, 20e3))
        assert found == pytest.approx(share * network.GUESS["gm1"], rel=1e-6)


def ripple_values(values):
    """Small ripples on VREF and VBP, one real pole each, so that the line response is finite."""
    for name, level in (("ref", 1e-4), ("bp", 3e-3)):
        keys = network.ripple_keys(name)
        values.update({key: 0.0 for key in keys})
        values.update({keys[0]: level, keys[3]: 1e-6, keys[4]: 1e-15})
    return values


def test_supply_in_situ_finds_the_vin_coupling_at_fa():
    frequency = np.logspace(0, 2, 11)
    truth = ripple_values(design(g_fa_in=37e-9))
    drives = network.line_drives(truth, frequency)
    measured = dict(network.solve(truth, frequency, drives), **drives)
    found = bench.supply_in_situ(dict(truth, g_fa_in=0.0), frequency, measured, top=10)
    assert found == pytest.approx(37e-9, rel=1e-6)
    with pytest.raises(bench.BenchError):
        bench.supply_in_situ(truth, frequency[5:], measured, top=1)


def test_loop_in_situ_finds_the_gate_conductance():
    frequency = np.logspace(0, 1, 6)
    truth = design(g_up=0.3e-6)
    experiment = next(entry for entry in synthetic(truth, frequency) if entry["source"] == "Vfb")
    found = bench.loop_in_situ(dict(truth, g_up=0.1e-6), frequency, experiment, top=10)
    assert found == pytest.approx(0.3e-6, rel=1e-4)


def test_transistor_paths_solve_the_three_excitations():
    # VOUT = 2 VREF + 0.01 VBP - 0.011 VIN at two frequencies, with each excitation moving all three a little
    paths = np.array([2.0, 0.01, -0.011])
    measured = []
    for source, drives in (("Vsup", (1e-4, 1.002, 1.0)), ("Vref", (1.0, 2e-4, 1e-5)), ("Ibp", (1e-6, 1.0, 6e-4))):
        entry = {name: np.full(2, value, dtype=complex) for name, value in zip(("vref", "vbp", "vin"), drives)}
        entry["vout"] = sum(path * entry[name] for path, name in zip(paths, ("vref", "vbp", "vin")))
        measured.append(dict(entry, source=source))
    measured.reverse()
    to_ref, to_bp = bench.transistor_paths(measured)
    assert np.allclose(to_ref, 2.0) and np.allclose(to_bp, 0.01)


def test_cut_follows_the_share():
    # DU2's share near DU1's cancels the reference; swapped inputs add to it
    spot = [1e4]
    gains = {}
    for label, share in (("matched", 1.0), ("off", 0.0), ("swapped", -1.0)):
        answer = network.solve(design(gm2=share * network.GUESS["gm1"]), spot, {"vin": 0, "vref": 1})
        gains[label] = abs(answer["vout"][0])
    assert 20 * math.log10(gains["off"] / gains["matched"]) > 15
    assert 20 * math.log10(gains["off"] / gains["swapped"]) < 0


def test_power_law_fit():
    frequency = np.logspace(0, 6, 61)
    white, flicker = fitting.fit_power_law(frequency, 4e-16 + 2e-13 / frequency, (10, 1e5))
    assert white == pytest.approx(4e-16, rel=1e-6)
    assert flicker == pytest.approx(2e-13, rel=1e-6)
    with pytest.raises(MeasureError):
        fitting.fit_power_law(frequency, np.zeros_like(frequency), (10, 1e5))


def test_agreement_takes_the_larger_difference_in_either_order():
    transistors = {"on": 10 ** (-24 / 20), "off": 2.0}
    errors, worst = bench.agreement({"on": 10 ** (-22.5 / 20), "off": 2.0 * 10 ** (0.3 / 20)}, transistors)
    assert errors["on"] == pytest.approx(1.5)
    assert worst == pytest.approx(1.5)
    errors, worst = bench.agreement({"on": 10 ** (-24.2 / 20), "off": 2.0 * 10 ** (-1.1 / 20)}, transistors)
    assert errors["off"] == pytest.approx(1.1)
    assert worst == pytest.approx(1.1)


def test_operating_point_and_reference_checks(tmp_path):
    good = tmp_path / "op.txt"
    good.write_text("vout = 1.2e+00\nvref = 6.0e-01\nxcore.vrc = 6.0e-01\nm.xbg.xm1.m#body = 1.8\n@m.x[id] = 1e-6\n")
    point = bench.operating_point(good)
    assert point["vout"] == 1.2 and "m.xbg.xm1.m#body" not in point
    assert "optran 1 1 1 2u 10m 0" in bench.spiceinit()
    assert ".nodeset v(vout)=1.2" in bench.nodesets(point)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("vout = 1.2\nvref = nonsense\n")
    with pytest.raises(bench.BenchError):
        bench.operating_point(garbled)
    missing = tmp_path / "missing.txt"
    missing.write_text("vin = 1.8\n")
    with pytest.raises(bench.BenchError):
        bench.operating_point(missing)

    bench.check_reference(0.6, 0.6005, "test")
    with pytest.raises(bench.BenchError):
        bench.check_reference(0.6, 0.595, "test")
    with pytest.raises(bench.BenchError):
        bench.check_reference(300.0, 300.0, "test")


def test_missing_or_garbled_responses_fail(tmp_path):
    with pytest.raises(MeasureError):
        bench.experiments(tmp_path)

    ones = np.ones(5, dtype=complex)
    vectors = {name: ones for name, _ in bench.PROBES}
    for source, _ in bench.EXCITATIONS:
        write_wrdata(tmp_path / f"ac_{source.lower()}.txt", "frequency", np.logspace(1, 5, 5), vectors)
    with pytest.raises(MeasureError):
        bench.experiments(tmp_path)
    for source, _ in bench.EXCITATIONS_OFF:
        write_wrdata(tmp_path / f"ac_{source.lower()}_off.txt", "frequency", np.logspace(1, 5, 5), vectors)
    frequency, found = bench.experiments(tmp_path)
    assert len(found) == len(bench.EXCITATIONS) + len(bench.EXCITATIONS_OFF) and len(frequency) == 5
    assert [entry["ncen"] for entry in found].count(0.0) == len(bench.EXCITATIONS_OFF)

    broken = tmp_path / "ac_irc.txt"
    broken.write_text(broken.read_text().replace("1.0000000000e+00", "one", 1))
    with pytest.raises(MeasureError):
        bench.experiments(tmp_path)


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main([]) == 1
    assert "run it under signoff" in capsys.readouterr().err


def test_ripple_fit():
    # a resonance near 100 kHz over a flat 2.7e-3 with a real pole pair above it, as VBP's ripple looks
    frequency = np.logspace(0, 7, 71)
    s = 2j * np.pi * frequency
    omega = 2 * np.pi * 1e5
    ripple = 2.7e-3 + 4e-3 * s / omega / (1 + s / (0.8 * omega) + (s / omega) ** 2) \
        + 0.05 * (s / 2e7) / ((1 + s / 2e7) * (1 + s / 6e7))
    found = fitting.fit_ripple(frequency, {"vin": np.ones_like(s), "vbp": 1 + ripple, "vref": 0 * s}, "bp")
    assert set(found) == set(network.ripple_keys("bp"))
    assert np.allclose(network.ripple(found, frequency, "bp"), ripple, rtol=1e-6)
    assert all(found[key] > 0 for key in network.ripple_keys("bp") if key.endswith(("_a1", "_a2")))
    with pytest.raises(MeasureError):
        fitting.fit_ripple(frequency[:8], {"vin": np.ones(8), "vbp": 1 + ripple[:8], "vref": ripple[:8]}, "bp")


def test_fitted_values_are_held_to_the_verilog_a_bounds():
    source = """
    parameter real c_damp = 2e-12 from (0:inf);
    parameter real tau_nb = 1e-9 from [0:inf);
    parameter real gm2 = 1e-4;
    """
    bounds = bench.parameter_bounds(source)
    assert bounds == {"c_damp": True, "tau_nb": False}
    assert bench.outside_bounds({"c_damp": 1e-12, "tau_nb": 0.0, "gm2": -1e-4}, bounds) == []
    assert bench.outside_bounds({"c_damp": -1.2e-13, "tau_nb": 1e-9}, bounds) == ["c_damp"]
    assert bench.outside_bounds({"c_damp": 0.0, "tau_nb": -1e-12}, bounds) == ["c_damp", "tau_nb"]
    real = bench.parameter_bounds(bench.VERILOG_A.read_text())
    assert real["c_damp"] and "tau_damp" in real
    with pytest.raises(bench.BenchError):
        bench.parameter_bounds("parameter real gm1 = 1e-4;")
