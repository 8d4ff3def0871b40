"""Measurements on the modulator's simulation output."""
