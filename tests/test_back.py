import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from mimix import back
from mimix.waveform import MeasurementError
from test_figures import write_table

CASES = Path(__file__).parent / "cases"
CORE_STEP = 2e-12


def grid(step, stop):
    return np.arange(0, stop + step / 2, step)


def sine(time, phasor, frequency):
    return abs(phasor) * np.cos(2 * np.pi * frequency * time + np.angle(phasor))


def split(time, phasor, frequency, mean=0.0):
    """The two ends of a differential tone, each carrying half of it."""
    half = sine(time, phasor, frequency) / 2
    return mean + half, mean - half


def one_tone_table(path, emf, isec, vtank, vout, offsets=(0.0, 0.0)):
    time = grid(CORE_STEP, 17.5e-9)
    rfp, rfn = split(time, emf, back.RF)
    iftp, iftn = split(time, vtank, back.IF, 1.45)
    ifp, ifn = split(time, vout, back.IF, 0.67)
    swing = sine(time, isec, back.RF)
    dip = np.where(time < 1e-9, -1e-3, 0.0)
    return write_table(path, {
        "time": time, "v(rfp_e)": rfp, "v(rfn_e)": rfn, "v(ifp)": ifp, "v(ifn)": ifn,
        "v(xdut.xback.iftp)": iftp, "v(xdut.xback.iftn)": iftn,
        "pair_a": 1.5e-3 + offsets[0] + swing + dip, "pair_b": 1.5e-3 + offsets[1] - swing,
    })


def one_tone_folder(folder, offsets=(0.0, 0.0)):
    for number, level in enumerate(back.LEVELS):
        emf = math.sqrt(800 * 1e-3 * 10 ** (level / 10))
        isec = 2e-4 * (number + 1) * np.exp(-0.5j)
        one_tone_table(folder / f"one_tone_{level}.dat", emf, isec, isec * 210 * np.exp(1.2j),
                       isec * 180 * np.exp(0.9j), offsets)
    return folder


def core_folder(folder, isec=2.5e-4 * np.exp(-0.5j), zc=210 * np.exp(1.2j)):
    time = grid(CORE_STEP, 17.5e-9)
    iftp, iftn = split(time, isec * zc, back.IF, 1.45)
    ifp, ifn = split(time, isec * zc * 0.7, back.IF, 0.67)
    loqp, loqn = split(time, 0.4, back.LO, 1.3)
    swing = sine(time, isec, back.RF)
    write_table(folder / "core.dat", {
        "time": time, "pair_a": 1.5e-3 + swing, "pair_b": 1.5e-3 - swing,
        "v(xback.iftp)": iftp, "v(xback.iftn)": iftn, "v(ifp)": ifp, "v(ifn)": ifn,
        "v(xback.xcore.loqp)": loqp, "v(xback.xcore.loqn)": loqn,
    })
    return folder


def if_folder(folder, gain=0.72 * np.exp(-0.2j), frequency=3.44e9):
    write_table(folder / "if_buffer_ac.dat", {"frequency": np.array([frequency]), "gain": np.array([gain])})
    return folder


# one_tone

def test_one_tone_known_answers(tmp_path):
    found = back.one_tone(one_tone_folder(tmp_path))
    count = len(back.LEVELS)
    assert found["emf"] == pytest.approx([math.sqrt(800 * 1e-3 * 10 ** (level / 10)) for level in back.LEVELS], rel=1e-6)
    assert found["isec"] == pytest.approx(2e-4 * np.arange(1, count + 1), rel=1e-6)
    assert found["vtank"] == pytest.approx(2e-4 * np.arange(1, count + 1) * 210, rel=1e-6)
    assert found["vout"] == pytest.approx(2e-4 * np.arange(1, count + 1) * 180, rel=1e-6)


@pytest.mark.parametrize("offsets", [(-0.1e-3, 0.2e-3), (0.2e-3, -0.1e-3)])
def test_one_tone_quad_min_takes_the_lower_pair(tmp_path, offsets):
    found = back.one_tone(one_tone_folder(tmp_path, offsets))
    assert found["quad_min"] == pytest.approx(1.4e-3 - 2e-4 * np.arange(1, len(back.LEVELS) + 1), abs=3e-6)


