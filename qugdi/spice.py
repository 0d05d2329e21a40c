import fcntl
import os
import re
import shutil
import subprocess
from contextlib import contextmanager
from pathlib import Path

from qugdi import InputError

# the section of the kit's cornerMOSlv.lib for each process
MODELS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


# the most lines that ngspice may print for one command before its end marker, its echo of each
# command line included
LINES = 100_000

# the file that a tool writes into a work folder that it makes or takes, naming the tool
MARKER = ".qugdi_work"


class SpiceError(Exception):
    """ngspice could not run, stopped, or wrote what cannot be read."""


@contextmanager
def work_folder(path, tool):
    """A work folder of the tool's own, emptied and locked for one run.

    A folder that does not exist is made, parents too, and an empty one is taken. Either gets the
    marker. A folder that holds the marker of this tool is emptied but for the marker. Any other
    folder is refused, so that a mistyped --work never deletes what the tool did not make. The lock
    on the marker stops a second run on the same folder while the first goes on."""
    folder = Path(path)
    marker = folder / MARKER
    foreign = InputError(f"work folder {folder}: holds files that {tool} did not make; give an empty or new folder")
    if folder.exists() and not folder.is_dir():
        raise InputError(f"work folder {folder}: not a folder")
    if marker.is_symlink() or (folder.is_dir() and not marker.is_file() and any(folder.iterdir())):
        raise foreign
    try:
        folder.mkdir(parents=True, exist_ok=True)
        handle = os.open(marker, os.O_RDWR | os.O_CREAT | os.O_NOFOLLOW, 0o644)
    except OSError as error:
        raise InputError(f"work folder {folder}: cannot make it ({error.strerror})") from None
    try:
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            raise InputError(f"work folder {folder}: another run of {tool} holds it") from None

        # an empty marker is a run's that stopped before naming itself, so it proves nothing
        owner = os.pread(handle, 256, 0).decode(errors="replace").strip()
        if owner and owner != tool:
            raise InputError(f"work folder {folder}: made by {owner}, not {tool}")
        if not owner and any(entry.name != MARKER for entry in folder.iterdir()):
            raise foreign
        os.ftruncate(handle, 0)
        os.pwrite(handle, f"{tool}\n".encode(), 0)

        # empty it but for the marker, following no link
        try:
            for entry in folder.iterdir():
                if entry.name == MARKER:
                    continue
                if entry.is_dir() and not entry.is_symlink():
                    shutil.rmtree(entry)
                else:
                    entry.unlink()
        except OSError as error:
            raise InputError(f"work folder {folder}: cannot empty it ({error.strerror}: {error.filename})") from None
        yield folder
    finally:
        os.close(handle)


def crossing(times, volts, level, rising):
    """Time of the last crossing of a level in one direction, by linear interpolation; None if none."""
    found = None
    for index in range(1, len(times)):
        before, after = volts[index - 1], volts[index]
        if (before < level <= after) if rising else (before > level >= after):
            found = times[index - 1] + (level - before) * (times[index] - times[index - 1]) / (after - before)
    return found


def integral(times, values):
    return sum((times[index] - times[index - 1]) * (values[index] + values[index - 1]) / 2
               for index in range(1, len(times)))


def read_columns(path, count):
    """Columns of an ngspice wrdata file, which repeats the time before each vector."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise SpiceError(f"ngspice wrote no {path}") from None
    columns = [[] for _ in range(count + 1)]
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SpiceError(f"{path}:{number}: cannot read {line!r}") from None
        if len(values) != 2 * count:
            raise SpiceError(f"{path}:{number}: {len(values)} values, not {2 * count}")
        columns[0].append(values[0])
        for index in range(count):
            columns[index + 1].append(values[2 * index + 1])
    if len(columns[0]) < 3:
        raise SpiceError(f"{path}: holds {len(columns[0])} time points")
    return columns


class Spice:
    """One ngspice process in pipe mode, in one worker's folder, driven command by command."""

    ERROR = re.compile(r"error|timestep too small|aborted|singular matrix", re.I)

    # ngspice -p echoes each command line after its prompt, and after an error it prints the
    # prompt with no echo, so the next line of output follows the prompt; take the prompt off both
    PROMPT = re.compile(r"^ngspice \d+ -> ")

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SpiceError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
        init = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        try:
            shutil.copy(init, self.folder / ".spiceinit")
        except OSError as error:
            raise SpiceError(f"cannot copy the kit's {init} ({error.strerror})") from None
        with open(self.folder / ".spiceinit", "a") as spiceinit:
            spiceinit.write("set num_threads=1\n")
        environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=environment, text=True,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                            stderr=subprocess.STDOUT)
        except OSError as error:
            raise SpiceError(f"cannot start ngspice ({error.strerror})") from None
        self.count = 0
        self.runs = 0
        self.most_lines = LINES

    def command(self, *lines):
        self.count += 1
        marker = f"qugdi_done_{self.count}"
        try:
            self.process.stdin.write("\n".join(lines) + f"\necho {marker}\n")
            self.process.stdin.flush()
        except OSError:
            raise SpiceError("ngspice stopped taking commands") from None
        said = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SpiceError("ngspice ended during " + "; ".join(lines) + "\n" + "".join(said[-20:]))
            line = self.PROMPT.sub("", line)
            if line.strip() == marker:
                break
            said.append(line)
            if len(said) > self.most_lines:
                raise SpiceError(f"ngspice in {self.folder} printed more than {self.most_lines} lines without "
                                 f"ending " + "; ".join(lines))
        errors = [line.strip() for line in said if self.ERROR.search(line) and line.strip() not in lines]
        if errors:
            raise SpiceError("ngspice: " + "; ".join(errors[:5]) + " (after " + "; ".join(lines) + ")")
        return said

    def load(self, text, name):
        (self.folder / name).write_text(text)
        self.command(f"source {name}")

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        self.process.wait()


def ngspice_version():
    try:
        said = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except OSError as error:
        raise SpiceError(f"cannot run ngspice ({error.strerror})") from None
    match = re.search(r"ngspice-\S+", said)
    if not match:
        raise SpiceError(f"ngspice -v names no version: {said.strip()[:80]!r}")
    return match.group(0)


def workers():
    return len(os.sched_getaffinity(0))
