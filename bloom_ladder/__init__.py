"""Palmo switched-charge low-pass filters on SKY130."""
