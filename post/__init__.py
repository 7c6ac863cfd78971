"""Measurements of the nenreg testbenches, run by the sign-off tool after each deck."""
