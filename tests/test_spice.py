import re

import pytest

from qugdi import InputError
from qugdi.spice import MARKER, Spice, SpiceError, read_columns, work_folder
from tests.conftest import ROOT

CASES = ROOT / "tests" / "cases"
TOOL = "qugdi.characterise"


def test_columns_of_three_time_points_are_read():
    times, rising, falling = read_columns(CASES / "spice_three_points.txt", 2)
    assert times == [0.0, 1e-12, 2e-12]
    assert rising == [0.0, 0.6, 1.2]
    assert falling == [1.2, 0.6, 0.0]


def test_columns_of_two_time_points_are_refused():
    path = CASES / "spice_two_points.txt"
    with pytest.raises(SpiceError, match=re.escape(f"{path}: holds 2 time points")):
        read_columns(path, 2)


def test_work_folder_with_a_file_of_another_is_refused(tmp_path):
    folder = tmp_path / "checkout"
    folder.mkdir()
    (folder / "notes.txt").write_text("kept\n")
    with pytest.raises(InputError, match=re.escape(f"work folder {folder}: holds files that {TOOL} did not make")):
        with work_folder(folder, TOOL):
            pass
    assert (folder / "notes.txt").read_text() == "kept\n"
    assert not (folder / MARKER).exists()


def test_work_folder_of_the_tool_is_emptied_but_for_its_marker(tmp_path):
    folder = tmp_path / "work"
    folder.mkdir()
    (folder / MARKER).write_text(f"{TOOL}\n")
    (folder / "worker0").mkdir()
    (folder / "worker0" / "wave.txt").write_text("0 0\n")
    (folder / "deck.sp").write_text("* left by the last run\n")
    with work_folder(folder, TOOL) as work:
        assert work == folder
        assert [path.name for path in folder.iterdir()] == [MARKER]
    assert (folder / MARKER).read_text() == f"{TOOL}\n"


def test_work_folder_empty_is_taken_and_marked(tmp_path):
    folder = tmp_path / "empty"
    folder.mkdir()
    with work_folder(folder, TOOL):
        assert [path.name for path in folder.iterdir()] == [MARKER]
    assert (folder / MARKER).read_text() == f"{TOOL}\n"


def test_work_folder_with_missing_parents_is_made(tmp_path):
    folder = tmp_path / "one" / "two" / "work"
    with work_folder(folder, TOOL):
        assert [path.name for path in folder.iterdir()] == [MARKER]
    assert (folder / MARKER).read_text() == f"{TOOL}\n"


# flock locks belong to an open file description, and each claim opens the marker anew, so a
# second claim in the same process meets the first one's lock
def test_work_folder_held_is_refused_and_free_once_let_go(tmp_path):
    folder = tmp_path / "work"
    with work_folder(folder, TOOL):
        (folder / "worker0").mkdir()
        with pytest.raises(InputError, match=re.escape(f"work folder {folder}: another run of {TOOL} holds it")):
            with work_folder(folder, TOOL):
                pass
        assert (folder / "worker0").is_dir()
    with work_folder(folder, TOOL):
        assert [path.name for path in folder.iterdir()] == [MARKER]


def test_work_folder_that_is_a_file_is_refused(tmp_path):
    path = tmp_path / "work"
    path.write_text("kept\n")
    with pytest.raises(InputError, match=re.escape(f"work folder {path}: not a folder")):
        with work_folder(path, TOOL):
            pass
    assert path.read_text() == "kept\n"


def test_work_folder_of_another_tool_is_refused(tmp_path):
    folder = tmp_path / "work"
    folder.mkdir()
    (folder / MARKER).write_text("qugdi.toggle\n")
    (folder / "wave.txt").write_text("0 0\n")
    with pytest.raises(InputError, match=re.escape(f"work folder {folder}: made by qugdi.toggle, not {TOOL}")):
        with work_folder(folder, TOOL):
            pass
    assert (folder / MARKER).read_text() == "qugdi.toggle\n"
    assert (folder / "wave.txt").read_text() == "0 0\n"


def test_work_folder_removes_links_and_keeps_what_they_name(tmp_path):
    kept = tmp_path / "kept"
    kept.mkdir()
    (kept / "netlist.spice").write_text("* kept\n")
    folder = tmp_path / "work"
    folder.mkdir()
    (folder / MARKER).write_text(f"{TOOL}\n")
    (folder / "to_folder").symlink_to(kept, target_is_directory=True)
    (folder / "to_file").symlink_to(kept / "netlist.spice")
    with work_folder(folder, TOOL):
        assert [path.name for path in folder.iterdir()] == [MARKER]
    assert (kept / "netlist.spice").read_text() == "* kept\n"


# ngspice -p echoes each command line after its prompt, so a command prints more lines than its
# echoes; count them on a first run of the same command and bound the next two runs by that count
@pytest.mark.parametrize("echoes", [1, 5])
def test_spice_lines_to_the_bound(tmp_path, echoes):
    spice = Spice(tmp_path / "worker0")
    try:
        spice.command("echo ready")
        lines = ["echo line"] * echoes
        said = spice.command(*lines)
        assert [line for line in said if line.strip() == "line"] == ["line\n"] * echoes, said
        most = len(said)

        spice.most_lines = most
        assert len(spice.command(*lines)) == most

        spice.most_lines = most - 1
        with pytest.raises(SpiceError, match=re.escape(f"printed more than {most - 1} lines")):
            spice.command(*lines)
    finally:
        spice.close()


def test_work_folder_whose_marker_is_a_link_is_refused(tmp_path):
    target = tmp_path / "elsewhere.txt"
    target.write_text("")
    folder = tmp_path / "work"
    folder.mkdir()
    (folder / MARKER).symlink_to(target)
    with pytest.raises(InputError, match=re.escape(f"work folder {folder}: holds files that {TOOL} did not make")):
        with work_folder(folder, TOOL):
            pass
    assert target.read_text() == ""


def test_work_folder_with_an_empty_marker_is_taken_only_when_empty(tmp_path):
    folder = tmp_path / "work"
    folder.mkdir()
    (folder / MARKER).write_text("")
    (folder / "notes.txt").write_text("kept\n")
    with pytest.raises(InputError, match=re.escape(f"work folder {folder}: holds files that {TOOL} did not make")):
        with work_folder(folder, TOOL):
            pass
    assert (folder / "notes.txt").read_text() == "kept\n"

    (folder / "notes.txt").unlink()
    with work_folder(folder, TOOL):
        assert [path.name for path in folder.iterdir()] == [MARKER]
    assert (folder / MARKER).read_text() == f"{TOOL}\n"


# the first command's echo names an error and ngspice's answer does not. ngspice's answer to the
# second names one, and it prints the next command's output after a prompt with no echo
def test_spice_errors_come_from_ngspice_and_not_from_the_echo(tmp_path):
    spice = Spice(tmp_path / "worker0")
    try:
        spice.command("echo ready")
        said = spice.command("let errorless = 1")
        assert any("errorless" in line for line in said), said
        with pytest.raises(SpiceError, match=re.escape("ngspice: Simulation interrupted due to error! "
                                                       "(after source no_such_deck.sp)")):
            spice.command("source no_such_deck.sp")
        assert spice.command("echo again") == ["again\n"]
    finally:
        spice.close()
