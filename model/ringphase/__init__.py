"""Measurement, simulation and phase-domain model of the ringphase PLL."""
