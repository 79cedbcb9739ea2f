"""Touchstone views of the LNA for circuit simulators outside the project."""

import argparse
import sys
from pathlib import Path

import numpy as np
import skrf

from .waveform import MeasurementError, column, read_table

REFERENCE = 100.0


def complex_column(table, name, path):
    values = column(table, name, path)
    if not np.iscomplexobj(values):
        raise MeasurementError(f"{path}: {name} has one column, so it is not the complex vector")
    return values


def lna_two_port(path):
    """The LNA from the RF pins to the secondary, from the open-circuit Z-table of the stability bench."""
    table = read_table(path)
    z = np.array([[complex_column(table, "z11", path), complex_column(table, "z12", path)],
                  [complex_column(table, "z21", path), complex_column(table, "z22", path)]]).transpose(2, 0, 1)
    frequency = skrf.Frequency.from_f(column(table, "frequency", path), unit="hz")
    network = skrf.Network(frequency=frequency, s=skrf.network.z2s(z, z0=REFERENCE), z0=REFERENCE, name="lna")
    network.comments = (
        "MIMIX LNA, RF pins (bond wires and pads included) to the transformer secondary, quad detached\n"
        f"Port 1: RFP/RFN at the source side of the bond wires, differential, {REFERENCE:g} ohm\n"
        f"Port 2: secondary ends EA/EB, differential, {REFERENCE:g} ohm\n"
        f"Source: {path}"
    )
    return network


def input_match(path):
    """Differential S11 at the RF pins with the core attached and the LO static, from the LNA block bench."""
    table = read_table(path)
    frequency = skrf.Frequency.from_f(column(table, "frequency", path), unit="hz")
    s11 = complex_column(table, "s11", path)
    network = skrf.Network(frequency=frequency, s=s11.reshape(-1, 1, 1), z0=REFERENCE, name="input_match")
    network.comments = (
        "MIMIX differential input match, bond wires included, core attached, LO static at its zero crossing\n"
        f"Port 1: RFP/RFN at the source side of the bond wires, differential, {REFERENCE:g} ohm\n"
        f"Source: {path}"
    )
    return network


def write(network, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    network.write_touchstone(filename=network.name, dir=folder, skrf_comment=False, form="ri")
    return folder / f"{network.name}.s{network.nports}p"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mimix.views")
    parser.add_argument("--stability", required=True, help="stability.dat of the stability bench")
    parser.add_argument("--match", required=True, help="lna_ac.dat of the lna block bench")
    parser.add_argument("--out", default="build/views")
    args = parser.parse_args(argv)

    try:
        networks = (lna_two_port(Path(args.stability)), input_match(Path(args.match)))
    except MeasurementError as error:
        print(f"mimix.views: error: {error}", file=sys.stderr)
        return 1
    for network in networks:
        print(write(network, args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
