import math

import pytest

from measure import MeasureError
from measure.stats import main, sample_values, summary

HEADER = "row,where,value,unit,netlist\n"


def rows_of(values, name="vout_min_mc"):
    return [{"row": name, "where": f"tt vdd=1.62 sample {index}", "value": str(value)}
            for index, value in enumerate(values, 1)]


def test_mean_and_sigma_of_a_known_set():
    result = summary(sample_values(rows_of([1.0, 2.0, 3.0, 4.0]), "vout_min_mc"), "min")
    assert result["mean"] == pytest.approx(2.5)
    assert result["sigma"] == pytest.approx(math.sqrt(5 / 3))
    assert result["count"] == 4


@pytest.mark.parametrize("values", [[1.19, 1.17, 1.21], [1.21, 1.17, 1.19]])
def test_worst_low_in_either_order(values):
    result = summary(sample_values(rows_of(values), "vout_min_mc"), "min")
    assert result["worst"] == 1.17
    assert result["where"].endswith(f"sample {values.index(1.17) + 1}")


@pytest.mark.parametrize("values", [[1.22, 1.25, 1.20], [1.25, 1.20, 1.22]])
def test_worst_high_in_either_order(values):
    assert summary(sample_values(rows_of(values, "x"), "x"), "max")["worst"] == 1.25


def test_unsampled_entries_are_left_out():
    rows = rows_of([1.0, 3.0]) + [{"row": "vout_min_mc", "where": "tt vdd=1.62", "value": "9"}]
    assert summary(sample_values(rows, "vout_min_mc"), "max")["worst"] == 3.0


def test_garbled_value_fails():
    with pytest.raises(MeasureError):
        sample_values(rows_of(["1.2", "oops"]), "vout_min_mc")


def test_missing_row_fails():
    with pytest.raises(MeasureError):
        sample_values(rows_of([1.0, 2.0]), "nc_cut_mc")


def test_cli(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(f"nc_cut_mc,tt iload=0.0001 sample {i},{v},dB,schematic\n"
                                     for i, v in enumerate([30.0, 26.0, 28.0], 1)))
    assert main([str(path), "--row", "nc_cut_mc", "min"]) == 0
    out = capsys.readouterr().out
    assert "3 samples" in out and "worst (min) 26 at tt iload=0.0001 sample 2" in out


def test_cli_missing_file_fails(tmp_path):
    assert main([str(tmp_path / "none.csv"), "--row", "nc_cut_mc", "min"]) == 1


def test_cli_empty_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("")
    assert main([str(path), "--row", "nc_cut_mc", "min"]) == 1
