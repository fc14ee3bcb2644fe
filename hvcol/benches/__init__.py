"""Bench post scripts and commands."""