def test_one_tone_reads_a_folder_for_each_level(tmp_path):
    (tmp_path / "whole").mkdir()
    whole = back.one_tone(one_tone_folder(tmp_path / "whole"))
    folders = []
    for level in back.LEVELS:
        folder = tmp_path / f"one_tone_{level}"
        folder.mkdir()
        shutil.copy(tmp_path / "whole" / f"one_tone_{level}.dat", folder)
        folders.append(folder)
    split = back.one_tone(folders[::-1])
    for name in ("emf", "isec", "vtank", "vout", "quad_min"):
        assert split[name] == pytest.approx(whole[name])


def test_one_tone_level_twice_fails(tmp_path):
    (tmp_path / "first").mkdir()
    first = one_tone_folder(tmp_path / "first")
    (tmp_path / "second").mkdir()
    shutil.copy(first / "one_tone_-20.dat", tmp_path / "second")
    with pytest.raises(MeasurementError, match="there twice"):
        back.one_tone([first, tmp_path / "second"])


def test_one_tone_too_few_levels_fail(tmp_path):
    one_tone_folder(tmp_path)
    (tmp_path / "one_tone_-16.dat").unlink()
    with pytest.raises(MeasurementError, match=f"at least {len(back.LEVELS)}"):
        back.one_tone(tmp_path)


def test_one_tone_garbled_level_fails(tmp_path):
    one_tone_folder(tmp_path)
    shutil.copy(CASES / "garbled_tones.dat", tmp_path / "one_tone_-20.dat")
    with pytest.raises(MeasurementError, match="one_tone_-20.dat"):
        back.one_tone(tmp_path)


def test_one_tone_missing_vector_fails(tmp_path):
    one_tone_folder(tmp_path)
    path = tmp_path / "one_tone_-24.dat"
    path.write_text(path.read_text().replace("v(xdut.xback.iftn)", "v(xdut.xback.iftx)", 1))
    with pytest.raises(MeasurementError, match="v\\(xdut.xback.iftn\\)"):
        back.one_tone(tmp_path)


def test_one_tone_bad_level_name_fails(tmp_path):
    one_tone_folder(tmp_path)
    shutil.copy(tmp_path / "one_tone_-24.dat", tmp_path / "one_tone_low.dat")
    with pytest.raises(MeasurementError, match="one_tone_low.dat"):
        back.one_tone(tmp_path)


def test_one_tone_levels_out_of_order_fail(tmp_path):
    one_tone_folder(tmp_path)
    shutil.copy(tmp_path / "one_tone_-24.dat", tmp_path / "one_tone_-16.dat")
    with pytest.raises(MeasurementError, match="the EMF does not rise"):
        back.one_tone(tmp_path)


# core

def test_core_known_answers(tmp_path):
    found = back.core(core_folder(tmp_path))
    assert found["zc"] == pytest.approx(210 * np.exp(1.2j), rel=1e-6)
    assert found["isec"] == pytest.approx(2.5e-4, rel=1e-6)
    assert found["vtank"] == pytest.approx(2.5e-4 * 210, rel=1e-6)
    assert found["vout"] == pytest.approx(2.5e-4 * 210 * 0.7, rel=1e-6)
    assert found["lo_swing"] == pytest.approx(0.4, rel=1e-6)


def test_core_pair_currents_swapped_flip_zc(tmp_path):
    path = core_folder(tmp_path) / "core.dat"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("pair_a", "pair_x").replace("pair_b", "pair_a").replace("pair_x", "pair_b")
    path.write_text("\n".join(lines) + "\n")
    assert back.core(tmp_path)["zc"] == pytest.approx(-210 * np.exp(1.2j), rel=1e-6)


def test_core_without_rf_fails(tmp_path):
    core_folder(tmp_path, isec=0.0)
    with pytest.raises(MeasurementError, match="core.dat: no RF current"):
        back.core(tmp_path)


def test_core_missing_and_garbled_fail(tmp_path):
    with pytest.raises(MeasurementError, match="core.dat"):
        back.core(tmp_path)
    shutil.copy(CASES / "garbled_tones.dat", tmp_path / "core.dat")
    with pytest.raises(MeasurementError, match="core.dat"):
        back.core(tmp_path)


# if_buffer

def test_if_buffer_known_answer(tmp_path):
    assert back.if_buffer(if_folder(tmp_path))["gain"] == pytest.approx(0.72 * np.exp(-0.2j), rel=1e-9)


