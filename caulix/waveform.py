"""Measurements on simulated waveforms: swing, pulse response, eye width and energy."""

import numpy


class MeasurementError(ValueError):
    """The waveform cannot give the figure asked for."""


class ClosedEye(MeasurementError):
    """The waveform crosses its decision level fewer than four times, so a pattern sent through it has no eye there."""


def _checked(time, value):
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be one-dimensional, of equal length, with two points or more")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(value))):
        raise MeasurementError("the waveform holds a value that is not a number")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasurementError("time must rise")
    return time, value


def window(time, value, start, stop):
    """The samples between start and stop, which must lie inside the run."""
    time, value = _checked(time, value)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"the window {start:g} to {stop:g} s is not inside the run")
    keep = (time >= start) & (time <= stop)
    return time[keep], value[keep]


def swing(time, value, start, stop):
    """Peak-to-peak value between start and stop."""
    _, value = window(time, value, start, stop)
    return value.max() - value.min()


def crossings(time, value, level=0.0, start=None, stop=None):
    """Times where value crosses level, by linear interpolation, both directions."""
    time, value = _checked(time, value)
    if start is not None:
        time, value = window(time, value, start, stop)
    shifted = value - level
    index = numpy.nonzero(numpy.signbit(shifted[:-1]) != numpy.signbit(shifted[1:]))[0]
    fraction = shifted[index] / (shifted[index] - shifted[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def eye_width(time, value, unit, start, stop, level=0.0):
    """Horizontal eye opening at level, in units of `unit`, from the spread of crossing phases."""
    found = crossings(time, value, level, start, stop)
    if found.size < 4:
        raise ClosedEye(f"only {found.size} crossings between {start:g} and {stop:g} s")
    phase = 2 * numpy.pi * (found / unit % 1.0)
    centre = numpy.angle(numpy.mean(numpy.exp(1j * phase)))
    offset = (phase - centre + numpy.pi) % (2 * numpy.pi) - numpy.pi
    spread = (offset.max() - offset.min()) / (2 * numpy.pi)
    return 1.0 - spread, (centre / (2 * numpy.pi)) % 1.0


def energy_per_bit(time, current, volts, start, stop, bits):
    """Supply energy between start and stop, divided by the bits carried then."""
    if bits <= 0:
        raise MeasurementError("energy per bit needs a positive count of bits")
    time, current = window(time, current, start, stop)
    joules = volts * numpy.sum(0.5 * (current[1:] + current[:-1]) * numpy.diff(time))
    return joules / bits


def pulse(frequency, response, time, start, width, edge, amplitude):
    """Response to a trapezoid pulse, by inverse Fourier transform of a sampled transfer function.

    The frequencies must be a uniform grid from one step upward. The transfer
    function is V_load / (V_source / 2), as S21 between matched ports is.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    step = frequency[0]
    if frequency.size < 8 or not numpy.allclose(numpy.diff(frequency), step, rtol=1e-6):
        raise MeasurementError("the transfer function needs a uniform grid starting at one step")
    centre = start + edge / 2 + width / 2
    spectrum = amplitude * width * numpy.sinc(frequency * width) * numpy.sinc(frequency * edge)
    spectrum = spectrum * numpy.exp(-2j * numpy.pi * frequency * centre)
    direct = amplitude * width * numpy.real(response[0]) / 2
    terms = (numpy.asarray(response) / 2 * spectrum)[None, :] * numpy.exp(2j * numpy.pi * frequency[None, :] * numpy.asarray(time)[:, None])
    return step * (direct + 2 * numpy.real(terms.sum(axis=1)))
