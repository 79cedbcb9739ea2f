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
IF_STEP = 4e-12


def grid(step, stop):
    return np.arange(0, stop + step / 2, step)


def sine(time, phasor, frequency):
    return abs(phasor) * np.cos(2 * np.pi * frequency * time + np.angle(phasor))


def split(time, phasor, frequency, mean=0.0):
    """The two ends of a differential tone, each carrying half of it."""
    half = sine(time, phasor, frequency) / 2
    return mean + half, mean - half


def core_table(path, emf, isec, vtank, vout, offsets=(0.0, 0.0)):
    time = grid(CORE_STEP, 17.5e-9)
    rfp, rfn = split(time, emf, back.RF)
    iftp, iftn = split(time, vtank, back.IF, 1.45)
    ifp, ifn = split(time, vout, back.IF, 0.67)
    loqp, loqn = split(time, 0.4, back.LO, 1.3)
    lip, lin = split(time, 0.6j, back.LO, 0.9)
    swing = sine(time, isec, back.RF)
    dip = np.where(time < 1e-9, -1e-3, 0.0)
    return write_table(path, {
        "time": time, "v(rfp_e)": rfp, "v(rfn_e)": rfn, "v(ifp)": ifp, "v(ifn)": ifn,
        "v(xdut.xback.iftp)": iftp, "v(xdut.xback.iftn)": iftn,
        "pair_a": 1.5e-3 + offsets[0] + swing + dip, "pair_b": 1.5e-3 + offsets[1] - swing,
        "v(xdut.xback.xcore.loqp)": loqp, "v(xdut.xback.xcore.loqn)": loqn,
        "v(xdut.xback.lip)": lip, "v(xdut.xback.lin)": lin,
        "v(xdut.ea)": 0.2 + sine(time, 2e-3 * np.exp(0.4j), back.LO),
        "v(xdut.eb)": 0.2 + sine(time, 3e-3 * np.exp(-2.0j), back.LO),
    })


def core_folder(folder, offsets=(0.0, 0.0)):
    for number, level in enumerate(back.LEVELS):
        emf = math.sqrt(800 * 1e-3 * 10 ** (level / 10))
        isec = 2e-4 * (number + 1) * np.exp(-0.5j)
        core_table(folder / f"one_tone_{level}.dat", emf, isec, isec * 210 * np.exp(1.2j),
                   isec * 180 * np.exp(0.9j), offsets)
    return folder


def if_folder(folder):
    time = grid(IF_STEP, 17.5e-9)
    for number, level in enumerate(back.IF_LEVELS):
        tank = 1e-2 * (number + 1) * np.exp(0.3j)
        iftp, iftn = split(time, tank, back.IF, 1.45)
        ifp, ifn = split(time, tank * 0.85 * np.exp(-0.2j) * (1 - 0.02 * number), back.IF, 0.67)
        write_table(folder / f"if_tone_{level}.dat", {
            "time": time, "v(ifp)": ifp, "v(ifn)": ifn, "v(xdut.xback.iftp)": iftp, "v(xdut.xback.iftn)": iftn})
    return folder


# one_tone

def test_one_tone_known_answers(tmp_path):
    found = back.one_tone(core_folder(tmp_path))
    count = len(back.LEVELS)
    assert found["emf"] == pytest.approx([math.sqrt(800 * 1e-3 * 10 ** (level / 10)) for level in back.LEVELS], rel=1e-6)
    assert found["isec"] == pytest.approx(2e-4 * np.arange(1, count + 1), rel=1e-6)
    assert found["vtank"] == pytest.approx(2e-4 * np.arange(1, count + 1) * 210, rel=1e-6)
    assert found["vout"] == pytest.approx(2e-4 * np.arange(1, count + 1) * 180, rel=1e-6)
    assert found["zc"] == pytest.approx(210 * np.exp(1.2j), rel=1e-6)
    assert found["gain"] == pytest.approx(180 / 210 * np.exp(-0.3j), rel=1e-6)
    assert found["lo_swing"] == pytest.approx(0.4, rel=1e-6)
    assert found["lo_swing_pair"] == pytest.approx(0.6, rel=1e-6)
    assert found["residue_ea"] == pytest.approx(2e-3 * np.exp(0.4j), rel=1e-6)
    assert found["residue_eb"] == pytest.approx(3e-3 * np.exp(-2.0j), rel=1e-6)


