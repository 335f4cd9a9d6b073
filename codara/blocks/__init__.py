"""Circuit tables of the analog blocks."""
