class InputError(Exception):
    """A source file (rule table, CDL, plan) that cannot be used as it stands."""


def where(path, line):
    return f"{path}:{line}" if line else f"{path}"
