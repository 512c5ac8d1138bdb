"""Figures computed from what a testbench writes, printed as "name = value" for signoff."""
