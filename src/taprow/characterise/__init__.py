"""Characterisation engine."""
