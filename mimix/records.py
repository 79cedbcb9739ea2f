"""Tables for the records kept outside CI (crossings, mismatch, compression), from signoff's values.csv."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from .waveform import MeasurementError

AT_LEVEL = re.compile(r"^(?P<corner>\S+) pin_dbm=(?P<level>-?[0-9.]+)$")
AT_SAMPLE = re.compile(r"^(?P<corner>\S+) sample (?P<sample>[0-9]+)$")


def read_values(path):
    """Rows of a values.csv as (row, where, value, unit) with the value a float."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such values file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise MeasurementError(f"{path}: the header is not row,where,value,unit")
        records = []
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}: {line['row']} at {line['where']} has no number: {line['value']!r}") from None
            records.append((line["row"], line["where"], value, line["unit"]))
    if not records:
        raise MeasurementError(f"{path}: no values")
    return records


def one_db_point(levels, gains):
    """Input level where the gain has fallen 1 dB below its value at the lowest level.

    Linear between the swept levels. Returns None when the sweep ends before the gain falls 1 dB.
    """
    order = np.argsort(levels)
    levels, gains = np.asarray(levels, float)[order], np.asarray(gains, float)[order]
    if len(levels) < 2 or len(set(levels)) != len(levels):
        raise MeasurementError("a compression curve needs two or more distinct input levels")
    target = gains[0] - 1.0
    for index in range(1, len(levels)):
        if gains[index] <= target:
            low, high = gains[index - 1], gains[index]
            return levels[index - 1] + (levels[index] - levels[index - 1]) * (low - target) / (low - high)
    return None


def compression(records, gain_row, extra_rows=(), at_level=-28.0):
    """Per corner: small-signal gain, input 1 dB point, and the extra rows at one input level."""
    curves = {}
    for row, where, value, _ in records:
        match = AT_LEVEL.match(where)
        if match is None:
            continue
        corner, level = match["corner"], float(match["level"])
        curves.setdefault(corner, {}).setdefault(row, {})[level] = value
    if not curves:
        raise MeasurementError("no value is swept over pin_dbm")

    table = {}
    for corner, rows in curves.items():
        if gain_row not in rows:
            raise MeasurementError(f"{corner}: no {gain_row} values")
        levels = sorted(rows[gain_row])
        entry = {"gain_db": rows[gain_row][levels[0]],
                 "p1db_dbm": one_db_point(levels, [rows[gain_row][level] for level in levels]),
                 "top_dbm": levels[-1]}
        for name in extra_rows:
            if at_level not in rows.get(name, {}):
                raise MeasurementError(f"{corner}: no {name} value at {at_level:g} dBm")
            entry[name] = rows[name][at_level]
        table[corner] = entry
    return table


def worst(table, key):
    """Corner with the lowest figure, a 1 dB point beyond the sweep counting as the sweep's top."""
    def level(corner):
        value = table[corner][key]
        return table[corner]["top_dbm"] if value is None else value
    return min(table, key=level)


def samples(records):
    """Per row: the sample values in sample order, with mean and standard deviation."""
    rows = {}
    for row, where, value, unit in records:
        match = AT_SAMPLE.match(where)
        if match:
            rows.setdefault((row, unit), []).append((int(match["sample"]), value))
    if not rows:
        raise MeasurementError("no value comes from a mismatch sample")
    summary = {}
    for (row, unit), pairs in rows.items():
        values = np.array([value for _, value in sorted(pairs)])
        summary[row] = {"unit": unit, "values": values, "mean": float(values.mean()),
                        "sigma": float(values.std(ddof=1)) if len(values) > 1 else math.nan}
    return summary


def pivot(records, rows=None):
    """Markdown table of rows against places, in the order first met.

    A place can hold several values of one row (signoff gives both ends of a 3 sigma spread), and
    the cell then lists them all.
    """
    places, names, cells, units = [], [], {}, {}
    for row, where, value, unit in records:
        if rows is not None and row not in rows:
            continue
        if where not in places:
            places.append(where)
        if row not in names:
            names.append(row)
        cells.setdefault((row, where), []).append(value)
        units[row] = unit
    if not names:
        raise MeasurementError("none of the asked rows has a value")
    lines = ["| Row | Unit | " + " | ".join(places) + " |", "|---|---|" + "---|" * len(places)]
    for name in names:
        values = [" / ".join(f"{value:.4g}" for value in cells.get((name, where), [])) for where in places]
        lines.append(f"| {name} | {units[name]} | " + " | ".join(values) + " |")
    return "\n".join(lines)


def _level(value):
    return "beyond the sweep" if value is None else f"{value:.1f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mimix.records")
    parser.add_argument("kind", choices=("pivot", "compression", "samples"))
    parser.add_argument("values", help="signoff's spec/values.csv")
    parser.add_argument("--rows", help="rows to keep, with commas between them")
    args = parser.parse_args(argv)

    try:
        records = read_values(args.values)
        if args.kind == "pivot":
            print(pivot(records, args.rows.split(",") if args.rows else None))
        elif args.kind == "compression":
            table = compression(records, "single_tone_gain", ("single_tone_vce", "single_tone_quad_min"))
            print("| Corner | Gain at -40 dBm (dB) | Input 1 dB point (dBm) | Peak LNA Vce at -28 dBm (V) | Least pair current at -28 dBm (mA) |")
            print("|---|---|---|---|---|")
            for corner, entry in table.items():
                print(f"| {corner} | {entry['gain_db']:.2f} | {_level(entry['p1db_dbm'])} "
                      f"| {entry['single_tone_vce']:.3f} | {entry['single_tone_quad_min']:.3f} |")
            corner = worst(table, "p1db_dbm")
            print(f"\nThe lowest input 1 dB point is at {corner}: {_level(table[corner]['p1db_dbm'])} dBm.")
        else:
            summary = samples(records)
            names = list(summary)
            print("| Sample | " + " | ".join(f"{name} ({summary[name]['unit']})" for name in names) + " |")
            print("|---|" + "---|" * len(names))
            for index in range(max(len(summary[name]["values"]) for name in names)):
                cells = [f"{summary[name]['values'][index]:.3f}" if index < len(summary[name]["values"]) else ""
                         for name in names]
                print(f"| {index + 1} | " + " | ".join(cells) + " |")
            for label in ("mean", "sigma"):
                print(f"| {label} | " + " | ".join(f"{summary[name][label]:.3f}" for name in names) + " |")
    except MeasurementError as error:
        print(f"mimix.records: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
