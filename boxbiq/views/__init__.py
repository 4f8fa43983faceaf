"""Views of the cells for other tools."""
