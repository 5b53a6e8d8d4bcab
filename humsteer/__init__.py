# ----------------------------------------------------------------------------
# __init__.py  Humsteer measurement and model package
# ----------------------------------------------------------------------------
"""Measurement code for the Humsteer benches."""
