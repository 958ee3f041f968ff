"""ngspice runner and raw-file reader"""

import os
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ngspice's sky130 set-up (the kit's spinit), and one thread a run.
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

# A log line that matches one of these fails the run, whatever ngspice's exit code says.
FAILURE = re.compile(
    r"error|warning from checkvalid|not available|no such|aborted|singular|"
    r"timestep too small|iteration limit|could not find|unknown|too many|cannot|can't",
    re.IGNORECASE,
)

HEADER_KEYS = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points", "Variables")

_count_lock = threading.Lock()
_runs = 0


class SimError(Exception):
    """An ngspice run that failed or wrote something that cannot be read."""


def cores() -> int:
    """The cores this process may run on, as `nproc` counts them."""
    return len(os.sched_getaffinity(0))


def runs() -> int:
    """How many ngspice processes this Python process has started."""
    return _runs


def run(deck: str, folder: Path, executable: str = "ngspice") -> str:
    """Run `deck` in batch mode in `folder` and return its log; an earlier run's files there go first."""
    global _runs
    if shutil.which(executable) is None:
        raise SimError(f"ngspice executable {executable!r} is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*folder.glob("*.raw"), folder / "deck.sp", folder / "ngspice.log"]:
        stale.unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    with _count_lock:
        _runs += 1
    env = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run(
        [executable, "-b", "deck.sp"],
        cwd=folder,
        env=env,
        stdin=subprocess.DEVNULL,
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
    )
    log = done.stdout
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0:
        raise SimError(f"ngspice exited with {done.returncode} in {folder} (see ngspice.log)")
    for line in log.splitlines():
        if FAILURE.search(line):
            raise SimError(f"ngspice in {folder}: {line.strip()}")
    return log


@dataclass(frozen=True)
class Plot:
    name: str
    variables: tuple[str, ...]
    data: np.ndarray  # points x variables

    def __getitem__(self, variable: str) -> np.ndarray:
        try:
            return self.data[:, self.variables.index(variable)]
        except ValueError:
            raise SimError(f"plot {self.name!r} has no vector {variable!r}") from None


def read_raw(path: Path) -> list[Plot]:
    """Every plot of a binary, real-valued ngspice raw file; a fault names the file."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as err:
        raise SimError(f"{path}: cannot read: {err.strerror}") from err
    plots = []
    at = 0
    while at < len(blob):
        plot, at = _read_plot(path, blob, at)
        plots.append(plot)
    if not plots:
        raise SimError(f"{path}: holds no plot")
    return plots


def _read_plot(path: Path, blob: bytes, at: int) -> tuple[Plot, int]:
    def fail(problem):
        raise SimError(f"{path}: byte {at}: {problem}")

    header = {}
    variables = []
    while True:
        end = blob.find(b"\n", at)
        if end < 0:
            fail("header ends before 'Binary:'")
        line = blob[at:end].decode("ascii", errors="replace")
        at = end + 1
        if line == "Binary:":
            break
        if line.startswith("\t"):
            fields = line.split()
            if "Variables" not in header or len(fields) < 3 or fields[0] != str(len(variables)):
                fail(f"unreadable variable line {line!r}")
            name = fields[1]
            # ngspice wraps a device quantity of unit V or A as v(@...) or i(@...).
            if name[:3] in ("v(@", "i(@") and name.endswith(")"):
                name = name[2:-1]
            variables.append(name)
            continue
        key, colon, value = line.partition(":")
        if not colon or key not in HEADER_KEYS:
            fail(f"unreadable header line {line!r}")
        header[key] = value.strip()

    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            fail(f"header has no {key!r}")
    if header["Flags"] != "real":
        fail(f"flags {header['Flags']!r}: only real plots are read")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except ValueError:
        fail("variable or point count is not a number")
    if count != len(variables) or count < 1 or points < 1:
        fail(f"{len(variables)} variables listed, header says {count}, with {points} points")
    size = 8 * count * points
    if at + size > len(blob):
        fail(f"data cut short: {len(blob) - at} bytes of {size}")
    data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=at).reshape(points, count)
    bad = ~np.isfinite(data)
    if bad.any():
        point, column = map(int, np.argwhere(bad)[0])
        fail(f"{variables[column]} is {data[point, column]} at point {point}")
    return Plot(header["Plotname"], tuple(variables), data.copy()), at + size


_PRINT = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def read_prints(log: str, names: list[str]) -> dict[str, float]:
    """The `name = number` lines of a log for every name asked; a missing or unparsed one fails."""
    found = {}
    for line in log.splitlines():
        match = _PRINT.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise SimError(f"unparsed value in {line.strip()!r}") from None
            if not np.isfinite(value):
                raise SimError(f"{match.group(1)} is {match.group(2)}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimError(f"ngspice printed no {', '.join(missing)}")
    return found
