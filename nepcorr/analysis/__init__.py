"""Measurements on simulated waveforms"""
