"""Measurements on ngspice waveforms of the Waitune modulator."""
