"""Bandgap reference characterization helpers."""
