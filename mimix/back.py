"""Readers of the core's, the IF buffer's and the whole front end's block benches."""

import math
import os
import re
from pathlib import Path

import numpy as np

from . import figures
from . import spectrum
from .spectrum import window
from .waveform import MeasurementError, column, read_table

RF = 17.2e9
LO = 13.76e9
IF = 3.44e9
GRID = figures.GRID
SETTLE = 5e-9
WINDOW = 12.5e-9
TONES_PIN_DBM = -40.0
LOAD = 100.0

# levels of the one_tone deck (dBm), which names its tables by them. With HLIN high every stage
# compresses about 4 dB later, and at the normal levels the fit kept too few of them, so the levels
# move up with the mode that the run sets.
LEVELS = (-24, -20, -16)
HIGH_LINEARITY_LEVELS = (-20, -16, -12)


def one_tone_levels():
    """The one-tone levels of the run's mode, from signoff's SIGNOFF_HLIN."""
    return HIGH_LINEARITY_LEVELS if float(os.environ.get("SIGNOFF_HLIN", "0") or 0) else LEVELS

TANK = ("v(xdut.xback.iftp)", "v(xdut.xback.iftn)")
OUTPUT = ("v(ifp)", "v(ifn)")
CORE_TANK = ("v(xback.iftp)", "v(xback.iftn)")
CORE_LO = ("v(xback.xcore.loqp)", "v(xback.xcore.loqn)")
SOURCE = ("v(rfp_e)", "v(rfn_e)")
NOISE_GROUPS = (("front", ".xfront."), ("if", ".xif."))


def levels(folder, stem, least):
    """Tables STEM_LEVEL.dat in a folder, or in a list of folders with a level each, as (level, path),
    lowest level first."""
    folders = [Path(folder)] if isinstance(folder, (str, Path)) else [Path(path) for path in folder]
    found = []
    for path in (path for place in folders for path in place.glob(f"{stem}_*.dat")):
        try:
            level = float(path.stem[len(stem) + 1:])
        except ValueError:
            raise MeasurementError(f"{path}: the file's name holds no level") from None
        found.append((level, path))
    if len({level for level, _ in found}) != len(found):
        raise MeasurementError(f"{', '.join(map(str, folders))}: a level's table is there twice")
    if len(found) < least:
        raise MeasurementError(f"{', '.join(map(str, folders))}: {len(found)} tables {stem}_LEVEL.dat, at least {least} expected")
    return sorted(found)


def differential(table, path, pair):
    return column(table, pair[0], path) - column(table, pair[1], path)


def tone(table, path, signal, frequency, length, start=SETTLE):
    """Complex peak amplitude of signal at frequency over the window, with the table's path in any error."""
    return spectrum.tone(path, column(table, "time", path), signal, frequency, start, length)


def secondary(table, path):
    """I_sec, half the difference of the pair currents, as seen at EA."""
    return (column(table, "pair_a", path) - column(table, "pair_b", path)) / 2


def rising(values, path, name):
    if np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{path}: {name} does not rise with the level")


def one_tone(folder):
    """Each stage's input and output from one RF tone stepped in level through the whole front end
    with the LO running, lowest level first."""
    tables = [(path, read_table(path)) for _, path in levels(folder, "one_tone", len(one_tone_levels()))]
    curves = {name: [] for name in ("emf", "isec", "vtank", "vout", "quad_min")}
    for path, table in tables:
        curves["emf"].append(abs(tone(table, path, differential(table, path, SOURCE), RF, WINDOW)))
        curves["isec"].append(abs(tone(table, path, secondary(table, path), RF, WINDOW)))
        curves["vtank"].append(abs(tone(table, path, differential(table, path, TANK), IF, WINDOW)))
        curves["vout"].append(abs(tone(table, path, differential(table, path, OUTPUT), IF, WINDOW)))
        try:
            index = window(column(table, "time", path), SETTLE, WINDOW)
        except MeasurementError as error:
            raise MeasurementError(f"{path}: {error}") from None
        curves["quad_min"].append(min(column(table, name, path)[index].min() for name in ("pair_a", "pair_b")))
    found = {name: np.array(values) for name, values in curves.items()}
    rising(found["emf"], tables[0][0].parent, "the EMF")
    return found


def core(folder):
    """The core's conversion transimpedance from the secondary current to the tank voltage, and the LO
    swing at the quad bases, from an RF current into the secondary with the LO running."""
    path = Path(folder) / "core.dat"
    table = read_table(path)
    isec = tone(table, path, secondary(table, path), RF, WINDOW)
    vtank = tone(table, path, differential(table, path, CORE_TANK), IF, WINDOW)
    if isec == 0 or vtank == 0:
        raise MeasurementError(f"{path}: no RF current in the secondary or no IF on the tank")
    return {
        "isec": abs(isec),
        "vtank": abs(vtank),
        "vout": abs(tone(table, path, differential(table, path, OUTPUT), IF, WINDOW)),
        "zc": vtank / isec,
        "lo_swing": abs(tone(table, path, differential(table, path, CORE_LO), LO, WINDOW)),
    }


