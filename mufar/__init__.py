"""Mufar row cells for IHP SG13G2."""
