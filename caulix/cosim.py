"""Cocotb tests of the logic in Icarus, with the link model's figures handed over by files."""

import concurrent.futures
import dataclasses
import json
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS_VARIABLE = "CAULIX_COSIM_BLOCKS"
SETTINGS_VARIABLE = "CAULIX_COSIM_SETTINGS"
FIGURES_VARIABLE = "CAULIX_COSIM_FIGURES"
TOPLEVEL = "tb_logic"
WRAPPER = ROOT / "benches" / "logic" / "tb_logic.sv"
TIMESCALE = ("1ns", "1fs")
UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}


class CosimError(RuntimeError):
    """A simulation could not run, or left no result."""


@dataclasses.dataclass
class Result:
    name: str
    passed: bool
    message: str
    sim_seconds: float
    cpu_seconds: float
    figures: dict


def logic_sources():
    """The RTL of rx_logic, one module a file, and the wrapper."""
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise CosimError(f"no RTL in {ROOT / 'rtl'}")
    return sources + [WRAPPER]


def check_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CosimError(f"{tool} is not on the path")
    try:
        import cocotb_tools.runner  # noqa: F401
    except ImportError as failure:
        raise CosimError(f"cocotb is not installed: {failure}") from failure


def runner():
    from cocotb_tools.runner import get_runner
    return get_runner("icarus")


def build(folder, sources, toplevel):
    """Compile once into folder/build; every test then runs from that image."""
    check_tools()
    for source in sources:
        if not Path(source).is_file():
            raise CosimError(f"missing source {source}")
    build_folder = Path(folder) / "build"
    log = Path(folder) / "build.log"
    try:
        runner().build(sources=[str(source) for source in sources], hdl_toplevel=toplevel, build_dir=build_folder,
                       timescale=TIMESCALE, always=True, log_file=log)
    except (RuntimeError, SystemExit) as failure:
        raise CosimError(f"the build failed ({failure}); see {log}") from failure
    if not (build_folder / "sim.vvp").is_file():
        raise CosimError(f"the build left no sim.vvp; see {log}")
    return build_folder


def read_results(path, name):
    """Pass or fail, message and simulated seconds of one test from cocotb's xUnit file."""
    if not Path(path).is_file():
        raise CosimError(f"no result file {path}")
    try:
        tree = xml.etree.ElementTree.parse(path)
    except xml.etree.ElementTree.ParseError as failure:
        raise CosimError(f"unreadable result file {path}: {failure}") from failure
    found = [case for case in tree.iter("testcase") if case.get("name") == name]
    if len(found) != 1:
        raise CosimError(f"{path} holds {len(found)} results for {name}")
    case = found[0]
    problems = [element for element in case if element.tag in ("failure", "error", "skipped")]
    message = "; ".join(f"{element.tag}: {element.get('message') or (element.text or '').strip()}"
                        for element in problems)
    properties = {item.get("name"): item.get("value") for item in case.iter("property")}
    try:
        sim_seconds = float(properties["sim_time_duration"]) * UNITS[properties["sim_time_unit"]]
    except (KeyError, TypeError, ValueError) as failure:
        raise CosimError(f"{path} gives no simulated time for {name}") from failure
    return not problems, message, sim_seconds


def run_one(module, folder, build_folder, name, toplevel):
    """One test in its own process, so that its CPU time is its own."""
    test_folder = Path(folder) / name
    if test_folder.exists():
        shutil.rmtree(test_folder)
    test_folder.mkdir(parents=True)
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join([str(ROOT), environment.get("PYTHONPATH", "")]).rstrip(os.pathsep)
    command = [sys.executable, "-m", "caulix.cosim", str(module), str(build_folder), str(test_folder), name, toplevel]
    with open(test_folder / "log.txt", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu_seconds = usage.ru_utime + usage.ru_stime
    results = test_folder / "results.xml"
    if not results.is_file():
        raise CosimError(f"{name} left no result (exit code {process.returncode}); see {test_folder / 'log.txt'}")
    passed, message, sim_seconds = read_results(results, name)
    if process.returncode != 0 and passed:
        passed, message = False, f"simulator exit code {process.returncode}"
    figures_path = test_folder / f"{name}.json"
    figures = json.loads(figures_path.read_text()) if figures_path.is_file() else {}
    return Result(name, passed, message, sim_seconds, cpu_seconds, figures)


def run(module, folder, blocks, tests, settings=None, jobs=1, sources=None, toplevel=TOPLEVEL):
    """Build once, then run the named tests of a cocotb module, at most jobs at once.

    blocks is the model's Blocks (anything with to_json) or its JSON text, and
    settings a dictionary that each test reads. Returns a Result for each test by name.
    """
    module = Path(module).resolve()
    if not module.is_file():
        raise CosimError(f"no test module {module}")
    if not tests:
        raise CosimError("no tests named")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = blocks if isinstance(blocks, str) else blocks.to_json()
    (folder / "blocks.json").write_text(text)
    (folder / "settings.json").write_text(json.dumps(settings or {}, indent=1))
    build_folder = build(folder, sources or logic_sources(), toplevel)

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {name: pool.submit(run_one, module, folder, build_folder, name, toplevel) for name in tests}
        return {name: future.result() for name, future in futures.items()}


def worker(module, build_folder, test_folder, name, toplevel):
    """Inside the worker process: cocotb's runner for one test."""
    module, build_folder, test_folder = Path(module).resolve(), Path(build_folder).resolve(), Path(test_folder).resolve()
    sys.path.insert(0, str(module.parent))
    os.environ[BLOCKS_VARIABLE] = str(test_folder.parent / "blocks.json")
    os.environ[SETTINGS_VARIABLE] = str(test_folder.parent / "settings.json")
    os.environ[FIGURES_VARIABLE] = str(test_folder)
    pattern = f"^{module.stem}\\.{name}$"
    # Rewrite the asserts of test modules alone. cocotb's default of every file
    # sends scipy and matplotlib through pytest's rewriter on each start, without
    # a cache, which costs about 12 CPU seconds a test.
    rewrite = {"COCOTB_REWRITE_ASSERTION_FILES": "test_*.py"}
    runner().test(test_module=module.stem, hdl_toplevel=toplevel, hdl_toplevel_lang="verilog", build_dir=build_folder,
                  test_dir=test_folder,
                  test_filter=pattern, results_xml=str(test_folder / "results.xml"), timescale=TIMESCALE,
                  extra_env=rewrite, seed=1)


if __name__ == "__main__":
    module, build_folder, test_folder, name, toplevel = sys.argv[1:6]
    worker(module, Path(build_folder), Path(test_folder), name, toplevel)
