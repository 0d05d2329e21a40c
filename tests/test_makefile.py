import os
import shutil
import subprocess

import pytest

from tests.conftest import ROOT

TOOLS = ("ngspice", "signoff")


def machine(tmp_path, hidden=None, pdk_root=None):
    """make machine with a PATH that holds only the tools it looks for, less one."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for tool in TOOLS:
        found = shutil.which(tool)
        assert found, f"{tool} is not on PATH"
        if tool != hidden:
            (folder / tool).symlink_to(found)
    environment = dict(os.environ, PATH=str(folder))
    if pdk_root is None:
        environment.pop("PDK_ROOT", None)
    else:
        environment["PDK_ROOT"] = str(pdk_root)
    return subprocess.run([shutil.which("make"), "--no-print-directory", "machine"], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def test_machine_with_everything_passes(tmp_path):
    run = machine(tmp_path, pdk_root=os.environ["PDK_ROOT"])
    assert run.returncode == 0, run.stderr


@pytest.mark.parametrize("hidden, kit, message", [
    (None, None, "PDK_ROOT is not set"),
    (None, "nokit", "holds no ihp-sg13g2"),
    ("ngspice", "kit", "ngspice is not on PATH"),
    ("signoff", "kit", "signoff is not on PATH"),
])
def test_missing_part_of_the_machine_is_named(tmp_path, hidden, kit, message):
    pdk_root = {None: None, "nokit": tmp_path, "kit": os.environ["PDK_ROOT"]}[kit]
    run = machine(tmp_path, hidden, pdk_root)
    assert run.returncode != 0
    assert message in run.stderr
