"""Sizing and layout generator for a grounded FB-VDBA lossy inductor."""
