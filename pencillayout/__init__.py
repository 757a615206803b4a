"""Parameterised IHP SG13G2 analog primitives drawn in klayout.db."""

__version__ = "0.1.0"
