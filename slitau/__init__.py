"""Slitau capacitance-to-pulse-width front end: bench tools."""
