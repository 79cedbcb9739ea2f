"""Settling of the two-tone run: the figures from the specification's window against a later one."""

import argparse
import sys
from pathlib import Path

from . import figures
from .waveform import MeasurementError, read_table

EARLY, LATE = 5e-9, 17.5e-9
GAIN_TOLERANCE, IIP3_TOLERANCE = 0.1, 0.3


def compare(table, path, pin_dbm, load, early=EARLY, late=LATE):
    """Gain and IIP3 from two windows of the same length, and whether they agree."""
    first = figures.tones(table, path, pin_dbm, load, start=early)
    second = figures.tones(table, path, pin_dbm, load, start=late)
    gain_shift = abs(second["gain_db"] - first["gain_db"])
    iip3_shift = abs(second["iip3_dbm"] - first["iip3_dbm"])
    return {
        "early_gain_db": first["gain_db"],
        "early_iip3_dbm": first["iip3_dbm"],
        "late_gain_db": second["gain_db"],
        "late_iip3_dbm": second["iip3_dbm"],
        "gain_shift_db": gain_shift,
        "iip3_shift_db": iip3_shift,
        "settled": int(gain_shift <= GAIN_TOLERANCE and iip3_shift <= IIP3_TOLERANCE),
    }


def report(folder, corners, pin_dbm, load):
    """Markdown table of both windows at each corner. Returns the text and whether every corner settled."""
    lines = [f"| Corner | Gain at {EARLY * 1e9:g} ns (dB) | Gain at {LATE * 1e9:g} ns (dB) "
             f"| IIP3 at {EARLY * 1e9:g} ns (dBm) | IIP3 at {LATE * 1e9:g} ns (dBm) | Agree |",
             "|---|---|---|---|---|---|"]
    settled = True
    for corner in corners:
        path = Path(folder, corner, "settle.dat")
        try:
            found = compare(read_table(path), path, pin_dbm, load)
        except MeasurementError as error:
            lines.append(f"| {corner} | no figure: {error} | | | | no |")
            settled = False
            continue
        lines.append(f"| {corner} | {found['early_gain_db']:.3f} | {found['late_gain_db']:.3f} "
                     f"| {found['early_iip3_dbm']:.2f} | {found['late_iip3_dbm']:.2f} "
                     f"| {'yes' if found['settled'] else 'no'} |")
        settled = settled and bool(found["settled"])
    lines.append(f"\nThe windows must agree within {GAIN_TOLERANCE:g} dB of gain and {IIP3_TOLERANCE:g} dB of IIP3.")
    return "\n".join(lines), settled


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mimix.settle")
    parser.add_argument("--table", help="waveform table (default: settle.dat in $SIGNOFF_DIR)")
    parser.add_argument("--report", metavar="FOLDER", help="signoff's folder of settle runs, one subfolder a corner")
    parser.add_argument("--corners", default="tt,ss_cold", help="corners of the report, with commas between them")
    parser.add_argument("--pin-dbm", type=float, default=-40.0, help="available power of each RF tone")
    parser.add_argument("--load", type=float, default=100.0, help="differential IF load, ohm")
    args = parser.parse_args(argv)

    if args.report:
        text, settled = report(args.report, args.corners.split(","), args.pin_dbm, args.load)
        print(text)
        return 0 if settled else 1

    try:
        path = Path(args.table) if args.table else figures.run_dir() / "settle.dat"
        found = compare(read_table(path), path, args.pin_dbm, args.load)
    except MeasurementError as error:
        print(f"mimix.settle: error: {error}", file=sys.stderr)
        return 1

    figures.print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
