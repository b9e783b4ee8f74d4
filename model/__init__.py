"""Blotherm model and measurements."""
