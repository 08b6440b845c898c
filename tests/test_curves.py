"""Datasheet curves: run folders, input checks and the drawn values."""

import importlib.util
import shutil

import matplotlib.image
import numpy as np
import pytest

from conftest import CASES, ROOT, write_wrdata
from measure import MeasureError

spec = importlib.util.spec_from_file_location("curves", ROOT / "doc" / "curves.py")
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)

LABEL = "signoff sim, 2026-12-24"
MODEL_PLOTS = ("curve_noise_gain.png", "curve_output_noise.png", "curve_psrr.png", "curve_loop.png")


def model_dir(tmp_path, model=None, corners=curves.CORNERS, transistor="curves_transistor.txt"):
    """A model bench's output as signoff lays it out, one folder per corner."""
    model = model or {}
    root = tmp_path / "model"
    for corner in corners:
        folder = root / "spec" / "model" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / model.get(corner, "curves_model.txt"), folder / "curves_model.txt")
    if transistor:
        shutil.copy(CASES / transistor, root / "spec" / "model" / "tt" / "curves_transistor.txt")
    return root


class Drawn:
    def __init__(self, status, stdout, stderr):
        self.status, self.stdout, self.stderr = status, stdout, stderr


@pytest.fixture
def cli(capsys):
    """Call curves.main in process; its output is captions, not figures."""

    def call(*args):
        status = curves.main([str(arg) for arg in args])
        captured = capsys.readouterr()
        return Drawn(status, captured.out, captured.err)

    return call


def draw(cli, folder, out, kind="--model-dir"):
    return cli(kind, folder, "--out", out, "--run-label", LABEL)


# Run folders

def test_folder_names():
    run = curves.Run("x/spec/startup/ss_hot_iload_0.005/startup.txt")
    assert (run.corner, run.parameters) == ("ss_hot", {"iload": 0.005})
    assert run.label == "ss_hot, 5 mA"
    assert curves.Run("x/spec/model/tt/curves_model.txt").corner == "tt"
    assert curves.Run("x/ss_cold_bg_offset_-0.001/a.txt").parameters == {"bg_offset": -0.001}
    with pytest.raises(MeasureError):
        curves.Run("x/fs_cold_iload_0.005/startup.txt")
    with pytest.raises(MeasureError):
        curves.Run("x/tt_iload/startup.txt")


# Model curves

def test_model_plots(tmp_path, cli):
    out = tmp_path / "out"
    out.mkdir()
    result = draw(cli, model_dir(tmp_path), out)
    assert result.status == 0, result.stderr
    for name in MODEL_PLOTS:
        assert matplotlib.image.imread(out / name).shape[:2] == (550, 900)
        assert f"{name}: " in result.stdout
    assert "no column noise_on_nv" in result.stderr
    assert LABEL in result.stdout


def test_noise_gain_styles(tmp_path):
    sources = curves.model_sources(model_dir(tmp_path))
    figure, _, caption = curves.draw_noise_gain(sources, tmp_path, LABEL)
    table = np.loadtxt(CASES / "curves_model.txt", skiprows=1)
    lines = figure.axes[0].get_lines()
    solid = [line.get_ydata() for line in lines if line.get_linestyle() == "-"]
    dashed = [line.get_ydata() for line in lines if line.get_linestyle() == "--"]
    assert len(solid) == len(dashed) == 5
    assert np.array_equal(solid[0], table[:, 1])
    assert np.array_equal(dashed[0], table[:, 2])
    assert "NCEN on (solid) and off (dashed)" in caption


@pytest.mark.parametrize("case, message", [
    ("curves_garbled.txt", ":3: could not convert"),
    ("curves_nan.txt", "not finite"),
    ("curves_empty.txt", "empty file"),
])
def test_bad_file(tmp_path, cli, case, message):
    out = tmp_path / "out"
    out.mkdir()
    result = draw(cli, model_dir(tmp_path, {"ss_hot": case}), out)
    assert result.status == 1
    assert "ss_hot" in result.stderr and message in result.stderr
    assert not list(out.iterdir())


def test_missing_corner(tmp_path, cli):
    result = draw(cli, model_dir(tmp_path, corners=("tt", "ss_cold", "ss_hot")), tmp_path)
    assert result.status == 1
    assert "no curves_model.txt at ff_hot" in result.stderr


def test_missing_transistors(tmp_path, cli):
    result = draw(cli, model_dir(tmp_path, transistor=None), tmp_path)
    assert result.status == 1
    assert "no curves_transistor.txt" in result.stderr


