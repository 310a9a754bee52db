"""Measurements on haysplit transistor runs."""
