"""Raw file reader

Waveforms are read by spicelib's RawRead, which reads ngspice 45 binary and ascii raw files alike.
The header is checked here as well, because RawRead accepts an empty file and a variable count
that disagrees with the variable list.
"""

import re
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.raw.raw_classes import SpiceReadException

from . import Error


class RawFileError(Error):
    """A raw file that is missing, garbled or truncated, or lacks a vector."""


def _header(path):
    with path.open("rb") as stream:
        head = stream.read(65536).decode("latin-1")
    marker = re.search(r"^(Binary|Values):[ \t]*\r?$", head, flags=re.MULTILINE)
    if not marker:
        raise RawFileError(f"{path}: no 'Binary:' or 'Values:' line, so this is no ngspice raw file")
    return head[:marker.start()]


def _count(header, key, path):
    found = re.findall(rf"^{re.escape(key)}:\s*(\S+)\s*$", header, flags=re.MULTILINE)
    if len(found) != 1 or not found[0].isdigit():
        raise RawFileError(f"{path}: header line '{key}' is missing or unreadable")
    return int(found[0])


def read(path):
    """Return {vector name: array} for the one plot in an ngspice raw file."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")

    # Check the header before trusting the reader
    header = _header(path)
    variables = _count(header, "No. Variables", path)
    points = _count(header, "No. Points", path)
    if header.count("Plotname:") != 1:
        raise RawFileError(f"{path}: expected exactly one plot in the header")
    if points < 2:
        raise RawFileError(f"{path}: {points} points, too few for a waveform")

    # Read the data
    try:
        raw = RawRead(str(path), dialect="ngspice", verbose=False)
        if raw.get_nr_plots() != 1:
            raise RawFileError(f"{path}: holds {raw.get_nr_plots()} plots, write one analysis a file")
        names = raw.get_trace_names()
        waves = {name: np.asarray(raw.get_trace(name).get_wave(), dtype=float) for name in names}
    except (SpiceReadException, KeyError, ValueError, IndexError, UnicodeDecodeError) as error:
        raise RawFileError(f"{path}: unreadable ({type(error).__name__}: {error})") from error

    # Cross-check the data against the header
    if len(waves) != variables:
        raise RawFileError(f"{path}: header lists {variables} variables, {len(waves)} were read")
    for name, wave in waves.items():
        if len(wave) != points:
            raise RawFileError(f"{path}: vector {name} has {len(wave)} of {points} points")
        if not np.all(np.isfinite(wave)):
            raise RawFileError(f"{path}: vector {name} holds NaN or infinite values")
    return waves


def _aliases(name):
    name = name.strip().lower()
    yield name
    inner = re.fullmatch(r"v\((.+)\)", name)
    if inner:
        yield inner.group(1)
    else:
        yield f"v({name})"
    current = re.fullmatch(r"i\((.+)\)", name)
    if current:
        yield f"{current.group(1)}#branch"


def vector(waves, name):
    """Look up one vector by name, taking v(node) and node, i(source) and source#branch as one."""
    lowered = {key.lower(): key for key in waves}
    for alias in _aliases(name):
        if alias in lowered:
            return waves[lowered[alias]]
    known = ", ".join(sorted(waves))
    raise RawFileError(f"no vector {name} in the raw file (it holds {known})")
