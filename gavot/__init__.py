"""Gavot transmit amplifier: measurements, trim procedure and model."""