def test_if_buffer_refuses_another_frequency(tmp_path):
    if_folder(tmp_path, frequency=3.0e9)
    with pytest.raises(MeasurementError, match="if_buffer_ac.dat: no point at 3.44e"):
        back.if_buffer(tmp_path)


def test_if_buffer_refuses_a_real_gain_column(tmp_path):
    write_table(tmp_path / "if_buffer_ac.dat", {"frequency": np.array([3.44e9]), "gain": np.array([0.72])})
    with pytest.raises(MeasurementError, match="if_buffer_ac.dat: gain"):
        back.if_buffer(tmp_path)


def test_if_buffer_missing_and_empty_fail(tmp_path):
    with pytest.raises(MeasurementError, match="if_buffer_ac.dat"):
        back.if_buffer(tmp_path)
    shutil.copy(CASES / "empty_tones.dat", tmp_path / "if_buffer_ac.dat")
    with pytest.raises(MeasurementError, match="if_buffer_ac.dat"):
        back.if_buffer(tmp_path)


# back_noise

DEVICES = {
    "onoise_q.xdut.xfront.xlna.xq1.q1": 3e-9,
    "onoise_q.xdut.xfront.xlna.xq1.q1_rb": 2e-9,
    "onoise_q.xdut.xback.xcore.x3.q1": 4e-9,
    "onoise_r.xdut.xback.xcore.x20.r1": 1e-9,
    "onoise_q.xdut.xback.xif.xq9.q1": 5e-9,
    "onoise_q.xdut.xback.xif.xq9.q1_ic": 4e-9,
    "onoise_n.xdut.xback.xcore.x37.nr1_body 1/f noise": 1e-9,
    "onoise_n.xdut.xback.xcore.x37.nr1": 1e-9,
    "onoise_m.xdut.xbias.xm1.m1": 2e-9,
    "onoise_rlop": 0.5e-9,
}


def noise_table(path, devices, scale=1.0):
    totals = [value for name, value in devices.items() if not name.endswith(("_rb", "_ic", "_body 1/f noise"))]
    values = {"frequency": 3.44e9, "inoise_spectrum": 1e-9,
              "onoise_spectrum": scale * math.sqrt(sum(value ** 2 for value in totals)), **devices}
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in values.items()))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_noise_groups_devices_in_either_order(tmp_path, order):
    devices = dict(list(DEVICES.items())[::order])
    for state in ("cross", "peak"):
        noise_table(tmp_path / f"back_noise_{state}.txt", devices)
    found = back.back_noise(tmp_path)
    assert found["front_noise_cross"] == pytest.approx(9e-18, rel=1e-9)
    assert found["if_noise_cross"] == pytest.approx(25e-18, rel=1e-9)
    assert found["core_noise_cross"] == pytest.approx((16 + 1 + 1 + 4 + 0.25) * 1e-18, rel=1e-9)
    assert found["core_noise_peak"] == found["core_noise_cross"]


def test_noise_groups_by_hierarchy():
    groups = back.noise_groups({"q.xdut.xfront.x1.q": 1.0, "q.xdut.xback.xif.x9.q": 2.0,
                                "q.xdut.xback.xcore.x3.q": 4.0, "xif": 8.0})
    assert groups == {"front": 1.0, "if": 2.0, "core": 12.0}


def test_noise_that_does_not_add_up_fails(tmp_path):
    noise_table(tmp_path / "back_noise_cross.txt", DEVICES, scale=1.5)
    noise_table(tmp_path / "back_noise_peak.txt", DEVICES)
    with pytest.raises(MeasurementError, match="add up"):
        back.back_noise(tmp_path)


def test_noise_missing_state_fails(tmp_path):
    noise_table(tmp_path / "back_noise_cross.txt", DEVICES)
    with pytest.raises(MeasurementError, match="back_noise_peak.txt"):
        back.back_noise(tmp_path)


def test_noise_garbled_fails(tmp_path):
    noise_table(tmp_path / "back_noise_cross.txt", DEVICES)
    shutil.copy(CASES / "garbled_tones.dat", tmp_path / "back_noise_peak.txt")
    with pytest.raises(MeasurementError, match="back_noise_peak.txt"):
        back.back_noise(tmp_path)


def test_noise_value_not_finite_fails(tmp_path):
    noise_table(tmp_path / "back_noise_cross.txt", DEVICES)
    path = noise_table(tmp_path / "back_noise_peak.txt", DEVICES)
    path.write_text(path.read_text().replace("onoise_rlop = 5.0000000000e-10", "onoise_rlop = nan"))
    with pytest.raises(MeasurementError, match="back_noise_peak.txt.*onoise_rlop"):
        back.back_noise(tmp_path)


