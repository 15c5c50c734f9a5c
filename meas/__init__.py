"""Measurements of the I/Q mixer benches."""
