"""Behavioural model and measurements of the Yards modulator."""
