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


# Paths inside our files

PROJECT_MARKER = "pyproject.toml"


def project_root(path):
    """The nearest folder at or above path's folder that holds pyproject.toml, or None."""
    folder = Path(path).resolve().parent
    for candidate in (folder, *folder.parents):
        if (candidate / PROJECT_MARKER).is_file():
            return candidate
    return None


def resolve(value, named_by):
    """A path written inside the file named_by, as an absolute path.

    A relative path is taken from the project's root above that file (the folder that
    holds pyproject.toml), or from the file's own folder outside a project, so the
    file reads the same from any working folder.
    """
    path = Path(value)
    if path.is_absolute():
        return path
    base = project_root(named_by) or Path(named_by).resolve().parent
    return base / path


def path_text(path, written_to):
    """How a file written to written_to names path: from the project's root when both lie
    in the same project, else absolute."""
    path = Path(path).resolve()
    root = project_root(written_to)
    if root is not None:
        try:
            return path.relative_to(root).as_posix()
        except ValueError:
            pass
    return path.as_posix()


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
