import math

import numpy as np
import pytest

from mimix import figures, settle
from test_figures import STEP, printed, tone, write_table

LATE = settle.LATE


def two_tone(tmp_path, early, late, stop=30e-9, name="settle.dat"):
    """Tones at 43 and 44 and IM3 at 42 and 45 x 80 MHz, each window with its own levels in dBm.

    early and late hold (tone, lower IM3, upper IM3); the levels switch at the late window's start.
    """
    time = np.arange(0, stop + STEP / 2, STEP)
    vif = np.zeros_like(time)
    for levels, part in ((early, time < LATE), (late, time >= LATE)):
        signal, lower, upper = levels
        wave = (tone(time, signal, 43, 100) + tone(time, signal, 44, 100, 0.3)
                + tone(time, lower, 42, 100, 1.1) + tone(time, upper, 45, 100, 2.0))
        vif[part] = wave[part]
    return write_table(tmp_path / name, {"time": time, "v(ifp)": vif / 2, "v(ifn)": -vif / 2})


def test_steady_run_agrees(tmp_path, capsys):
    path = two_tone(tmp_path, (-22.5, -82.5, -82.5), (-22.5, -82.5, -82.5))
    assert settle.main(["--table", str(path)]) == 0
    found = printed(capsys)
    assert float(found["early_gain_db"]) == pytest.approx(17.5, abs=0.01)
    assert float(found["late_gain_db"]) == pytest.approx(17.5, abs=0.01)
    assert float(found["early_iip3_dbm"]) == pytest.approx(-10.0, abs=0.01)
    assert float(found["gain_shift_db"]) == pytest.approx(0.0, abs=0.01)
    assert found["settled"] == "1"


@pytest.mark.parametrize("early, late", [(-22.7, -22.5), (-22.5, -22.7)])
def test_gain_drift_is_caught_either_way(tmp_path, capsys, early, late):
    path = two_tone(tmp_path, (early, early - 60, early - 60), (late, late - 60, late - 60))
    settle.main(["--table", str(path)])
    found = printed(capsys)
    assert float(found["early_gain_db"]) == pytest.approx(early + 40, abs=0.01)
    assert float(found["late_gain_db"]) == pytest.approx(late + 40, abs=0.01)
    assert float(found["gain_shift_db"]) == pytest.approx(0.2, abs=0.01)
    assert found["settled"] == "0"


@pytest.mark.parametrize("early, late", [(-60.0, -61.0), (-61.0, -60.0)])
def test_im3_drift_is_caught_either_way(tmp_path, capsys, early, late):
    path = two_tone(tmp_path, (-22.5, -90.0, -22.5 + early), (-22.5, -90.0, -22.5 + late))
    settle.main(["--table", str(path)])
    found = printed(capsys)
    assert float(found["early_iip3_dbm"]) == pytest.approx(-40 - early / 2, abs=0.01)
    assert float(found["late_iip3_dbm"]) == pytest.approx(-40 - late / 2, abs=0.01)
    assert float(found["iip3_shift_db"]) == pytest.approx(0.5, abs=0.01)
    assert float(found["gain_shift_db"]) == pytest.approx(0.0, abs=0.01)
    assert found["settled"] == "0"


def test_shift_inside_the_tolerances_agrees(tmp_path, capsys):
    path = two_tone(tmp_path, (-22.5, -82.5, -82.5), (-22.45, -82.7, -82.7))
    settle.main(["--table", str(path)])
    assert printed(capsys)["settled"] == "1"


def test_run_too_short_for_the_late_window_fails(tmp_path, capsys):
    path = two_tone(tmp_path, (-22.5, -82.5, -82.5), (-22.5, -82.5, -82.5), stop=25e-9)
    assert settle.main(["--table", str(path)]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert "does not cover" in out.err


@pytest.mark.parametrize("case", ["missing_tones.dat", "empty_tones.dat", "garbled_tones.dat"])
def test_bad_tables_fail_with_no_figure(case, capsys):
    from test_figures import CASES
    assert settle.main(["--table", str(CASES / case)]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert "error" in out.err


def test_report_fails_when_a_corner_is_missing(tmp_path, capsys):
    (tmp_path / "tt").mkdir()
    two_tone(tmp_path / "tt", (-22.5, -82.5, -82.5), (-22.5, -82.5, -82.5))
    assert settle.main(["--report", str(tmp_path), "--corners", "tt,ss_cold"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[2].startswith("| tt | 17.500 | 17.500 |") and lines[2].endswith("| yes |")
    assert lines[3].startswith("| ss_cold | no figure:") and lines[3].endswith("| no |")


def test_report_passes_when_every_corner_settled(tmp_path, capsys):
    for corner in ("tt", "ss_cold"):
        (tmp_path / corner).mkdir()
        two_tone(tmp_path / corner, (-22.5, -82.5, -82.5), (-22.5, -82.5, -82.5))
    assert settle.main(["--report", str(tmp_path), "--corners", "tt,ss_cold"]) == 0
    assert math.isclose(settle.GAIN_TOLERANCE, 0.1) and math.isclose(settle.IIP3_TOLERANCE, 0.3)
    assert figures.START == 5e-9
