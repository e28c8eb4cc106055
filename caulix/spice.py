"""Running ngspice decks for the command benches."""

import os
import pathlib
import re
import shutil
import subprocess
import threading

import numpy

FAILURES = re.compile(r"(?i)\berror\b|aborted|timestep too small|singular matrix|no convergence|simulation interrupted")


class SimulationError(RuntimeError):
    """ngspice failed, or left out what the deck asked it to write."""


def workdir():
    """The folder of this run: signoff's, else a local build folder."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or "build/dev")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def header():
    """Model, corner and cell includes that every deck starts with."""
    return "\n".join(f".include {input_path(name)}" for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))


def input_path(variable):
    """The file that signoff names in VARIABLE."""
    path = os.environ.get(variable)
    if not path:
        raise SimulationError(f"{variable} is not set: run the bench through signoff")
    return path


def input_text(variable):
    """The text of the file that signoff names in VARIABLE."""
    return pathlib.Path(input_path(variable)).read_text()


def run(name, body, folder=None, outputs=()):
    """Write deck NAME.sp, run it, and fail unless it ends cleanly and writes every output."""
    return run_timed(name, body, folder, outputs)[0]


def run_timed(name, body, folder=None, outputs=()):
    """As run, and also the CPU seconds that the ngspice processes took."""
    return _run_here(name, body, pathlib.Path(folder or workdir()), outputs)


# OPERATING POINT RETRIES
# Whether ngspice finds a deck's operating point turns on its pivot threshold. The same deck that
# fails at pivrel=0.1 can converge at 0.2 or 0.05, with figures within 0.4% of each other. A deck
# whose operating point fails runs again at each of these in turn, and keeps the failed log.
PIVOTS = ("0.2", "0.05")
NO_OPERATING_POINT = re.compile(r"(?i)operating point could not be simulated|transient op failed")
RETRIED = []                # names of the decks that this process ran at another pivrel
_RETRIED_LOCK = threading.Lock()


def pivoted(body, pivot):
    """The body with pivrel set to PIVOT on every .options card."""
    lines = []
    for line in body.splitlines():
        if line.lower().startswith(".option"):
            line = re.sub(r"\s*pivrel=\S+", "", line) + f" pivrel={pivot}"
        lines.append(line)
    if not any(line.lower().startswith(".option") for line in lines):
        lines.append(f".options pivrel={pivot}")
    return "\n".join(lines)


def _run_here(name, body, folder, outputs):
    try:
        return _run_once(name, body, folder, outputs)
    except SimulationError as failure:
        log = folder / f"{name}.log"
        if not log.is_file() or not NO_OPERATING_POINT.search(log.read_text()):
            raise
        first = failure
    shutil.copyfile(log, folder / f"{name}.failed.log")
    spent = 0.0
    for pivot in PIVOTS:
        try:
            text, cpu = _run_once(name, pivoted(body, pivot), folder, outputs)
        except SimulationError as failure:
            spent += getattr(failure, "cpu", 0.0)
            continue
        with _RETRIED_LOCK:
            RETRIED.append(f"{name} at pivrel={pivot}")
        return text, cpu + spent + getattr(first, "cpu", 0.0)
    raise SimulationError(f"{first}, and again at pivrel {' and '.join(PIVOTS)}")


def _run_once(name, body, folder, outputs):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(f"{name}\n{header()}\n{body}\n.end\n")
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    # Reap the process here rather than in subprocess, so that its own resource usage is read
    # even while other threads run decks of their own.
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text()
    cpu = usage.ru_utime + usage.ru_stime
    try:
        _check(deck, log, text, process.returncode, outputs)
    except SimulationError as failure:
        failure.cpu = cpu
        raise
    return text, cpu


def _check(deck, log, text, code, outputs):
    failed = [line for line in text.splitlines() if FAILURES.search(line) and "warning" not in line.lower()]
    if code != 0 or failed:
        raise SimulationError(f"{deck}: ngspice failed ({failed[:3] or code}); see {log}")
    for output in outputs:
        path = deck.parent / output
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"{deck}: ngspice wrote no {output}; see {log}")


def table(path):
    """Columns of a wrdata file: time (or frequency) and one column per vector."""
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[0] < 2:
        raise SimulationError(f"{path} holds fewer than two points")
    return data


def operating_point(text):
    """Node voltages of the initial transient solution that ngspice printed in batch mode."""
    found = {}
    inside = False
    for line in text.splitlines():
        if line.startswith("Initial Transient Solution"):
            inside = True
            continue
        if inside:
            words = line.split()
            if len(words) != 2 or words[0] in ("Node", "----"):
                if found and not words:
                    break
                continue
            name, value = words
            if "#" not in name:
                try:
                    found[name] = float(value)
                except ValueError:
                    continue
    return found


def nodeset(voltages):
    """A .nodeset card that starts the next operating point from these voltages."""
    if not voltages:
        return ""
    items = [f"v({name})={value:.6g}" for name, value in voltages.items()]
    return "\n".join(".nodeset " + " ".join(items[start:start + 8]) for start in range(0, len(items), 8))
