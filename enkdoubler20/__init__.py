"""Measurement code for the enkdoubler20 testbench post-processors."""

from . import phase, settle, spectrum, trim, waveform

__all__ = ["phase", "settle", "spectrum", "trim", "waveform"]
