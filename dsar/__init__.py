"""Measurement code for dilator-sar benches."""
