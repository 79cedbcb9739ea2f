"""Coherent single-bin DFT of a transient, and tone powers."""

import numpy as np

from .waveform import MeasurementError

BIN_TOLERANCE = 1e-6


def window(time, start, length):
    """Indices of the samples in [start, start + length), checked to be evenly spaced and to fill the window."""
    step = np.diff(time)
    if len(time) < 3 or np.ptp(step) > 1e-6 * np.mean(step):
        raise MeasurementError("the samples are not evenly spaced; linearize the vectors before wrdata")
    dt = float(np.mean(step))
    count = round(length / dt)
    if abs(count * dt - length) > 1e-6 * length:
        raise MeasurementError(f"the window of {length:g} s is not a whole number of {dt:g} s steps")
    first = int(np.searchsorted(time, start - dt / 2))
    if first + count > len(time) or abs(time[first] - start) > dt / 2:
        raise MeasurementError(f"the run does not cover the window {start:g} s to {start + length:g} s")
    return np.arange(first, first + count)


def phasor(time, signal, frequency, start, length):
    """Complex peak amplitude of the tone at frequency, over a window that must hold whole cycles of it."""
    cycles = frequency * length
    if abs(cycles - round(cycles)) > BIN_TOLERANCE * max(1.0, cycles):
        raise MeasurementError(f"the window holds {cycles:.6g} cycles of {frequency:g} Hz, not a whole number")
    index = window(time, start, length)
    t, v = time[index], signal[index]
    return 2 / len(index) * np.sum(v * np.exp(-2j * np.pi * frequency * t))


def tone(path, time, signal, frequency, start, length):
    """phasor() of a table read from path, with the path in any error, and checked to be finite."""
    try:
        value = complex(phasor(time, signal, frequency, start, length))
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not (np.isfinite(value.real) and np.isfinite(value.imag)):
        raise MeasurementError(f"{path}: the tone at {frequency:g} Hz is not finite")
    return value


def dbm(amplitude, resistance):
    """Power in dBm of a sine of the given peak amplitude (V) across a resistance (ohm)."""
    watts = abs(amplitude) ** 2 / (2 * resistance)
    if watts <= 0:
        return -np.inf
    return 10 * np.log10(watts / 1e-3)
