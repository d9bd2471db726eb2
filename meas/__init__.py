"""Measurements on bospulse simulation output."""
