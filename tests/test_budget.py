"""Output noise by block, with blocks split by instance path or by surviving net names."""

import numpy as np
import pytest

from conftest import CASES, write_wrdata
from measure import budget
from measure.spicedata import read

BOLTZMANN = 1.380649e-23
FREQUENCY = np.logspace(0, 7, 141)
NETLIST = CASES / "budget_core.spice"

# Output stage as pure flicker noise: 30 nV/rtHz at 10 kHz
FLICKER = (30e-9) ** 2 * 1e4

EXTRACTED = ["--netlist", NETLIST, "--subckt", "chotra_core",
             "--block", "bandgap=xdut.xbg", "--block", "du1=xdut.xcore:xdu1_",
             "--block", "du2=xdut.xcore:xdu2_", "--block", "summer=xdut.xcore:xsum_",
             "--block", "output=xdut.xout"]


def spectrum(path, extra=None, total_scale=1.0):
    flat = np.ones_like(FREQUENCY)
    mos = "msky130_fd_pr__pfet_01v8"
    devices = {
        "onoise_r.xdut.xbg.r1": 3e-9 * flat,
        f"onoise.m.xdut.xbg.xm1.{mos}": 4e-9 * flat,
        f"onoise.m.xdut.xcore.x0.{mos}": 6e-9 * flat,
        f"onoise.m.xdut.xcore.x1.{mos}": 8e-9 * flat,
        f"onoise.m.xdut.xcore.x2.{mos}": 20e-9 * flat,
        "onoise.m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8": 12e-9 * flat,
        "onoise_r.xdut.xcore.x4.x0.rend1": 9e-9 * flat,
        "onoise_rsup": 12e-9 * flat,
        f"onoise.m.xdut.xout.xmpass.{mos}": np.sqrt(FLICKER / FREQUENCY),
    }
    devices.update(extra or {})
    vectors = {"inoise_spectrum": flat}
    for name, density in devices.items():
        vectors[name] = density
        if name.startswith("onoise.m."):
            vectors[name + ".id"] = 0.6 * density
            vectors[name + ".1overf"] = 0.8 * density
        else:
            vectors[name + "_thermal"] = density
            vectors[name + "_1overf"] = 0 * flat
    total = np.sqrt(sum(density ** 2 for density in devices.values()))
    vectors["onoise_spectrum"] = total_scale * total
    return write_wrdata(path, "frequency", FREQUENCY, vectors)


def call(capsys, *args):
    try:
        status = budget.main([str(arg) for arg in args])
    except SystemExit as stop:
        status = stop.code
    captured = capsys.readouterr()
    rows = {}
    if status == 0:
        for line in captured.out.splitlines()[1:]:
            fields = line.split()
            rows[" ".join(fields[:-4])] = (float(fields[-4]), float(fields[-3]),
                                           float(fields[-2].rstrip("%")), int(fields[-1]))
    return status, rows, captured.err


def test_extracted_blocks_by_net(tmp_path, capsys):
    status, rows, error = call(capsys, "--noise", spectrum(tmp_path / "noise.txt"), *EXTRACTED)
    assert status == 0, error
    assert list(rows) == ["bandgap", "du1", "du2", "summer", "output", "other", "total"]

    spot = {name: row[0] for name, row in rows.items()}
    assert spot["bandgap"] == pytest.approx(5, rel=1e-4)
    assert spot["du1"] == pytest.approx(10, rel=1e-4)
    assert spot["du2"] == pytest.approx(20, rel=1e-4)
    assert spot["summer"] == pytest.approx(12, rel=1e-4)
    assert spot["output"] == pytest.approx(30, rel=1e-4)
    assert spot["other"] == pytest.approx(15, rel=1e-4)
    assert spot["total"] == pytest.approx(np.sqrt(25 + 100 + 400 + 144 + 900 + 225), rel=1e-4)
    assert [rows[name][3] for name in rows] == [2, 2, 1, 1, 1, 2, 9]

    # Flat blocks integrate to d^2 (high - low), the flicker one to K ln(high / low)
    width = 1e5 - 100
    assert rows["du1"][1] == pytest.approx(10e-3 * np.sqrt(width), rel=1e-4)
    assert rows["output"][1] == pytest.approx(1e6 * np.sqrt(FLICKER * np.log(1e3)), rel=1e-4)
    shares = [rows[name][2] for name in rows if name != "total"]
    assert sum(shares) == pytest.approx(100, abs=0.3)
    assert rows["total"][2] == pytest.approx(100)


def test_schematic_blocks_by_path(tmp_path, capsys):
    status, rows, error = call(capsys, "--noise", spectrum(tmp_path / "noise.txt"), "--at", "100",
                               "--block", "core=xdut.xcore", "--block", "bandgap=xdut.xbg")
    assert status == 0, error
    assert rows["core"][0] == pytest.approx(np.sqrt(36 + 64 + 400 + 144 + 81), rel=1e-4)
    assert rows["bandgap"][0] == pytest.approx(5, rel=1e-4)
    assert rows["other"][0] == pytest.approx(np.sqrt(144 + 900 * 100), rel=1e-4)


def test_block_order_leaves_figures_alone(tmp_path, capsys):
    path = spectrum(tmp_path / "noise.txt")
    netlist, blocks = EXTRACTED[:4], EXTRACTED[4:]
    pairs = [blocks[index:index + 2] for index in range(0, len(blocks), 2)]
    reversed_blocks = [field for pair in reversed(pairs) for field in pair]
    _, forward, _ = call(capsys, "--noise", path, *netlist, *blocks)
    _, backward, _ = call(capsys, "--noise", path, *netlist, *reversed_blocks)
    assert list(backward)[:5] == ["output", "summer", "du2", "du1", "bandgap"]
    assert forward == backward


