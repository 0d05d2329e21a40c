import math
import re
import tomllib
from pathlib import Path


class InputError(Exception):
    """A source file (rule table, CDL, plan) that cannot be used as it stands."""


def where(path, line):
    return f"{path}:{line}" if line else f"{path}"


def read_toml(path, what):
    """Text and table of a TOML source; an unreadable or garbled file names its line."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"{path}: cannot read the {what} ({error.strerror})") from None
    try:
        return text, tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        match = re.search(r"line (\d+)", str(error))
        raise InputError(f"{where(path, match and match.group(1))}: not TOML: {error}") from None


def line_of(text, key, after=0):
    """Line number of a key, bare or quoted, at or after a given line; 0 if it is absent."""
    pattern = re.compile(r'^\s*"?' + re.escape(key) + r'"?\s*=')
    for number, line in enumerate(text.splitlines(), 1):
        if number > after and pattern.match(line):
            return number
    return 0


def scaled(value, scale):
    """A number from a source times a scale; None if the product is not finite.

    TOML reads nan, inf and integers of any size, and a long CDL size reads as inf, so the
    product can be nan or inf or overflow a float."""
    try:
        product = float(value) * scale
    except OverflowError:
        return None
    return product if math.isfinite(product) else None
