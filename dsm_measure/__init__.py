"""Measurements on ngspice wave files of the modulator benches."""
