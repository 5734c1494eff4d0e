"""Measurement code of the Warpi benches."""
