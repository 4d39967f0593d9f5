"""Sizing, layout and sign-off of an X-band test source on IHP SG13G2."""

__version__ = "0.1.0"
