"""Rancap behavioural model."""