# front_end

def front_table(path):
    time = grid(1e-12, 17.5e-9)
    grid_hz = back.GRID
    emf = math.sqrt(800e-7)
    source = sine(time, emf, 215 * grid_hz) + sine(time, emf, 216 * grid_hz)
    isec = sine(time, 2.4e-4j, 215 * grid_hz) + sine(time, 2.4e-4, 216 * grid_hz) + sine(time, 3e-7, 214 * grid_hz)
    tank = sine(time, 0.05, 43 * grid_hz) + sine(time, 0.05, 44 * grid_hz) + sine(time, 3e-5j, 45 * grid_hz)
    vout = math.sqrt(2 * 100 * 1e-3 * 10 ** (-20 / 10))
    out = (sine(time, vout * np.exp(0.5j), 43 * grid_hz) + sine(time, vout, 44 * grid_hz)
           + sine(time, vout * 1e-3, 42 * grid_hz) + sine(time, vout * 1e-3j, 45 * grid_hz))
    return write_table(path, {
        "time": time, "v(rfp_e)": source / 2, "v(rfn_e)": -source / 2, "v(ifp)": 0.67 + out / 2,
        "v(ifn)": 0.67 - out / 2, "v(xdut.xback.iftp)": 1.45 + tank / 2, "v(xdut.xback.iftn)": 1.45 - tank / 2,
        "pair_a": 1.5e-3 + isec, "pair_b": 1.5e-3 - isec,
        "v(xdut.ea)": 0.2 + sine(time, 2e-3 * np.exp(0.4j), back.LO),
        "v(xdut.eb)": 0.2 + sine(time, 3e-3 * np.exp(-2.0j), back.LO)})


def test_front_end_known_answers(tmp_path):
    front_table(tmp_path / "front_end.dat")
    found = back.front_end(tmp_path)
    assert found["gain_db"] == pytest.approx(20.0, abs=1e-6)
    assert found["if_out_dbm"] == pytest.approx(-20.0, abs=1e-6)
    assert found["iip3_dbm"] == pytest.approx(-40 + 30, abs=1e-6)
    assert found["emf"] == pytest.approx(math.sqrt(800e-7), rel=1e-6)
    assert found["emf_f1"] == pytest.approx(math.sqrt(800e-7), rel=1e-6)
    assert found["emf_f2"] == pytest.approx(math.sqrt(800e-7), rel=1e-6)
    assert found["isec_f1"] == pytest.approx(2.4e-4j, rel=1e-6)
    assert found["isec_im3"] == pytest.approx(3e-7, rel=1e-6)
    assert abs(found["isec_im3_upper"]) < 1e-12
    assert found["vtank_f1"] == pytest.approx(0.05, rel=1e-6)
    assert found["vtank_im3_upper"] == pytest.approx(3e-5j, rel=1e-6)
    assert found["vout_f1"] == pytest.approx(math.sqrt(0.002) * np.exp(0.5j), rel=1e-6)
    assert found["vout_im3_upper"] == pytest.approx(math.sqrt(0.002) * 1e-3j, rel=1e-6)
    assert found["residue_ea"] == pytest.approx(2e-3 * np.exp(0.4j), rel=1e-6)
    assert found["residue_eb"] == pytest.approx(3e-3 * np.exp(-2.0j), rel=1e-6)


def test_front_end_missing_emitter_fails(tmp_path):
    path = front_table(tmp_path / "front_end.dat")
    path.write_text(path.read_text().replace("v(xdut.eb)", "v(xdut.ec)", 1))
    with pytest.raises(MeasurementError, match="front_end.dat: no vector v\\(xdut.eb\\)"):
        back.front_end(tmp_path)


def test_front_end_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="front_end.dat"):
        back.front_end(tmp_path)


def test_front_end_garbled_fails(tmp_path):
    shutil.copy(CASES / "garbled_tones.dat", tmp_path / "front_end.dat")
    with pytest.raises(MeasurementError, match="front_end.dat"):
        back.front_end(tmp_path)


def test_readers_are_registered():
    assert set(back.READERS) == {"core", "if_buffer", "one_tone", "back_noise", "front_end"}

