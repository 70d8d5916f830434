"""Measurement code of the basram benches."""
