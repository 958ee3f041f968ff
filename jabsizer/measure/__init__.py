"""Figures from waveforms and sweeps"""
