"""sr16 characteriser"""

from pathlib import Path


class CharError(Exception):
    """A cell that can't be characterised, or a run whose results can't be trusted"""


def read_text(path, what):
    """Text of PATH, or CharError naming the file and WHAT it should hold"""
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise CharError(f"{path}: can't read the {what}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CharError(f"{path}: the {what} is not text") from None
