import numpy
import pytest

from caulix import lane
from caulix.waveform import MeasurementError

UNIT = lane.UNIT


def clock(time, frequency, delay=0.0):
    """A differential clock whose falling zero crossings lie at delay + n / frequency."""
    return -0.3 * numpy.sin(2 * numpy.pi * frequency * (time - delay))


def test_frequency_of_a_known_clock():
    time = numpy.arange(0, 3e-9, 0.5e-12)
    assert lane.frequency(time, clock(time, 4.0e9), 1e-9, 3e-9) == pytest.approx(4.0e9, rel=1e-5)
    assert lane.frequency(time, clock(time, 3.9e9), 1e-9, 3e-9) == pytest.approx(3.9e9, rel=1e-5)


def test_falling_edges_are_not_rising_ones():
    time = numpy.arange(0, 1e-9, 0.5e-12)
    edges = lane.falling_edges(time, clock(time, 4e9, delay=30e-12))
    assert edges == pytest.approx(30e-12 + numpy.arange(4) / 4e9, abs=0.05e-12)


def test_frequency_needs_edges():
    time = numpy.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasurementError):
        lane.frequency(time, numpy.full_like(time, 0.2), 0, 1e-9)


def columns_with(offset):
    """Data crossing at every UI boundary and four sampling phases whose edges lie `offset` UI past each centre."""
    time = numpy.arange(0, 4e-9, 0.25e-12)
    data = 0.2 * numpy.sin(numpy.pi * time / UNIT)
    edge = (0.5 + offset) * UNIT
    # CKI falls at edge and rises two UI later, CKQ one UI after CKI
    return {"time": time, "buffer": data,
            "clock_i": clock(time, 4e9, edge), "clock_q": clock(time, 4e9, edge + UNIT)}


@pytest.mark.parametrize("offset", [0.0, 0.2, -0.15])
def test_phase_error_sign_and_size(offset):
    found = lane.phase_error(columns_with(offset), 0.5e-9, 3.5e-9)
    assert found == pytest.approx(offset, abs=0.01)


def test_words_are_sampled_mid_cycle():
    time = numpy.arange(0, 4e-9, 1e-12)
    clk1g = numpy.where((time % 1e-9) < 0.5e-9, 0.7, 0.0)
    columns = {"time": time, "clk1g": clk1g}
    pattern = numpy.array([[(word + index) % 2 for index in range(16)] for word in range(4)])
    for index in range(16):
        columns[f"dout{index}"] = 0.7 * pattern[numpy.minimum((time // 1e-9).astype(int), 3), index]
    words, times = lane.words(columns, 0.7)
    assert times == pytest.approx(numpy.arange(4) * 1e-9 + 0.5e-9, abs=1e-12)
    assert numpy.array_equal(words, pattern)


def test_transmitter_levels_and_edges():
    text = lane.transmitter([1, 1, 0, 1], delay=100e-12)
    positive = text.splitlines()[0]
    values = [float(word) for word in positive.split("PWL(")[1].rstrip(")").split()]
    points = list(zip(values[::2], values[1::2]))
    assert points[0] == (0.0, 0.0)
    assert points[1:3] == [(100e-12, 0.0), (pytest.approx(115e-12), 0.12)]
    assert (pytest.approx(100e-12 + 2 * UNIT), 0.12) == points[3]
    assert points[4] == (pytest.approx(115e-12 + 2 * UNIT), -0.12)
