"""Measurement code that the benches call."""
