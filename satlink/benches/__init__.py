"""Benches of Satlink cells, run by signoff on extracted netlists."""
