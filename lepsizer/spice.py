"""Batch ngspice runs with the IHP SG13G2 kit.

Each deck runs in its own folder beside a copy of the kit's .spiceinit, on one
thread. Results come from "name = number" lines in the log and from wrdata
files. Any sign of failure in the log raises SpiceError; a run never yields a
default number.
"""

import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lepsizer import kit

RUNS = Path(__file__).resolve().parents[1] / "build" / "runs"
TIMEOUT = 900.0
LOG_TAIL = 40

# Added to the kit's .spiceinit in every run folder
SETTINGS = """
* lepsizer run settings
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=12
"""

# ngspice reports most failures in the log and still exits with 0
FAILURES = re.compile(
    r"^\s*error|failed|undefined|not available|no such vector|simulation interrupted"
    r"|timestep too small|singular matrix|aborted",
    re.IGNORECASE | re.MULTILINE)

# ngspice's aids to an operating point that succeeded; what failed before them is no failure of the run
FALLBACK = re.compile(r"^Note: (Dynamic gmin stepping completed|True gmin stepping completed"
                      r"|spice3 gmin stepping completed|Source stepping completed|Transient op finished successfully)",
                      re.MULTILINE)

ASSIGNMENT = re.compile(r"^\s*([A-Za-z_@][\w.@\[\]()#:-]*)\s*=\s*(\S+)", re.MULTILINE)


class SpiceError(RuntimeError):
    pass


@dataclass
class Deck:
    """A netlist to run, the numbers it must print and the wrdata files it must write."""
    name: str
    text: str
    measures: tuple = ()
    outputs: tuple = ()


@dataclass
class Result:
    deck: Path
    log: str
    measures: dict = field(default_factory=dict)
    data: dict = field(default_factory=dict)
    # the operating point needed gmin stepping, source stepping or the transient fallback
    fallback: bool = False


def tail(text, lines=LOG_TAIL):
    return "\n".join(text.splitlines()[-lines:])


def failure(deck_path, reason, log):
    return SpiceError(f"{deck_path}: {reason}\n--- log tail ---\n{tail(log)}")


def log_problem(log, fallback=False):
    """The first line of the log that tells of a failure, or None.

    With fallback, what precedes the last operating point that gmin stepping,
    source stepping or the transient fallback reached is left out, as sign-off
    does with a note."""
    if fallback:
        reached = list(FALLBACK.finditer(log))
        if reached:
            log = log[reached[-1].end():]
    problem = FAILURES.search(log)
    if not problem:
        return None
    return log[log.rfind("\n", 0, problem.start()) + 1:].splitlines()[0].strip()


def parse_measures(log):
    """All "name = value" lines of a log, values kept as text."""
    return {match.group(1).lower(): match.group(2) for match in ASSIGNMENT.finditer(log)}


def read_numbers(log, names):
    """{name: float} of the named "name = value" lines of a log; ValueError names the first missing or
    unreadable one. Whether a value is finite is left to the caller."""
    found = parse_measures(log)
    numbers = {}
    for name in names:
        text = found.get(name.lower())
        if text is None:
            raise ValueError(f"{name} missing from the log")
        try:
            numbers[name] = float(text)
        except ValueError:
            raise ValueError(f"{name} = {text} is not a number") from None
    return numbers


def read_wrdata(path):
    """Columns of a wrdata file written with wr_vecnames, by vector name."""
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{path.name} holds no data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path.name} line {number}: {len(fields)} fields, header has {len(names)}")
        rows.append([float(value) for value in fields])
    values = np.array(rows)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path.name} holds a value that is not finite")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name.lower(), values[:, index])
    return columns


def prepare(deck, root):
    folder = Path(root) / deck.name
    folder.mkdir(parents=True, exist_ok=True)
    # Stale outputs of an earlier run must never pass for new ones
    for name in (*deck.outputs, f"{deck.name}.log"):
        (folder / name).unlink(missing_ok=True)
    spiceinit = kit.spiceinit().read_text() + SETTINGS
    (folder / ".spiceinit").write_text(spiceinit)
    path = folder / f"{deck.name}.sp"
    path.write_text(deck.text)
    return path


def run(deck, root=RUNS, timeout=TIMEOUT, fallback=False):
    """Run one deck in root/<deck.name>/ and return its numbers and data."""
    ngspice = kit.tool("ngspice")
    environment = kit.environment()
    environment["OMP_NUM_THREADS"] = "1"
    path = prepare(deck, root)
    log_path = path.with_suffix(".log")
    try:
        completed = subprocess.run(
            [ngspice, "-b", path.name], cwd=path.parent, env=environment,
            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            timeout=timeout, check=False)
    except subprocess.TimeoutExpired as error:
        log = (error.stdout or b"").decode(errors="replace")
        log_path.write_text(log)
        raise failure(path, f"no result within {timeout:.0f} s", log) from None
    log = completed.stdout.decode(errors="replace")
    log_path.write_text(log)
    if completed.returncode != 0:
        raise failure(path, f"ngspice exit status {completed.returncode}", log)
    line = log_problem(log, fallback)
    if line:
        raise failure(path, f"ngspice reports: {line}", log)

    # Requested numbers
    try:
        measures = read_numbers(log, deck.measures)
    except ValueError as error:
        raise failure(path, f"measure {error}", log) from None
    for name, value in measures.items():
        if not math.isfinite(value):
            raise failure(path, f"measure {name} = {value} is not finite", log)

    # Requested wrdata files
    data = {}
    for name in deck.outputs:
        output = path.parent / name
        if not output.is_file():
            raise failure(path, f"output {name} was not written", log)
        try:
            data[name] = read_wrdata(output)
        except ValueError as error:
            raise failure(path, f"output unreadable: {error}", log) from None
    return Result(path, log, measures, data, fallback and FALLBACK.search(log) is not None)


def run_all(decks, workers, root=RUNS, timeout=TIMEOUT, fallback=False):
    """Run decks with at most `workers` ngspice processes; results keep deck order."""
    if not isinstance(workers, int) or workers < 1:
        raise ValueError(f"workers must be a positive whole number, not {workers!r}")
    decks = list(decks)
    names = [deck.name for deck in decks]
    if len(set(names)) != len(names):
        raise ValueError("decks share a run folder name")
    # Kit problems are reported once, before any process starts
    kit.tool("ngspice")
    kit.spiceinit()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, deck, root, timeout, fallback) for deck in decks]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


def spice_number(value):
    """A float written for a netlist, exact to 12 digits."""
    return f"{value:.12g}"
