"""Sizing and layout of subthreshold gm-C filters on sky130A."""

import tomllib
from pathlib import Path

__version__ = "0.1.0"


class CowgmError(Exception):
    """An input or a run that the tool refuses, with a message for the user."""


def read_toml(path, what):
    """The tables of a TOML file, or a CowgmError that names the file as what it should be."""
    path = Path(path)
    if not path.is_file():
        raise CowgmError(f"{what} {path} does not exist")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CowgmError(f"{what} {path} is not valid TOML: {error}") from None
