"""Measurements and benches of the Nilpace PLL."""