@pytest.mark.parametrize("offsets", [(-0.1e-3, 0.2e-3), (0.2e-3, -0.1e-3)])
def test_core_quad_min_takes_the_lower_pair(tmp_path, offsets):
    found = back.one_tone(core_folder(tmp_path, offsets))
    assert found["quad_min"] == pytest.approx(1.4e-3 - 2e-4 * np.arange(1, len(back.LEVELS) + 1), abs=3e-6)


def test_core_pair_currents_swapped_flip_zc(tmp_path):
    core_folder(tmp_path)
    for path in tmp_path.glob("*.dat"):
        lines = path.read_text().splitlines()
        lines[0] = lines[0].replace("pair_a", "pair_x").replace("pair_b", "pair_a").replace("pair_x", "pair_b")
        path.write_text("\n".join(lines) + "\n")
    assert back.one_tone(tmp_path)["zc"] == pytest.approx(-210 * np.exp(1.2j), rel=1e-6)


def test_one_tone_too_few_levels_fail(tmp_path):
    core_folder(tmp_path)
    (tmp_path / "one_tone_-16.dat").unlink()
    with pytest.raises(MeasurementError, match=f"at least {len(back.LEVELS)}"):
        back.one_tone(tmp_path)


def test_one_tone_garbled_level_fails(tmp_path):
    core_folder(tmp_path)
    shutil.copy(CASES / "garbled_tones.dat", tmp_path / "one_tone_-24.dat")
    with pytest.raises(MeasurementError, match="one_tone_-24.dat"):
        back.one_tone(tmp_path)


def test_one_tone_missing_vector_fails(tmp_path):
    core_folder(tmp_path)
    path = tmp_path / "one_tone_-40.dat"
    path.write_text(path.read_text().replace("v(xdut.ea)", "v(xdut.ec)", 1))
    with pytest.raises(MeasurementError, match="v\\(xdut.ea\\)"):
        back.one_tone(tmp_path)


def test_one_tone_bad_level_name_fails(tmp_path):
    core_folder(tmp_path)
    shutil.copy(tmp_path / "one_tone_-40.dat", tmp_path / "one_tone_low.dat")
    with pytest.raises(MeasurementError, match="one_tone_low.dat"):
        back.one_tone(tmp_path)


# if_buffer

def test_if_buffer_known_answers(tmp_path):
    found = back.if_buffer(if_folder(tmp_path))
    count = len(back.IF_LEVELS)
    assert found["vtank"] == pytest.approx(1e-2 * np.arange(1, count + 1), rel=1e-6)
    assert found["vout"] == pytest.approx(1e-2 * np.arange(1, count + 1) * 0.85 * (1 - 0.02 * np.arange(count)), rel=1e-6)
    assert found["gain"] == pytest.approx(0.85 * np.exp(-0.2j), rel=1e-6)


def test_if_buffer_missing_level_fails(tmp_path):
    if_folder(tmp_path)
    (tmp_path / "if_tone_4000.dat").unlink()
    with pytest.raises(MeasurementError, match="if_tone"):
        back.if_buffer(tmp_path)


def test_if_buffer_empty_table_fails(tmp_path):
    if_folder(tmp_path)
    shutil.copy(CASES / "empty_tones.dat", tmp_path / "if_tone_2500.dat")
    with pytest.raises(MeasurementError, match="if_tone_2500.dat"):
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
        "pair_a": 1.5e-3 + isec, "pair_b": 1.5e-3 - isec})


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


def test_front_end_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="front_end.dat"):
        back.front_end(tmp_path)


def test_front_end_garbled_fails(tmp_path):
    shutil.copy(CASES / "garbled_tones.dat", tmp_path / "front_end.dat")
    with pytest.raises(MeasurementError, match="front_end.dat"):
        back.front_end(tmp_path)


def test_readers_are_registered():
    assert set(back.READERS) == {"one_tone", "if_buffer", "back_noise", "front_end"}

