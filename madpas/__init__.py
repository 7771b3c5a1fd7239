"""Sizing and sign-off of a mismatch-shaped two-capacitor DAC back end."""

__version__ = "0.1.0"
