"""Readers of the LNA's block benches."""

READERS = {}
