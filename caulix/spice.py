"""Running ngspice decks for the command benches."""

import fcntl
import hashlib
import os
import pathlib
import re
import shutil
import subprocess
import threading

import numpy

from caulix import mismatch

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
    """As run, and also the CPU seconds that the ngspice process took: zero for a deck that
    another bench of the same sign-off run has already run."""
    folder = pathlib.Path(folder or workdir())
    store = shared_folder()
    if store is None:
        return _run_here(name, body, folder, outputs)
    key = deck_key(name, body)
    store.mkdir(parents=True, exist_ok=True)
    kept = store / key
    # Hold the deck's lock while it runs, so that a second bench waits for it rather than
    # running it too. A bench that fails leaves no copy, and the next one runs the deck itself.
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (kept / "done").is_file():
            for file in [f"{name}.sp", f"{name}.log", *outputs]:
                if not (kept / file).is_file():
                    raise SimulationError(f"the shared copy of {name} in {kept} has no {file}")
                _place(kept / file, folder / file)
            text = (folder / f"{name}.log").read_text()
            _check(folder / f"{name}.sp", folder / f"{name}.log", text, 0, outputs)
            with _SHARED_LOCK:
                SHARED.append(name)
            return text, 0.0
        text, cpu = _run_here(name, body, folder, outputs)
        kept.mkdir(exist_ok=True)
        for file in [f"{name}.sp", f"{name}.log", *outputs]:
            _place(folder / file, kept / file)
        (kept / "done").write_text(f"{cpu:.3f}\n")
    return text, cpu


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


# SHARED DECKS
# Benches of one sign-off run at one corner run some decks that are the same to the byte: the
# trim and pd benches calibrate the same seeds, and the lane and model benches measure the same
# blocks. The first bench to reach such a deck runs it, and the others copy its log and outputs.
SHARED = []                 # names of the decks that this process copied rather than ran
_SHARED_LOCK = threading.Lock()


def shared_folder():
    """The folder that the benches of this sign-off run share at this corner, or None outside a
    whole run's layout (ROOT/spec/BENCH/CORNER).

    A planted fault's run (ROOT/faults/NAME/run) shares the whole run's folder, where the decks
    that never reach the patched cell are already kept.
    """
    folder, corner = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_CORNER")
    if not folder or not corner:
        return None
    path = pathlib.Path(folder).resolve()
    if path.name != corner or path.parent.parent.name != "spec":
        return None
    root = path.parents[2]
    if root.name == "run" and root.parent.parent.name == "faults":
        root = root.parents[2]
    return root / "shared" / corner


def deck_key(name, body):
    """A digest of all that decides a deck's result: its name and body, the corner header with
    the files that it includes read in place of their paths, and every cell of the netlist that
    the body reaches."""
    digest = hashlib.sha256()
    digest.update(f"{name}\n{body}\n".encode())
    for line in input_text("SIGNOFF_HEADER").splitlines():
        included = re.match(r'(?i)\s*\.include\s+"?([^"\s]+)"?', line)
        if included and not pathlib.Path(included.group(1)).is_file():
            raise SimulationError(f"the corner header includes {included.group(1)}, which is missing")
        digest.update(pathlib.Path(included.group(1)).read_bytes() if included else line.encode())
        digest.update(b"\n")
    netlist = input_text("SIGNOFF_NETLIST")
    digest.update("\n".join(top_level(netlist)).encode())
    cells = mismatch.subcircuits(netlist)
    included = {}
    for line in top_level(body):
        words = line.split()
        if words[0].lower() == ".include":
            path = pathlib.Path(words[1].strip('"'))
            if not path.is_file():
                raise SimulationError(f"deck {name} includes {path}, which is missing")
            text = path.read_text()
            digest.update(text.encode())
            included |= mismatch.subcircuits(text)
    for cell in reached(body, cells, included):
        ports, lines = cells[cell]
        digest.update(f".subckt {cell} {' '.join(ports)}\n".encode())
        digest.update("\n".join(lines).encode())
    return digest.hexdigest()[:32]


def top_level(text):
    """Logical lines of the text outside every .subckt."""
    lines, inside = [], False
    for line in mismatch.logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword in (".subckt", ".ends"):
            inside = keyword == ".subckt"
        elif not inside:
            lines.append(line)
    return lines


def reached(body, cells, included=None):
    """Names of the netlist's cells that the body's instances reach, directly or through other
    cells, sorted. Cells that the body defines itself, or includes, are followed but not named."""
    own = (included or {}) | mismatch.subcircuits(body)
    pending = top_level(body)
    found, followed = set(), set()
    while pending:
        words = pending.pop().split()
        if words[0][0] not in "Xx":
            continue
        cell = [word for word in words[1:] if "=" not in word][-1].lower()
        if cell in followed or cell in found:
            continue
        if cell in own:
            followed.add(cell)
            pending += own[cell][1]
        elif cell in cells:
            found.add(cell)
            pending += cells[cell][1]
        else:
            raise SimulationError(f"an instance names {cell}, which neither the deck nor the netlist defines")
    return sorted(found)


def _place(source, target):
    """Target as a hard link to source, or a copy where the two lie on different file systems."""
    target.unlink(missing_ok=True)
    try:
        os.link(source, target)
    except OSError:
        shutil.copyfile(source, target)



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
