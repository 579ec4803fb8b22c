"""Measurement code and behavioural model of the adc10 converter."""