def if_buffer(folder):
    """The IF buffer's gain from the tank to the load at the IF, from an AC run."""
    path = Path(folder) / "if_buffer_ac.dat"
    table = read_table(path)
    frequency = column(table, "frequency", path)
    gain = column(table, "gain", path)
    if not np.iscomplexobj(gain):
        raise MeasurementError(f"{path}: gain has one column, so it is not the complex vector")
    index = int(np.argmin(abs(frequency - IF)))
    if abs(frequency[index] - IF) > 1e-6 * IF:
        raise MeasurementError(f"{path}: no point at {IF:g} Hz")
    if gain[index] == 0:
        raise MeasurementError(f"{path}: the buffer passes nothing at {IF:g} Hz")
    return {"gain": complex(gain[index])}


def read_values(path):
    """The 'name = value' lines that ngspice's print writes for vectors of one point."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S.*?)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: not a finite 'name = value' line: {line.strip()}")
        values[match.group(1).lower()] = value
    if not values:
        raise MeasurementError(f"{path}: the file is empty")
    return values


def device_noise(values, path, frequency=IF):
    """Each device's output noise density in V^2/Hz, from the onoise_DEVICE vectors of one .noise point.

    ngspice also gives a device's parts (onoise_DEVICE_PART) beside its total, so a vector whose name
    is another's name plus a suffix is a part and is left out. The devices must add up to the
    total output noise.
    """
    if "frequency" not in values or not math.isclose(values["frequency"], frequency, rel_tol=1e-6):
        raise MeasurementError(f"{path}: no noise point at {frequency:g} Hz")
    if "onoise_spectrum" not in values:
        raise MeasurementError(f"{path}: no onoise_spectrum")
    names = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    if not names:
        raise MeasurementError(f"{path}: no device noise vectors (onoise_DEVICE)")
    known = set(names)
    totals = [name for name in names
              if not any(name[:index] in known for index, letter in enumerate(name) if letter == "_" and index > 7)]
    density = {name[len("onoise_"):]: values[name] ** 2 for name in totals}
    total = values["onoise_spectrum"] ** 2
    if not math.isclose(sum(density.values()), total, rel_tol=1e-3):
        raise MeasurementError(f"{path}: the devices add up to {sum(density.values()):.4g} V^2/Hz, "
                               f"not the total {total:.4g} V^2/Hz")
    return density


def noise_groups(density):
    """Output noise in V^2/Hz of the LNA (front), the IF buffer (if) and the rest, which is the core."""
    groups = {"front": 0.0, "if": 0.0, "core": 0.0}
    for device, value in density.items():
        group = next((name for name, part in NOISE_GROUPS if part in device), "core")
        groups[group] += value
    return groups


def back_noise(folder):
    """Output noise at IFP-IFN of each group, with the LO static at its zero crossing and at its peak."""
    found = {}
    for state in ("cross", "peak"):
        path = Path(folder) / f"back_noise_{state}.txt"
        groups = noise_groups(device_noise(read_values(path), path))
        for group, value in groups.items():
            found[f"{group}_noise_{state}"] = value
    return found


def front_end(folder):
    """The tones run again, with the secondary current, the tank voltage and the quad emitters beside the output."""
    path = Path(folder) / "front_end.dat"
    table = read_table(path)
    measured = figures.tones(table, path, TONES_PIN_DBM, LOAD)
    found = {name: float(measured[name]) for name in ("gain_db", "iip3_dbm", "if_out_dbm")}

    # 2 f1 - f2 and 2 f2 - f1 of the tones at 215 and 216 x 80 MHz, and their IF images
    signals = (("isec", secondary(table, path), (215, 214, 217)),
               ("vtank", differential(table, path, TANK), (43, 42, 45)),
               ("vout", differential(table, path, OUTPUT), (43, 42, 45)))
    for name, signal, (first, lower, upper) in signals:
        for suffix, bin_ in (("f1", first), ("f2", first + 1), ("im3", lower), ("im3_upper", upper)):
            found[f"{name}_{suffix}"] = tone(table, path, signal, bin_ * GRID, WINDOW)
    emf = differential(table, path, SOURCE)
    for suffix, bin_ in (("f1", 215), ("f2", 216)):
        found[f"emf_{suffix}"] = tone(table, path, emf, bin_ * GRID, WINDOW)
    found["emf"] = abs(found["emf_f1"])

    # LO residue at the quad emitters
    for name, node in (("residue_ea", "v(xdut.ea)"), ("residue_eb", "v(xdut.eb)")):
        found[name] = tone(table, path, column(table, node, path), LO, WINDOW)
    return found


READERS = {"core": core, "if_buffer": if_buffer, "one_tone": one_tone, "back_noise": back_noise, "front_end": front_end}
