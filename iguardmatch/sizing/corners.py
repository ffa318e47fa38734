"""Comparator sign-off corners"""

import tomllib
from pathlib import Path
from typing import NamedTuple

LIMITS = Path(__file__).resolve().parents[2] / "signoff" / "comparator.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
KEYS = ("name", "process", "vdd", "temp")


class CornerError(Exception):
    """The limits file is missing, has no corners, or holds a corner this code cannot use."""


class Corner(NamedTuple):
    name: str
    process: str
    vdd: float
    temp: float


def load(path=LIMITS):
    """The [[corner]] entries of a limits file, in file order."""
    path = Path(path)
    try:
        with path.open("rb") as stream:
            limits = tomllib.load(stream)
    except FileNotFoundError:
        raise CornerError(f"{path}: no such limits file") from None
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise CornerError(f"{path}: cannot read the limits file: {err}") from None

    entries = limits.get("corner")
    if not entries:
        raise CornerError(f"{path}: no [[corner]] entries")
    if not isinstance(entries, list):
        raise CornerError(f"{path}: corner must be an array of tables ([[corner]])")

    corners = []
    for number, entry in enumerate(entries, start=1):
        label = f"{path}: corner {number}"
        if not isinstance(entry, dict):
            raise CornerError(f"{label} is not a table")
        if isinstance(entry.get("name"), str):
            label += f" ({entry['name']})"

        # Check each key and its type
        missing = [key for key in KEYS if key not in entry]
        if missing:
            raise CornerError(f"{label} lacks {', '.join(missing)}")
        name, process = entry["name"], entry["process"]
        if not isinstance(name, str) or not name:
            raise CornerError(f"{label}: name must be a non-empty string")
        if process not in PROCESSES:
            raise CornerError(f"{label}: unknown process {process!r}; "
                              f"the kit's sections are {', '.join(PROCESSES)}")
        for key in ("vdd", "temp"):
            value = entry[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise CornerError(f"{label}: {key} is not a number: {value!r}")

        corners.append(Corner(name, process, entry["vdd"], entry["temp"]))

    # Refuse a name given twice
    names = [corner.name for corner in corners]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise CornerError(f"{path}: corner names given twice: {', '.join(twice)}")
    return corners


def named(name, path=LIMITS):
    """The corner of that name in a limits file"""
    found = [corner for corner in load(path) if corner.name == name]
    if not found:
        raise CornerError(f"no corner {name} in the specification")
    return found[0]
