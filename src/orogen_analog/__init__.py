"""Sizing, layout and benches for 3.3 V interface circuits on SKY130."""

__version__ = "0.1.0"
