"""Edge-by-edge model of the Nilpace loop."""
