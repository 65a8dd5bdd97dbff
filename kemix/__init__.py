"""Measurement code for the kemix receiver benches."""
