"""Running ngspice decks for the command benches."""

import os
import pathlib
import re
import subprocess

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
    lines = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(name)
        if not path:
            raise SimulationError(f"{name} is not set: run the bench through signoff")
        lines.append(f".include {path}")
    return "\n".join(lines)


def run(name, body, folder=None, outputs=()):
    """Write deck NAME.sp, run it, and fail unless it ends cleanly and writes every output."""
    return run_timed(name, body, folder, outputs)[0]


def run_timed(name, body, folder=None, outputs=()):
    """As run, and also the CPU seconds that the ngspice process took."""
    folder = pathlib.Path(folder or workdir())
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
    _check(deck, log, text, process.returncode, outputs)
    return text, usage.ru_utime + usage.ru_stime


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
