"""Measurements on OLOSH simulation results."""
