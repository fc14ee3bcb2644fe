"""Bench post scripts and command benches."""
