"""Texel-Gain Python: measurements (measure), the production trim bench (trim), ngspice runs (spice)."""
