import itertools
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "gm.sp"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
ERROR = re.compile(r"^\s*(Error|ERROR)\b|error:", re.M)
VOLTS = (300, 350, 400)
CODES = range(8)
PULSES = 4
PERIOD = 250e-12


# MEASUREMENT UNDER TEST
# The PD sweeps and the ratio about VREF, cut verbatim from the bench deck: from its .control line
# up to the section that drives both trains together.
def measurement():
    text = DECK.read_text()
    first, last = ".control\n", "* PD MODE, BOTH TOGETHER\n"
    assert text.count(first) == 1 and text.count(last) == 1
    return text[text.index(first):text.index(last)] + ".endc\n"


def seconds(name):
    """A timing parameter of the deck in seconds, from its .param lines."""
    value = re.search(rf"(?m)^\.param .*\b{name}=(\d+(?:\.\d+)?)p\b", DECK.read_text())
    assert value, f"the deck sets no {name} in ps"
    return float(value[1]) * 1e-12


# STAND-IN FOR THE STAGE
# Ideal current sources at OUT in place of the stage: PULL draws a current that depends on OUT
# while fon is set, and PUSH drives a current into OUT while eon is set, one level for each
# code, switched at the deck's code slots. Each level is the pull at that OUT times one plus the
# mismatch given for that OUT and code.
PULL = "60u*(1 + 0.5*(vout - 0.35))"


def pull_amps(volts):
    return 60e-6 * (1 + 0.5 * (volts / 1000 - 0.35))


def selector(values):
    """A parameter expression that picks one value of three by the deck's vout."""
    low, middle, high = values
    return f"({low:g}*(vout<0.325) + {middle:g}*(vout>0.325)*(vout<0.375) + {high:g}*(vout>0.375))"


def netlist(mismatch, pull_scale=1.0, push_scale=1.0, source="VOUT"):
    first, slot = seconds("first"), seconds("slot")
    levels = [f"{{eon*{push_scale:g}*{PULL}*(1 + {selector([mismatch[volts][code] for volts in VOLTS])}/100)}}"
              for code in CODES]
    points = [f"0 {levels[0]}"]
    for code in CODES[1:]:
        switch = first + code * slot
        points.append(f"{switch:.6g} {levels[code - 1]} {switch + 1e-12:.6g} {levels[code]}")
    return "\n".join([
        "gm measurement stand-in",
        ".param vout=0.35 eon=1 fon=1",
        f"{source} OUT 0 {{vout}}",
        f"IPULL OUT 0 {{fon*{pull_scale:g}*{PULL}}}",
        "IPUSH 0 OUT PWL(" + "\n+ ".join(points) + ")",
        "",
    ])


def run(folder, text):
    """Figures and log of the measurement behind the stand-in."""
    deck = folder / "gm_measurement.sp"
    deck.write_text(text + measurement() + ".end\n")
    # Keep any start-up file out: the measurement must run as the deck gives it.
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60,
                            env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    log = result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = match[2]
    return figures, log


# KNOWN MISMATCH TABLES
# Code c has a spread SPREADS[c] over the three OUT values, ordered at each code by one of the
# six orders of OUT, so that the highest and the lowest fall on every OUT.
ORDERS = list(itertools.permutations(range(3)))


def table(spreads):
    mismatch = {volts: {} for volts in VOLTS}
    for code in CODES:
        offsets = (0.0, 0.4 * spreads[code], spreads[code])
        for rank, volts in zip(ORDERS[code % len(ORDERS)], VOLTS):
            mismatch[volts][code] = -14 + 4 * code + offsets[rank]
    return mismatch


RISING = [0.10 + 0.05 * code for code in CODES]
FALLING = RISING[::-1]
PEAKED = [0.2, 0.3, 0.4, 0.5, 0.9, 0.6, 0.3, 0.1]


@pytest.mark.parametrize("spreads", [RISING, FALLING, PEAKED], ids=["rising", "falling", "peaked"])
def test_ratio_spread_known_answer(tmp_path, spreads):
    mismatch = table(spreads)
    figures, log = run(tmp_path, netlist(mismatch))
    assert not ERROR.search(log), log
    for volts in VOLTS:
        pull_fc = pull_amps(volts) * PERIOD / PULSES * 1e15
        assert float(figures[f"pull_fc_out{volts}"]) == pytest.approx(pull_fc, rel=1e-4)
        for code in CODES:
            push_fc = pull_fc * (1 + mismatch[volts][code] / 100)
            assert float(figures[f"push_fc_out{volts}_code{code}"]) == pytest.approx(push_fc, rel=1e-4)
            assert float(figures[f"net_fc_out{volts}_code{code}"]) == pytest.approx(push_fc - pull_fc, abs=1e-4)
            assert float(figures[f"mismatch_pct_out{volts}_code{code}"]) == pytest.approx(mismatch[volts][code], abs=1e-3)
    for code in CODES:
        assert float(figures[f"ratio_spread_pct_code{code}"]) == pytest.approx(spreads[code], abs=1e-3)
    assert float(figures["ratio_spread_pct"]) == pytest.approx(max(spreads), abs=1e-3)


