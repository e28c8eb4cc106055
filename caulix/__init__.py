"""Caulix receive slice: benches, measurements and link model."""
