"""Views of a cell that other tools read besides its GDS: the LEF abstract (lef.py)."""
