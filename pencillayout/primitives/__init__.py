"""Parameterised primitives, one module each."""
