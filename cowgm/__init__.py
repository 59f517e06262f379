"""Sizing and layout of subthreshold gm-C filters on sky130A."""

__version__ = "0.1.0"


class CowgmError(Exception):
    """An input or a run that the tool refuses, with a message for the user."""
