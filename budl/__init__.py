"""Budl: a transistor-netlist-to-layout synthesiser and standard-cell library for IHP SG13G2."""
__version__ = "0.1.0"
