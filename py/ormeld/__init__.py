"""Ormeld measurement, calibration and loop analysis."""
