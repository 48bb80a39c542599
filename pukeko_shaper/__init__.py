"""Sizing tool for switched-capacitor switched-resistor feedback DACs."""

__version__ = "0.1.0"
