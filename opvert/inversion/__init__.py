"""Inversion: direct temperature sweeps, the detector and the prediction"""
