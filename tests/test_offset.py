import importlib.util
import math
import pathlib

import numpy
import pytest

from caulix.waveform import MeasurementError

PATH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "offset.py"
SPEC = importlib.util.spec_from_file_location("offset", PATH)
offset = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(offset)


def staircase(flip, step=1e-3, count=21):
    """Pad inputs from -10 to 10 mV and the decisions of a comparator that flips at FLIP."""
    pads = -10e-3 + step * numpy.arange(count)
    return pads, (pads > flip).astype(int)


RESOLUTION = 0.3e-3


def search(flip, previous, low, high):
    """Log lines of a binary search as the bench's deck runs it, for a latch that flips at FLIP, and the last bounds."""
    first = 0.4 if previous else -0.4
    lines = []
    for _ in range(offset.TRIALS[previous]):
        level = (low + high) / 2
        decision = 0.4 if level > flip else -0.4
        lines.append(f"trial {previous} {level:g} {level + 1e-6:.6E} {first:g} {decision:g}")
        low, high = (low, level) if decision > 0 else (level, high)
    return lines, low, high


def log(after_zero, after_one):
    first, low, high = search(after_zero, 0, -offset.LIMIT, offset.LIMIT)
    second, _, _ = search(after_one, 1, low - offset.WINDOW, high + offset.WINDOW)
    return "\n".join(["Circuit: offset_seed1", *first, "noise", *second, ""])


# FLIP POINT
@pytest.mark.parametrize("flip, expected", [(3.2e-3, 3.5e-3), (-2.7e-3, -2.5e-3)])
def test_flip_lies_midway_between_the_decisions(flip, expected):
    pads, decisions = staircase(flip)
    assert offset.flip(pads, decisions) == pytest.approx(expected, abs=1e-9)
    order = numpy.random.default_rng(4).permutation(pads.size)
    assert offset.flip(pads[order], decisions[order]) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("after_zero, after_one", [(2.3e-3, 1.7e-3), (-4.1e-3, -4.6e-3)])
def test_search_gives_the_centre_and_the_memory(after_zero, after_one):
    centre, memory = offset.offset(offset.trials(log(after_zero, after_one)))
    assert centre == pytest.approx((after_zero + after_one) / 2, abs=RESOLUTION)
    assert memory == pytest.approx((after_zero - after_one) / 2, abs=RESOLUTION)


def test_memory_changes_sign_with_the_searches():
    _, memory = offset.offset(offset.trials(log(1.0e-3, 2.0e-3)))
    assert memory == pytest.approx(-0.5e-3, abs=RESOLUTION)


def test_flip_outside_the_search_fails():
    pads, decisions = staircase(20e-3)
    with pytest.raises(MeasurementError, match="outside"):
        offset.flip(pads, decisions)
    with pytest.raises(MeasurementError, match="outside"):
        offset.offset(offset.trials(log(40e-3, 0.0)))
    with pytest.raises(MeasurementError, match="outside"):
        offset.offset(offset.trials(log(1e-3, 1e-3 - 2.5 * offset.WINDOW)))


def test_decisions_that_change_twice_fail():
    pads, decisions = staircase(0.0)
    decisions[2] = 1
    with pytest.raises(MeasurementError):
        offset.flip(pads, decisions)


# LOG
def test_missing_trial_fails():
    lines = log(1e-3, -1e-3).splitlines()
    del lines[3]
    with pytest.raises(MeasurementError, match="7 trials after a 0"):
        offset.trials("\n".join(lines))
    with pytest.raises(MeasurementError):
        offset.trials("")


@pytest.mark.parametrize("garbled", ["nan", "0.4x", "inf"])
def test_garbled_trial_fails(garbled):
    text = log(1e-3, -1e-3).replace(" 0.4\n", f" {garbled}\n", 1)
    assert text != log(1e-3, -1e-3)
    with pytest.raises(MeasurementError):
        offset.trials(text)


def test_previous_bit_not_decided_fails():
    lines = log(1e-3, -1e-3).splitlines()
    words = lines[-2].split()
    words[4] = "-0.4"
    lines[-2] = " ".join(words)
    with pytest.raises(MeasurementError, match="was decided"):
        offset.trials("\n".join(lines))


# STATISTICS
def test_three_sigma_of_a_known_sample():
    figures = offset.statistics([1e-3, -3e-3, 2e-3, -4e-3])
    sigma = math.sqrt(26 / 3) * 1e-3
    assert figures["mean"] == pytest.approx(2.5e-3)
    assert figures["sigma"] == pytest.approx(sigma)
    assert figures["three_sigma"] == pytest.approx(2.5e-3 + 3 * sigma)
    assert figures["worst"] == pytest.approx(4e-3)


@pytest.mark.parametrize("values", [[5.0, -6.0, 1.0], [-6.0, 5.0, 1.0], [6.0, -5.0, 1.0], [1.0, -5.0, 6.0]])
def test_worst_is_the_largest_magnitude_in_any_order(values):
    assert offset.statistics(values)["worst"] == 6.0


@pytest.mark.parametrize("values", [[], [2.0], [1.0, math.nan, 2.0], [1.0, math.inf]])
def test_statistics_of_too_few_or_broken_offsets_fail(values):
    with pytest.raises(MeasurementError):
        offset.statistics(values)
