import csv
import math

import pytest

from mimix import records
from mimix.waveform import MeasurementError
from test_figures import CASES


def write_values(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows([row, where, value, unit, "schematic"] for row, where, value, unit in rows)
    return path


def sweep_rows(corner, gains, levels=(-40, -30, -25, -20)):
    rows = [("single_tone_gain", f"{corner} pin_dbm={level:.1f}", gain, "dB") for level, gain in zip(levels, gains)]
    rows += [("single_tone_vce", f"{corner} pin_dbm=-28.0", 1.25, "V"),
             ("single_tone_quad_min", f"{corner} pin_dbm=-28.0", 0.2, "mA")]
    return rows


# input 1 dB point

def test_one_db_point_between_two_levels():
    # 17.8 dB at -30 and 16.8 dB at -25 cross 17.0 dB four fifths of the way
    assert records.one_db_point([-40, -30, -25, -20], [18.0, 17.8, 16.8, 14.0]) == pytest.approx(-26.0)


def test_one_db_point_does_not_depend_on_the_order_of_the_levels():
    assert records.one_db_point([-20, -25, -40, -30], [14.0, 16.8, 18.0, 17.8]) == pytest.approx(-26.0)


def test_one_db_point_is_none_when_the_sweep_ends_first():
    assert records.one_db_point([-40, -30, -20], [18.0, 17.9, 17.5]) is None


def test_one_db_point_needs_two_levels():
    with pytest.raises(MeasurementError):
        records.one_db_point([-40], [18.0])


@pytest.mark.parametrize("first, second", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_worst_corner_is_the_lowest_point_in_either_order(tmp_path, first, second):
    gains = {"tt": [18.0, 17.8, 16.8, 14.0], "ss_cold": [18.0, 16.0, 15.0, 14.0]}
    path = write_values(tmp_path / "values.csv", sweep_rows(first, gains[first]) + sweep_rows(second, gains[second]))
    table = records.compression(records.read_values(path), "single_tone_gain", ("single_tone_vce",))
    assert table["tt"]["p1db_dbm"] == pytest.approx(-26.0)
    assert table["ss_cold"]["p1db_dbm"] == pytest.approx(-40 + 10 * 1.0 / 2.0)
    assert records.worst(table, "p1db_dbm") == "ss_cold"


def test_a_corner_beyond_the_sweep_counts_at_its_top(tmp_path):
    rows = sweep_rows("ff_hot", [18.0, 17.9, 17.6, 17.5]) + sweep_rows("tt", [18.0, 17.9, 17.6, 16.0])
    table = records.compression(records.read_values(write_values(tmp_path / "v.csv", rows)), "single_tone_gain")
    assert table["ff_hot"]["p1db_dbm"] is None
    assert records.worst(table, "p1db_dbm") == "tt"


def test_compression_without_the_level_of_an_extra_row_fails(tmp_path):
    rows = [row for row in sweep_rows("tt", [18.0, 17.8, 16.8, 14.0]) if row[0] != "single_tone_vce"]
    with pytest.raises(MeasurementError, match="single_tone_vce"):
        records.compression(records.read_values(write_values(tmp_path / "v.csv", rows)),
                            "single_tone_gain", ("single_tone_vce",))


# samples and tables

def test_samples_give_mean_and_sigma_in_sample_order(tmp_path):
    rows = [("mc_gain", "tt sample 2", 18.0, "dB"), ("mc_gain", "tt sample 1", 16.0, "dB"),
            ("conversion_gain", "tt", 17.0, "dB")]
    summary = records.samples(records.read_values(write_values(tmp_path / "v.csv", rows)))
    assert list(summary) == ["mc_gain"]
    assert list(summary["mc_gain"]["values"]) == [16.0, 18.0]
    assert summary["mc_gain"]["mean"] == pytest.approx(17.0)
    assert summary["mc_gain"]["sigma"] == pytest.approx(math.sqrt(2))


def test_pivot_puts_each_value_under_its_place(tmp_path):
    rows = [("gain", "tt", 17.7, "dB"), ("gain", "ss_hot", 14.2, "dB"), ("nf", "ss_hot", 3.7, "dB")]
    lines = records.pivot(records.read_values(write_values(tmp_path / "v.csv", rows))).splitlines()
    assert lines[0] == "| Row | Unit | tt | ss_hot |"
    assert lines[2] == "| gain | dB | 17.7 | 14.2 |"
    assert lines[3] == "| nf | dB |  | 3.7 |"


def test_pivot_keeps_every_value_of_a_place(tmp_path):
    rows = [("gain_mismatch", "ss_hot, 3sigma of 16 samples", 15.46, "dB"),
            ("gain_mismatch", "ss_hot, 3sigma of 16 samples", 17.77, "dB")]
    lines = records.pivot(records.read_values(write_values(tmp_path / "v.csv", rows))).splitlines()
    assert lines[2] == "| gain_mismatch | dB | 15.46 / 17.77 |"


# bad inputs

@pytest.mark.parametrize("case", ["missing_values.csv", "garbled_values.csv", "wrong_header_values.csv"])
@pytest.mark.parametrize("kind", ["pivot", "compression", "samples"])
def test_bad_values_fail_with_no_table(case, kind, capsys):
    assert records.main([kind, str(CASES / case)]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert "error" in out.err


def test_values_with_no_sweep_fail(tmp_path, capsys):
    path = write_values(tmp_path / "v.csv", [("gain", "tt", 17.7, "dB")])
    assert records.main(["compression", str(path)]) == 1
    assert "pin_dbm" in capsys.readouterr().err
