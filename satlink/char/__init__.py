"""Characterisation of Satlink cells."""
