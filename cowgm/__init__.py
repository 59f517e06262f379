"""Sizing and layout of subthreshold gm-C filters on sky130A."""

import os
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


def write_files(texts):
    """Write each {path: text} through a temporary file, renaming them only once every one is written."""
    temporaries = {}
    try:
        for path, words in texts.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            temporaries[path] = path.with_name(f".{path.name}.{os.getpid()}.tmp")
            temporaries[path].write_text(words, newline="\n")
        for path, temporary in temporaries.items():
            os.replace(temporary, path)
    except OSError as error:
        raise CowgmError(f"cannot write {path}: {error}") from None
    finally:
        for temporary in temporaries.values():
            temporary.unlink(missing_ok=True)
