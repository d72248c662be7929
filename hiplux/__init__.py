"""Measurement and search code for the HIPLUX benches."""
