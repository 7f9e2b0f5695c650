"""Delay line measurements, trim and model."""
