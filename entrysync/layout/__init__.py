"""Placer, router and writer of entrysync slices."""
