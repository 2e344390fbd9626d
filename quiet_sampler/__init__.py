"""Sizing, views and benches of a sample-and-hold on IHP SG13G2."""

__version__ = "0.1.0"
