"""Measurements of the SAR ADC benches."""
