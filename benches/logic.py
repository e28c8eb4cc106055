"""Logic bench: the named cases of rx_logic around the link model in cocotb, and the reset test in Icarus."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from caulix import cosim
from caulix.model import Blocks

CASES = cosim.ROOT / "benches" / "logic" / "test_cases.py"
RESET_TEST = cosim.ROOT / "benches" / "logic" / "tb_reset.sv"
JOBS = 3
FIGURE = re.compile(r"^(\w+) = (-?\d+)\s*$", re.MULTILINE)


def case_names(every):
    """The cases run in CI, or with every, the whole grid."""
    sys.path.insert(0, str(CASES.parent))
    import test_cases
    return list(test_cases.CASES if every else test_cases.CI_CASES)


def reset_test(folder, sources=None):
    """Compile and run the reset test; its unknown output bits and the WCLK cycles checked."""
    cosim.check_tools()
    image = folder / "reset.vvp"
    log = folder / "reset.log"
    if sources is None:
        sources = [source for source in cosim.logic_sources() if source != cosim.WRAPPER]
    sources = [str(source) for source in sources]
    with open(log, "w") as output:
        for command in (["iverilog", "-g2012", "-o", str(image), "-s", "tb_reset", *sources, str(RESET_TEST)],
                        ["vvp", "-n", str(image)]):
            if subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode != 0:
                raise cosim.CosimError(f"{command[0]} failed; see {log}")
    figures = {name: int(value) for name, value in FIGURE.findall(log.read_text())}
    if "reset_unknowns" not in figures or figures.get("reset_cycles", 0) <= 0:
        raise cosim.CosimError(f"the reset test printed no count; see {log}")
    return figures["reset_unknowns"], figures["reset_cycles"]


def main(arguments):
    every = "--all" in arguments
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/dev").resolve() / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    names = case_names(every)

    # CASES AROUND THE MODEL
    results = cosim.run(CASES, folder / "cases", Blocks.design(), names, jobs=JOBS)
    failures = 0
    for name in names:
        result = results[name]
        failures += not result.passed
        verdict = "pass" if result.passed else f"FAIL ({result.message.splitlines()[0] if result.message else 'no message'})"
        print(f"{name}: {verdict}, {1e6 * result.sim_seconds:.1f} us simulated, {result.cpu_seconds:.1f} CPU s")

    # RESET TEST
    unknowns, cycles = reset_test(folder)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"failures = {failures}")
    print(f"cases = {len(results)}")
    print(f"reset_unknowns = {unknowns}")
    print(f"reset_cycles = {cycles}")
    seconds = usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime
    print(f"cpu_seconds = {seconds:.0f}")
    print(f"cpu_minutes = {seconds / 60:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except cosim.CosimError as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
