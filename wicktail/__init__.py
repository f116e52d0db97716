"""Measurements and models of the wicktail-lo synthesizer."""
