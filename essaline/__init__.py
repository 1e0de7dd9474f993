"""Measurement code of the Essaline benches."""
