import numpy as np
import pytest
import skrf

from mimix import views
from mimix.waveform import MeasurementError

FREQ = np.array([16e9, 17.2e9, 18e9])


def write_table(path, columns):
    names, parts = ["frequency"], [FREQ]
    for name, values in columns.items():
        names += [name, name]
        parts += [values.real, values.imag]
    rows = np.column_stack(parts)
    path.write_text("\n".join([" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]) + "\n")
    return path


def tee_table(path):
    # 50 ohm in each arm, 100 ohm shunt, and a reactive port 2
    ones = np.ones(len(FREQ), complex)
    return write_table(path, {"z11": 150 * ones, "z21": 100 * ones, "z12": 100 * ones, "z22": (150 + 20j) * ones})


def test_two_port_is_referred_to_100_ohm_on_both_ports(tmp_path):
    written = views.write(views.lna_two_port(tee_table(tmp_path / "stability.dat")), tmp_path / "out")
    network = skrf.Network(str(written))

    z = np.array([[150, 100], [100, 150 + 20j]])
    unit = np.eye(2)
    expected = (z - 100 * unit) @ np.linalg.inv(z + 100 * unit)
    assert network.s[1] == pytest.approx(expected, abs=1e-9)
    assert network.s[0, 1, 0] == pytest.approx(network.s[0, 0, 1], abs=1e-12)
    assert network.s[0, 0, 0] != pytest.approx(network.s[0, 1, 1], abs=1e-3)
    text = written.read_text()
    assert "# Hz S RI R 100" in text
    assert "Port 2: secondary ends EA/EB, differential, 100 ohm" in text


def test_input_match_keeps_s11(tmp_path):
    s11 = np.array([0.3 - 0.2j, 0.05 + 0.01j, -0.1 + 0.2j])
    written = views.write(views.input_match(write_table(tmp_path / "lna_ac.dat", {"gm": s11, "s11": s11})), tmp_path)
    network = skrf.Network(str(written))
    assert written.name == "input_match.s1p"
    assert network.s[:, 0, 0] == pytest.approx(s11, abs=1e-9)
    assert network.f == pytest.approx(FREQ)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no such waveform file"):
        views.lna_two_port(tmp_path / "stability.dat")
    path = tee_table(tmp_path / "stability.dat")
    path.write_text(path.read_text().replace("z22 z22", "z33 z33"))
    with pytest.raises(MeasurementError, match="no vector z22"):
        views.lna_two_port(path)
    path.write_text("frequency s11\n1e9 0.1\n2e9 0.2\n")
    with pytest.raises(MeasurementError, match="s11 has one column"):
        views.input_match(path)
