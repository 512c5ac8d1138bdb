"""Layout primitives for the thick-oxide devices of IHP SG13G2."""
