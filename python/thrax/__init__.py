"""Thrax measurement library: the figures that the benches' post scripts print."""
