"""Measurement code of the ricker-tx power amplifier."""
