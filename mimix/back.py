"""Readers of the core's and the IF buffer's block benches."""

READERS = {}
