import numpy
import pytest

from caulix import waveform
from caulix.waveform import MeasurementError

UNIT = 62.5e-12


def square(time, edges):
    """A 0/1 wave switching at the given times, as plus and minus 0.15 V with 10 ps ramps."""
    value = numpy.full_like(time, -0.15)
    level = -0.15
    for edge in edges:
        level = -level
        ramp = numpy.clip((time - edge) / 10e-12 + 0.5, 0, 1)
        value = numpy.where(time >= edge - 5e-12, value + (level - value) * ramp, value)
    return value


def test_swing_of_a_sine():
    time = numpy.linspace(0, 1e-9, 5001)
    value = 0.2 * numpy.sin(2 * numpy.pi * 4e9 * time) + 0.5
    assert waveform.swing(time, value, 0.1e-9, 0.9e-9) == pytest.approx(0.4, rel=1e-3)


def test_crossings_keep_their_times():
    time = numpy.linspace(0, 1e-9, 10001)
    value = numpy.sin(2 * numpy.pi * 2e9 * time + 0.3)
    found = waveform.crossings(time, value)
    expected = (numpy.arange(1, 5) * numpy.pi - 0.3) / (2 * numpy.pi * 2e9)
    assert found == pytest.approx(expected, abs=1e-13)


def test_eye_width_of_a_known_jitter():
    time = numpy.arange(0, 4e-9, 0.1e-12)
    edges = numpy.arange(4, 60, 2) * UNIT + 20e-12
    edges[::2] += 5e-12
    edges[1::2] -= 5e-12
    width, phase = waveform.eye_width(time, square(time, edges), UNIT, 0.2e-9, 3.8e-9)
    assert width == pytest.approx(1 - 10e-12 / UNIT, abs=2e-3)
    assert phase == pytest.approx(20e-12 / UNIT, abs=2e-3)


def test_eye_width_without_crossings_fails():
    time = numpy.linspace(0, 1e-9, 101)
    with pytest.raises(waveform.ClosedEye):
        waveform.eye_width(time, numpy.ones_like(time), UNIT, 0, 1e-9)
    # three crossings are still too few for an eye
    with pytest.raises(waveform.ClosedEye):
        waveform.eye_width(time, numpy.where((time > 0.2e-9) & (time < 0.4e-9) | (time > 0.6e-9), 1.0, -1.0), UNIT, 0, 1e-9)


def test_energy_of_a_constant_current():
    time = numpy.linspace(0, 10e-9, 1001)
    current = numpy.where(time < 5e-9, 0.036, 0.072)
    # 36 mA at 0.7 V for 5 ns over 80 bits
    assert waveform.energy_per_bit(time, current, 0.7, 0, 5e-9, 80) == pytest.approx(0.7 * 0.036 * 5e-9 / 80, rel=1e-2)
    assert waveform.energy_per_bit(time, current, 0.7, 5e-9, 10e-9, 80) == pytest.approx(2 * 0.7 * 0.036 * 5e-9 / 80, rel=1e-2)


def test_window_outside_the_run_fails():
    time = numpy.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        waveform.swing(time, time, 0.5e-9, 2e-9)


def test_garbled_waveform_fails():
    time = numpy.linspace(0, 1e-9, 11)
    value = numpy.zeros(11)
    value[3] = numpy.nan
    with pytest.raises(MeasurementError):
        waveform.swing(time, value, 0, 1e-9)
    with pytest.raises(MeasurementError):
        waveform.swing(time[::-1], numpy.zeros(11), 0, 1e-9)


def test_pulse_through_a_single_pole():
    tau = 20e-12
    frequency = numpy.arange(1, 4001) * 50e6
    response = 2 / (1 + 2j * numpy.pi * frequency * tau)
    time = numpy.linspace(0, 2e-9, 2001)
    result = waveform.pulse(frequency, response, time, start=0.5e-9, width=1e-9, edge=1e-15, amplitude=1.0)
    # the step response of the pole, rising from 0.5 ns and falling from 1.5 ns
    expected = numpy.where(time > 0.5e-9, 1 - numpy.exp(-(time - 0.5e-9) / tau), 0)
    expected = expected - numpy.where(time > 1.5e-9, 1 - numpy.exp(-(time - 1.5e-9) / tau), 0)
    assert numpy.max(numpy.abs(result - expected)) < 0.03
    assert result.max() == pytest.approx(1.0, abs=0.03)
