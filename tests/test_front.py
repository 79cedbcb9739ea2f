import math

import numpy as np
import pytest

from mimix import front
from mimix.figures import BOLTZMANN
from mimix.waveform import MeasurementError
from test_figures import write_table as write_columns

GM = 0.025 - 0.012j
EXCESS = (1.5e-18, 2.1e-18)
NOISE_GAIN = 1.25
REVERSE_DD = 0.02 + 0.008j
REVERSE_CC = -0.005 + 0.0015j


def write_table(path, scale, columns):
    return write_columns(path, {scale[0]: scale[1], **columns})


# lna

def lna_folder(folder, source_kelvin=300.15, gm_values=None):
    freq = np.linspace(8e9, 26e9, 451)
    gm = GM * freq / 17.2e9 if gm_values is None else gm_values(freq)
    s11 = 0.1 * np.exp(-2j * np.pi * freq / 20e9)
    write_table(folder / "lna_ac.dat", ("frequency", freq), {"gm": gm, "s11": s11})

    # the source resistors at any temperature, each half of 4kT x 100 ohm at the EMF
    source = 4 * BOLTZMANN * source_kelvin * 100
    inoise = np.sqrt(np.array(EXCESS) + source)
    side = NOISE_GAIN * np.sqrt(source / 2) * np.ones(2)
    write_table(folder / "lna_noise.dat", ("frequency", np.array([10.32e9, 17.2e9])),
                {"inoise_spectrum": inoise, "onoise_spectrum": NOISE_GAIN * inoise, "onoise_rsp": side, "onoise_rsn": side})

    write_table(folder / "lna_reverse.dat", ("frequency", np.array([13.76e9])),
                {"reverse_dd": np.array([REVERSE_DD]), "reverse_cc": np.array([REVERSE_CC])})
    return folder


def test_lna_gain_and_match_at_the_named_frequencies(tmp_path):
    found = front.lna(lna_folder(tmp_path))
    assert found["gm"] == pytest.approx(GM, rel=1e-9)
    assert found["gm_image"] == pytest.approx(GM * 10.32 / 17.2, rel=1e-9)
    assert found["freq"][0] == 8e9 and len(found["gm_curve"]) == 451
    assert np.iscomplexobj(found["s11_curve"])
    assert found["reverse_dd"] == pytest.approx(REVERSE_DD, rel=1e-9)
    assert found["reverse_cc"] == pytest.approx(REVERSE_CC, rel=1e-9)


@pytest.mark.parametrize("kelvin", [253.15, 300.15, 358.15])
def test_lna_noise_takes_out_the_source_share_at_any_temperature(tmp_path, kelvin):
    found = front.lna(lna_folder(tmp_path, source_kelvin=kelvin))
    assert found["excess_noise"] == pytest.approx(EXCESS[1], rel=1e-6)
    assert found["excess_noise_image"] == pytest.approx(EXCESS[0], rel=1e-6)
    factor = 1 + EXCESS[1] / (4 * BOLTZMANN * 290 * 100)
    assert found["noise_factor"] == pytest.approx(factor, rel=1e-6)
    assert found["nf_db"] == pytest.approx(10 * math.log10(factor), abs=1e-6)


def test_lna_refuses_a_sweep_without_the_rf_point(tmp_path):
    lna_folder(tmp_path)
    freq = np.linspace(8.01e9, 26.01e9, 451)
    write_table(tmp_path / "lna_ac.dat", ("frequency", freq), {"gm": GM * np.ones(451), "s11": 0.1 * np.ones(451, complex)})
    with pytest.raises(MeasurementError, match="lna_ac.dat: no point at 1.72e"):
        front.lna(tmp_path)


@pytest.mark.parametrize("name", ["lna_ac.dat", "lna_noise.dat", "lna_reverse.dat"])
def test_lna_refuses_a_missing_table(tmp_path, name):
    (lna_folder(tmp_path) / name).unlink()
    with pytest.raises(MeasurementError, match=name):
        front.lna(tmp_path)


def test_lna_refuses_a_garbled_table(tmp_path):
    path = lna_folder(tmp_path) / "lna_noise.dat"
    path.write_text(path.read_text().replace("e-09", "e-0x", 1))
    with pytest.raises(MeasurementError, match="lna_noise.dat"):
        front.lna(tmp_path)


def test_lna_refuses_a_real_gain_column(tmp_path):
    lna_folder(tmp_path)
    freq = np.linspace(8e9, 26e9, 451)
    write_table(tmp_path / "lna_ac.dat", ("frequency", freq), {"gm": abs(GM) * np.ones(451), "s11": 0.1 * np.ones(451, complex)})
    with pytest.raises(MeasurementError, match="lna_ac.dat: gm"):
        front.lna(tmp_path)


def test_lna_refuses_noise_below_the_source(tmp_path):
    path = lna_folder(tmp_path) / "lna_noise.dat"
    side = np.ones(2) * 1e-8
    write_table(path, ("frequency", np.array([10.32e9, 17.2e9])),
                {"inoise_spectrum": side, "onoise_spectrum": side, "onoise_rsp": side, "onoise_rsn": side})
    with pytest.raises(MeasurementError, match="lna_noise.dat: the input noise"):
        front.lna(tmp_path)
