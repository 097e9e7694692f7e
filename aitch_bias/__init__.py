"""Sizing and layout of a 24 GHz cascode PA driver on IHP SG13G2."""

__version__ = "0.1.0"
