"""Measurements on ngspice waveforms for the wakeful-dq benches."""

from . import bits, energy, eye, waves

__all__ = ["bits", "energy", "eye", "waves"]
