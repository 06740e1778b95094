"""Dromo: layout generators and schematic writers for SKY130 analog blocks."""
