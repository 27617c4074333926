"""Compact, matched analog primitives on SKY130 1.8 V devices, drawn with Magic"""

__version__ = "0.1.0"
