import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELL = "qugdi_fa_cmos28_1"


@pytest.fixture
def sources(tmp_path):
    """A copy of the 28T cell's sources and the rule table, to be damaged by a test."""
    shutil.copytree(ROOT / "cells" / CELL, tmp_path / "cells" / CELL)
    shutil.copy(ROOT / "tech" / "sg13g2_rules.toml", tmp_path / "rules.toml")
    return tmp_path


def replace_line(path, old, new):
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))
    return 1 + text[: text.index(old)].count("\n")
