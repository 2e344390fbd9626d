"""Layouts drawn with klayout.db on IHP SG13G2."""
