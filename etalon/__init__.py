"""Measurement, models and bench helpers of the etalon-taps DLL."""
