"""Behavioural model of the requantiser, the two-capacitor DAC and its swap schedules."""