def test_ratio_spread_is_a_magnitude_whatever_the_sign_of_the_mismatch(tmp_path):
    # The mismatch falls by 0.6 points over OUT at every code: the spread is +0.6, not -0.6.
    mismatch = {volts: {code: 2.0 - 0.006 * (volts - 300) for code in CODES} for volts in VOLTS}
    figures, log = run(tmp_path, netlist(mismatch))
    assert not ERROR.search(log), log
    assert float(figures["ratio_spread_pct"]) == pytest.approx(0.6, abs=1e-3)


# FAILURES
# A missing vector, a dead path or a current of the wrong sign prints an error and no spread.
def assert_failed(figures, log):
    assert ERROR.search(log)
    assert figures.get("ratio_spread_pct") == "failed"
    assert not any(name.startswith("ratio_spread_pct_code") for name in figures)


def test_fails_without_the_output_current(tmp_path):
    assert_failed(*run(tmp_path, netlist(table(RISING), source="VSENSE")))


def test_fails_with_no_pull(tmp_path):
    assert_failed(*run(tmp_path, netlist(table(RISING), pull_scale=0)))


def test_fails_with_no_push_at_one_code(tmp_path):
    mismatch = table(RISING)
    mismatch[400][5] = -100.0
    assert_failed(*run(tmp_path, netlist(mismatch)))


def test_fails_with_currents_of_the_wrong_sign(tmp_path):
    assert_failed(*run(tmp_path, netlist(table(RISING), pull_scale=-1, push_scale=-1)))


# CAL IMBALANCE
# The imbalance section cut verbatim from the bench deck, behind a stand-in whose path 3 pushes
# PUSH times one plus the code's 4% step in PD and that times one plus EXCESS in CAL, against a
# pull of 60 uA and an idle current. The section reads code 4.
def imbalance_measurement(mismatch):
    text = DECK.read_text()
    first, last = "* CAL IMBALANCE\n", "* HOLD MODE\n"
    assert text.count(first) == 1 and text.count(last) == 1
    values = " ".join(f"{value:g}" for value in mismatch)
    # A transient first, as in the bench, so that the section starts from a transient's plot.
    return (f".control\nset pdmismatch = ( {values} )\ntran 2p 20p\n" + text[text.index(first):text.index(last)]
            + ".endc\n")


def imbalance_netlist(excess, push=40e-6, pull=60e-6, idle=-0.2e-6):
    code = "(trim0 + 2*trim1 + 4*trim2)"
    push_pd = f"{push:g}*(1 + 0.04*({code} - 4))"
    cal = "(v(MODE1) > 0.35)"
    current = (f"{idle:g} + (1 - {cal})*(e3static*{push_pd} - f3static*{pull:g})"
               f" + {cal}*((1 - c90static)*{push_pd}*(1 + {excess:g}) - {pull:g})")
    return "\n".join([
        "gm imbalance stand-in",
        ".param vdd=0.7 vout=0.35 eon=1 fon=1 mode0=0 mode1=0 e3static=0 f3static=0 c90static=0",
        ".param trim0=0 trim1=0 trim2=0 hold1=1 ringon=1 sweep=1",
        "VM1 MODE1 0 PWL(0 {vdd*mode1*hold1} 20p {vdd*mode1*hold1} 35p {vdd*mode1})",
        "VOUT OUT 0 {vout}",
        f"BSTAGE 0 OUT I={{{current}}}",
        "",
    ])


def run_imbalance(folder, netlist, mismatch):
    deck = folder / "gm_imbalance.sp"
    deck.write_text(netlist + imbalance_measurement(mismatch) + ".end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60,
                            env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = match[2]
    return figures, result.stdout + result.stderr


MISMATCH = [-14 + 4.2 * code for code in CODES]


@pytest.mark.parametrize("excess", [0.02, -0.01])
def test_imbalance_known_answer(tmp_path, excess):
    figures, log = run_imbalance(tmp_path, imbalance_netlist(excess), MISMATCH)
    assert not ERROR.search(log), log
    assert float(figures["cal_imbalance_pct"]) == pytest.approx(excess * (100 + MISMATCH[4]), rel=2e-3)
    # the step is half the mismatch from code 3 to code 5
    step = (MISMATCH[5] - MISMATCH[3]) / 2
    assert float(figures["cal_imbalance_steps"]) == pytest.approx(excess * (100 + MISMATCH[4]) / step, rel=2e-3)


def test_imbalance_fails_without_a_pull(tmp_path):
    figures, log = run_imbalance(tmp_path, imbalance_netlist(0.02, pull=0.0), MISMATCH)
    assert ERROR.search(log)
    assert figures.get("cal_imbalance_steps") == "failed"


def test_imbalance_fails_without_a_push(tmp_path):
    figures, log = run_imbalance(tmp_path, imbalance_netlist(0.02, push=0.0), MISMATCH)
    assert ERROR.search(log)
    assert figures.get("cal_imbalance_steps") == "failed"
