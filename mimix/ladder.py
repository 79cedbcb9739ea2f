"""DC ladder table from the dc bench's log, in Markdown."""

import argparse
import re
import sys
from pathlib import Path

from .waveform import MeasurementError

ROWS = [
    ("vcc_v", "VCC at the pad", "V"),
    ("lna_base_v", "LNA base", "V"),
    ("lna_collector_v", "LNA collector", "V"),
    ("primary_ct_v", "Primary centre tap", "V"),
    ("quad_base_v", "Quad base at the LO crossing", "V"),
    ("quad_emitter_v", "Quad emitters (EA)", "V"),
    ("centre_tap_v", "Secondary centre tap, CT sink Vds", "V"),
    ("quad_collector_v", "Quad collector (IF tank)", "V"),
    ("lo_base_v", "LO pair base", "V"),
    ("lo_tail_v", "LO pair emitters, tail Vds", "V"),
    ("ef_output_v", "Follower output, sink Vds", "V"),
    ("vb_v", "Beta-helper output VB", "V"),
    ("ref_collector_v", "LNA reference collector", "V"),
    ("ptat_diode_v", "PTAT PMOS diode", "V"),
    ("supply_ma", "Supply current", "mA"),
    ("bias_ma", "Bias cell", "mA"),
    ("lna_q1_ma", "LNA Q1 collector", "mA"),
    ("lna_q2_ma", "LNA Q2 collector", "mA"),
    ("quad_pair_a_ma", "Quad pair A", "mA"),
    ("quad_pair_b_ma", "Quad pair B", "mA"),
    ("ct_sink_ma", "CT sink", "mA"),
    ("lo_tail_ma", "LO tail", "mA"),
    ("ef_sink_p_ma", "Follower sink, IFP", "mA"),
    ("ef_sink_n_ma", "Follower sink, IFN", "mA"),
]

LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def read_values(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    missing = [name for name, _, _ in ROWS if name not in found]
    if missing:
        raise MeasurementError(f"{path}: the log holds no value for {', '.join(missing)}")
    return found


def table(values, title):
    lines = [f"### {title}", "", "| Node or branch | Value | Unit |", "|---|---|---|"]
    lines += [f"| {label} | {values[name]:.3f} | {unit} |" for name, label, unit in ROWS]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mimix.ladder")
    parser.add_argument("log", help="run.log of the dc bench")
    parser.add_argument("--title", required=True)
    args = parser.parse_args(argv)
    try:
        print(table(read_values(args.log), args.title))
    except MeasurementError as error:
        print(f"mimix.ladder: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
