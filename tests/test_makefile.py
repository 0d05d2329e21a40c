import os
import shutil
import subprocess

import pytest

from tests.conftest import ROOT

TOOLS = ("ngspice", "signoff", "openroad", "iverilog")


def machine(tmp_path, hidden=None, pdk_root=None, flow_home=os.environ.get("FLOW_HOME")):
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
    if flow_home is None:
        environment.pop("FLOW_HOME", None)
    else:
        environment["FLOW_HOME"] = str(flow_home)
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
    ("openroad", "kit", "openroad is not on PATH"),
    ("iverilog", "kit", "iverilog is not on PATH"),
])
def test_missing_part_of_the_machine_is_named(tmp_path, hidden, kit, message):
    pdk_root = {None: None, "nokit": tmp_path, "kit": os.environ["PDK_ROOT"]}[kit]
    run = machine(tmp_path, hidden, pdk_root)
    assert run.returncode != 0
    assert message in run.stderr


@pytest.mark.parametrize("flow_home", [None, "empty"])
def test_missing_orfs_is_named(tmp_path, flow_home):
    folder = tmp_path / "flow"
    folder.mkdir()
    run = machine(tmp_path, pdk_root=os.environ["PDK_ROOT"], flow_home=folder if flow_home else None)
    assert run.returncode != 0
    assert "holds no OpenROAD-flow-scripts" in run.stderr


def planned(target):
    run = subprocess.run([shutil.which("make"), "--no-print-directory", "-n", "-B", target], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return run.stdout


def test_make_routes_the_sampler_and_no_adder_block():
    commands = planned("all")
    assert "WORK_HOME=" + str(ROOT / "build" / "blocks" / "work" / "sampler") in commands
    assert "rca16" not in commands


def test_make_blocks_routes_both_adder_blocks():
    commands = planned("blocks")
    for block in ("rca16_cmos28", "rca16_kit"):
        assert "WORK_HOME=" + str(ROOT / "build" / "blocks" / "work" / block) in commands
    assert "qugdi.blocks figures build/blocks/rca16_cmos28 build/blocks/rca16_kit" in commands
    assert "qugdi.blocks rca qugdi_fa_cmos28_1 --name rca16_cmos28 --out build/blocks/netlists/rca16_cmos28.v" in commands
    assert "qugdi.blocks rca kit --name rca16_kit --out build/blocks/netlists/rca16_kit.v" in commands


def test_make_study_writes_each_adder_schematic_from_every_instance_and_prints_the_chains():
    commands = planned("study")
    for block in ("rca16_cmos28", "rca16_kit"):
        assert f"QUGDI_ODB=build/blocks/{block}/6_final.odb QUGDI_NETLIST=build/blocks/{block}/instances.v" in commands
        assert f"qugdi.schematic build/blocks/{block}/instances.v" in commands
        assert f"--out build/blocks/{block}/{block}.cdl" in commands
    assert commands.index("signoff run signoff/qugdi_study.toml") > commands.index("qugdi.schematic")
    assert "--chain qugdi_fa_cmos28_1 cmos28_toggle rca16_cmos28_toggle" in commands
    assert "--chain kit kit_toggle rca16_kit_toggle" in commands