def test_rc_resistor_by_hand(tmp_path, capsys):
    transfer = write_wrdata(tmp_path / "rc.txt", "frequency", FREQUENCY,
                            {"v(vout)": 1e3 / (1 + 1j * FREQUENCY / 1e9)})
    status, rows, error = call(capsys, "--noise", spectrum(tmp_path / "noise.txt"), "--rc-ac", transfer,
                               "--rc-ohms", "16meg", "--temp-c", "27", *EXTRACTED)
    assert status == 0, error
    resistor = np.sqrt(4 * BOLTZMANN * 300.15 / 16e6) * 1e3 * 1e9
    assert rows["rc resistor"][0] == pytest.approx(resistor, rel=1e-4)
    assert rows["total"][0] == pytest.approx(np.sqrt(1794 + resistor ** 2), rel=1e-4)


def test_device_in_two_blocks_is_refused_in_either_order(tmp_path, capsys):
    # x5 touches xdu1_d2 and xsum_nc
    path = spectrum(tmp_path / "noise.txt", {"onoise.m.xdut.xcore.x5.msky130_fd_pr__nfet_01v8": 1e-9 * np.ones_like(FREQUENCY)})
    for order in (["du1=xdut.xcore:xdu1_", "summer=xdut.xcore:xsum_"], ["summer=xdut.xcore:xsum_", "du1=xdut.xcore:xdu1_"]):
        status, _, error = call(capsys, "--noise", path, "--netlist", NETLIST, "--subckt", "chotra_core",
                                "--block", order[0], "--block", order[1])
        assert status == 1
        assert "x5" in error and "du1" in error and "summer" in error

    for order in (["core=xdut.xcore", "du2=xdut.xcore:xdu2_"], ["du2=xdut.xcore:xdu2_", "core=xdut.xcore"]):
        status, _, error = call(capsys, "--noise", path, "--netlist", NETLIST, "--subckt", "chotra_core",
                                "--block", order[0], "--block", order[1])
        assert status == 1 and "x2" in error


def test_totals_that_do_not_add_up(tmp_path, capsys):
    for scale in (0.5, 2.0):
        status, _, error = call(capsys, "--noise", spectrum(tmp_path / "noise.txt", total_scale=scale), *EXTRACTED)
        assert status == 1 and "add up" in error


@pytest.mark.parametrize("change, message", [
    (["--subckt", "chotra_amp"], "no subcircuit chotra_amp"),
    (["--netlist", CASES / "budget_no_core.spice"], "no subcircuit chotra_core"),
    (["--netlist", CASES / "missing.spice"], "cannot read"),
    (["--block", "rc=xdut.xrc"], "no device noise vector lies in block rc"),
    (["--block", "du3"], "not NAME=PATH"),
    (["--block", "du3=xdut.xcore:"], "not NAME=PATH"),
    (["--block", "du1=xdut.xbg"], "must differ"),
])
def test_bad_setup(tmp_path, capsys, change, message):
    args = list(EXTRACTED)
    if change[0] == "--block":
        args += change
    else:
        args[args.index(change[0]) + 1] = change[1]
    status, _, error = call(capsys, "--noise", spectrum(tmp_path / "noise.txt"), *args)
    assert status == 1
    assert message in error


def test_instance_missing_from_netlist(tmp_path, capsys):
    path = spectrum(tmp_path / "noise.txt", {"onoise.m.xdut.xcore.x9.msky130_fd_pr__nfet_01v8": 1e-9 * np.ones_like(FREQUENCY)})
    status, _, error = call(capsys, "--noise", path, *EXTRACTED)
    assert status == 1 and "x9 is not in the netlist" in error


def test_net_block_needs_a_netlist(tmp_path, capsys):
    status, _, error = call(capsys, "--noise", spectrum(tmp_path / "noise.txt"), "--block", "du1=xdut.xcore:xdu1_")
    assert status == 1 and "needs --netlist" in error


def test_missing_and_garbled_spectra(tmp_path, capsys):
    status, _, error = call(capsys, "--noise", tmp_path / "absent.txt", *EXTRACTED)
    assert status == 1 and "cannot read" in error

    garbled = tmp_path / "garbled.txt"
    lines = spectrum(tmp_path / "noise.txt").read_text().splitlines()
    garbled.write_text("\n".join(lines[:20] + [lines[20][:40]] + lines[21:]) + "\n")
    status, _, error = call(capsys, "--noise", garbled, *EXTRACTED)
    assert status == 1 and "fields" in error

    status, _, _ = call(capsys, "--noise", spectrum(tmp_path / "noise.txt"), "--rc-ohms", "16meg", *EXTRACTED)
    assert status == 2


def test_sky130_file_adds_up():
    # Written by ngspice 45 from sky130_noise.sp, so the blocks must account for onoise_spectrum
    data = read(CASES / "sky130_noise.txt")
    rows = budget.budget(data, [budget.Block("bg=xdut.xbg"), budget.Block("core=xdut.xcore")], 1e3, 10, 1e4)
    total = dict((row[0], row) for row in rows)["total"]
    assert total[1] == pytest.approx(np.interp(3.0, np.log10(data["frequency"]), data["onoise_spectrum"]), rel=1e-3)
    assert [row[0] for row in rows] == ["bg", "core", "other", "total"]
    assert sum(row[3] for row in rows[:-1]) == pytest.approx(1, rel=1e-4)
