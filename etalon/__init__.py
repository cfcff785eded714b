"""Measurement and bench post scripts of the etalon-taps DLL."""
