"""Measurements of the baobab-vref benches."""