def test_column_nowhere(tmp_path, cli):
    folder = model_dir(tmp_path)
    for path in folder.rglob("curves_*.txt"):
        table = [line.split() for line in path.read_text().splitlines()]
        column = table[0].index("psrr_db")
        path.write_text("\n".join(" ".join(row[:column] + row[column + 1:]) for row in table) + "\n")
    result = draw(cli, folder, tmp_path)
    assert result.status == 1
    assert "no file has the column psrr_db" in result.stderr


def test_two_runs_at_a_corner(tmp_path, cli):
    folder = model_dir(tmp_path)
    second = folder / "spec" / "model" / "tt_iload_0.005"
    second.mkdir()
    shutil.copy(CASES / "curves_model.txt", second / "curves_model.txt")
    result = draw(cli, folder, tmp_path)
    assert result.status == 1
    assert "two runs of curves_model.txt at tt" in result.stderr


# Transients

def bench_dir(tmp_path, line_vectors=("v(vout)", "v(vin)")):
    root = tmp_path / "benches"
    time = np.linspace(0, 6e-3, 601)
    for bench, corner in (("startup", "tt_iload_0.005"), ("startup_off", "ss_hot_iload_0.0001")):
        folder = root / bench / "spec" / bench / corner
        folder.mkdir(parents=True)
        write_wrdata(folder / f"{bench}.txt", "time", time, {"v(vout)": 1.2 * (1 - np.exp(-time / 5e-4))})

    # 1 MHz square on VIN, VOUT 20 mV pp about 1.195 V in the last 10 us, 40 mV pp before
    time = np.linspace(0, 30e-6, 6001)
    square = np.where((time * 1e6) % 1 < 0.5, 1.0, -1.0)
    vectors = {"v(vin)": 1.98 + 0.025 * square, "v(vout)": 1.195 + np.where(time < 20e-6, 0.02, 0.01) * square}
    folder = root / "linestep" / "spec" / "linestep" / "ff_hot_iload_0.005"
    folder.mkdir(parents=True)
    write_wrdata(folder / "linestep.txt", "time", time, {name: vectors[name] for name in line_vectors})

    # load step dips 12 mV and settles 1 mV low
    time = np.arange(0, 40e-6, 10e-9)
    dip = np.where(time < 10e-6, 0.0, -0.001 - 0.011 * np.exp(-(time - 10e-6) / 1e-6))
    folder = root / "loadstep" / "spec" / "loadstep" / "ss_hot"
    folder.mkdir(parents=True)
    write_wrdata(folder / "loadstep.txt", "time", time, {"v(vout)": 1.197 + dip})
    return root


def test_swing_uses_the_last_window():
    time = np.linspace(0, 30e-6, 6001)
    signal = np.where(time < 20e-6, 5.0, 1.0 + 0.5 * np.sign(np.sin(2 * np.pi * 1e6 * time + 0.1)))
    level, swing = curves.swing(time, signal)
    assert level == pytest.approx(1.0, abs=0.01)
    assert swing == pytest.approx(1.0)


def test_transients(tmp_path, cli):
    out = tmp_path / "out"
    out.mkdir()
    result = draw(cli, bench_dir(tmp_path), out, "--bench-dir")
    assert result.status == 0, result.stderr
    for name in ("curve_startup.png", "curve_transients.png"):
        assert matplotlib.image.imread(out / name).shape[:2] == (550, 900)

    figure, _, _ = curves.draw_transients(bench_dir(tmp_path / "again"), out, LABEL)
    line, load = figure.axes[:2]
    vin, vout = line.get_lines()
    assert np.ptp(vin.get_ydata()[-1000:]) == pytest.approx(50, rel=1e-6)
    assert np.mean(vout.get_ydata()[-2000:]) == pytest.approx(0, abs=0.1)
    assert "20.0 mV pp" in vout.get_label()
    assert "lowest 12.0 mV" in load.get_lines()[0].get_label()
    assert load.get_lines()[0].get_ydata()[-1] == pytest.approx(-1.0, abs=0.01)


def test_line_step_without_vin(tmp_path, cli):
    result = draw(cli, bench_dir(tmp_path, line_vectors=("v(vout)",)), tmp_path, "--bench-dir")
    assert result.status == 1
    assert "no vector v(vin)" in result.stderr


def test_missing_bench(tmp_path, cli):
    folder = bench_dir(tmp_path)
    shutil.rmtree(folder / "loadstep")
    result = draw(cli, folder, tmp_path, "--bench-dir")
    assert result.status == 1
    assert "no loadstep.txt" in result.stderr
