"""Readers of the LNA's block benches."""

import math
from pathlib import Path

import numpy as np

from .figures import BOLTZMANN
from .waveform import MeasurementError, column, read_table

RF = 17.2e9
IMAGE = 10.32e9
LO = 13.76e9
SOURCE = 100.0
REFERENCE_KELVIN = 290.0


def at(frequencies, values, frequency, path):
    """The value at a frequency that must be one of the swept points."""
    index = int(np.argmin(abs(frequencies - frequency)))
    if abs(frequencies[index] - frequency) > 1e-6 * frequency:
        raise MeasurementError(f"{path}: no point at {frequency:g} Hz")
    return values[index]


def complex_column(table, name, path):
    values = column(table, name, path)
    if not np.iscomplexobj(values):
        raise MeasurementError(f"{path}: {name} has one column, so it is not the complex vector")
    return values


def excess_noise(table, path):
    """Device noise referred to the EMF (V^2/Hz) at each point, without the source resistors' share.

    The source resistors' output noise is referred back by the same gain as the total, which is
    onoise over inoise.
    """
    inoise = column(table, "inoise_spectrum", path)
    onoise = column(table, "onoise_spectrum", path)
    source = column(table, "onoise_rsp", path) ** 2 + column(table, "onoise_rsn", path) ** 2
    if not np.all(onoise > 0):
        raise MeasurementError(f"{path}: the output noise is zero")
    excess = inoise**2 - source * (inoise / onoise) ** 2
    if not np.all(excess > 0):
        raise MeasurementError(f"{path}: the input noise is not above the source resistors' own")
    return excess


def lna(folder):
    folder = Path(folder)

    # gain into the secondary and input match
    ac_path = folder / "lna_ac.dat"
    table = read_table(ac_path)
    freq = column(table, "frequency", ac_path)
    gm_curve = complex_column(table, "gm", ac_path)
    s11_curve = complex_column(table, "s11", ac_path)
    gm = complex(at(freq, gm_curve, RF, ac_path))
    if gm == 0:
        raise MeasurementError(f"{ac_path}: the secondary carries no current at {RF:g} Hz")

    # noise at RF and at the image
    noise_path = folder / "lna_noise.dat"
    table = read_table(noise_path)
    noise_freq = column(table, "frequency", noise_path)
    excess = excess_noise(table, noise_path)
    excess_rf = float(at(noise_freq, excess, RF, noise_path))
    reference = 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE
    noise_factor = (excess_rf + reference) / reference

    # reverse transfer at the LO
    reverse_path = folder / "lna_reverse.dat"
    table = read_table(reverse_path)
    reverse_freq = column(table, "frequency", reverse_path)
    reverse = {name: complex(at(reverse_freq, complex_column(table, name, reverse_path), LO, reverse_path))
               for name in ("reverse_dd", "reverse_cc")}

    return {
        "freq": freq,
        "gm_curve": gm_curve,
        "s11_curve": s11_curve,
        "gm": gm,
        "gm_image": complex(at(freq, gm_curve, IMAGE, ac_path)),
        "noise_factor": noise_factor,
        "nf_db": 10 * math.log10(noise_factor),
        "excess_noise": excess_rf,
        "excess_noise_image": float(at(noise_freq, excess, IMAGE, noise_path)),
        **reverse,
    }


READERS = {"lna": lna}
