"""Sizing of small thermal monitors on SKY130."""
