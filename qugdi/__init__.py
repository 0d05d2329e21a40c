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


def whole(value, scale, unit):
    """A number from a source times a scale, in whole nm or nm2; ValueError says what is wrong.

    TOML reads nan, inf and integers of any size, and a long CDL size reads as inf, so the
    product can be nan or inf or overflow a float."""
    try:
        product = float(value) * scale
    except OverflowError:
        product = math.inf
    if not math.isfinite(product):
        raise ValueError(f"is not a finite number of {unit}")
    if abs(product - round(product)) > 1e-6:
        raise ValueError("is finer than 1 nm")
    return int(round(product))
