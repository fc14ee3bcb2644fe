"""Characterisation from extracted netlists."""
