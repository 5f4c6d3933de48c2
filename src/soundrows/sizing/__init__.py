"""Device sizing studies of sr16"""

import tomllib
from pathlib import Path

# Documents that make studies writes, which a run does not count as changes to its commit
STUDY_OUTPUTS = ("doc/sizing.md", "doc/inv_2.md", "doc/and2_1.md", "doc/ha_1.md", "doc/circuits.md")


class SizingError(Exception):
    """A study that can't run, or a run whose figures can't be trusted"""


def read_study_file(path):
    """The settings in the TOML file PATH, and a function that gives one of its tables"""
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except OSError as error:
        raise SizingError(f"{path}: can't read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None

    def table(name):
        value = data.get(name)
        if not isinstance(value, dict):
            raise SizingError(f"{path}: no [{name}] table")
        return value

    return data, table
