"""Studies and the datasheet of the filter cell."""
