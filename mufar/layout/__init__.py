"""Stick compiler and row template."""
