"""Characterisation of the gravel cells in ngspice."""
