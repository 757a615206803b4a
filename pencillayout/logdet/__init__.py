"""Successive-detection log power detector."""
