"""Measurement library of klaxon-quench: raw files, waveform edges, figures."""
