"""Measurements, trim search and plots for the Weytail channel."""
