"""Measurement and model code of the ricker-tx power amplifier."""
