"""Bit-by-bit link model of the receive slice."""

import bisect
import copy
import dataclasses
import json
import math
import pathlib
import sys
import typing

import numpy

from caulix import waveform
from caulix.lane import EDGE, SWING
from caulix.prbs import prbs

# SciPy, the channel and the plots are imported where they are used. The logic
# bench starts one process a case around Link, and these imports cost about
# 3 CPU seconds in each.

BANDS = 8
CODES = 8
MODES = ("pd", "fll", "cal", "hold")
ERR_WIDTH = 1.5                # UI, ERR pulse at lock, against the 1.0 UI REF pulse
TRANSITION_DENSITY = 0.5
RING_PERIODS_PER_WCLK = 8
RING_PERIODS_PER_CLK1G = 4
BITS_PER_RING_PERIOD = 4
CAL_PULSES = 2                 # of each kind a ring period in CAL, each of four paths every other period
LATCHES = 4
TARGET_RATE = 1e-12
SAMPLES_PER_UNIT = 32
BUFFER_GAIN = 2.8
BUFFER_LIMIT = 0.3             # V, the whole 2 mA tail through one 150 ohm load
BUFFER_HERTZ = 31.6e9
FINE_MIDPOINT = 0.35           # V, VFINE of the ring table
FINE_RANGE = (0.10, 0.60)      # V, usable VFINE
COUPLING_SECONDS = 10e-9       # the bench's 100 pF coupling capacitors into its 50 ohm source and the termination
TAIL_SPANS = 5                 # coupling time constants of tail after the measured pulse response


class BlocksError(ValueError):
    """The block figures are missing, garbled or of the wrong shape."""


@dataclasses.dataclass
class Blocks:
    """Figures of the slice's blocks at one corner, in SI units.

    They come from block simulations at the corner (caulix.blocks) or from the
    architecture's design values (Blocks.design). Charges and currents into the
    loop filter are positive when they raise VCTRL.
    """

    source: str                    # "design", or the corner whose block simulations gave the figures
    vdd: float                     # V
    vref: float                    # V, filter reference from rx_bias
    vref_ohms: float               # source resistance of VREF seen by the filter reset switch
    filter_ohms: float             # series resistor of the loop filter
    filter_farads: float           # loop capacitor
    ring_vctrl: list               # V, VCTRL points of the ring table, rising
    ring_hertz: list               # Hz, ring frequency, one row a band (0 to 7), one column a VCTRL point
    fine_gain: float               # Hz/V, ring frequency per volt of VFINE about its midpoint
    fine_step: float               # V, VFINE moved by one CUP or CDN pulse
    detector_phase: list           # UI, sampling edge against the data centre, positive late, rising
    detector_charge: list          # C, net charge into the filter per data transition, at detector_trim
    detector_trim: int             # trim code of the detector measurement
    push_amperes: list             # A, ERR-path current (I_E) at trim codes 0 to 7
    pull_amperes: float            # A, REF-path current (I_R)
    leakage_vctrl: list            # V, points of the leakage figures, rising
    leakage_hold: list             # A, net current onto the loop capacitor in HOLD
    leakage_fll: list              # A, the same in FLL with neither FUP nor FDN
    pump_up: float                 # A, FLL pump current with FUP
    pump_down: float               # A, FLL pump current with FDN, positive as a magnitude
    cal_charge: list               # C, net charge into the filter per ring period in CAL, at trim codes 0 to 7
    comparator_offset: float       # V, input-referred, positive when CMP needs the capacitor above VREF by it
    pulse_step: float              # s, sample step of pad_response
    pad_response: list             # V, pad voltage (differential) for one 1-UI pulse of the transmitter, less
                                   # that for no pulse; sample 0 is the pulse's start at the transmitter
    buffer_input: list             # V, differential pad voltage of the buffer's DC transfer curve, rising
    buffer_output: list            # V, differential buffer output at those points
    buffer_hertz: float            # Hz, pole of the buffer behind its transfer curve
    buffer_delay: float            # s, the buffer's data crossings later than its curve and pole give them
    latch_setup: float             # UI, least time from a data crossing to the latch's clock edge after it
    latch_hold: float              # UI, least time from the latch's clock edge to the data crossing after it
    latch_phase: list              # UI, clock edge of latches 0 to 3 against the ideal quarter spacing,
                                   # their mean taken out, positive late
    latch_offset: float            # V, input-referred offset of buffer plus latch

    @classmethod
    def design(cls):
        """The architecture's design values, not measurements of the circuits."""
        unit = 1 / 16e9
        vref = 0.35
        vctrl = [0.20, 0.275, 0.35, 0.425, 0.50]

        # RING
        # Eight bands 300 MHz apart tune 1.5 GHz/V and cover 2.8 to 5.35 GHz over 0.20 to 0.50 V.
        centres = [3.025e9 + 0.3e9 * band for band in range(BANDS)]
        ring = [[centre + 1.5e9 * (volts - vref) for volts in vctrl] for centre in centres]

        # CENTRING
        # VFINE tunes every band 1 GHz/V, and one pump pulse of 0.3 mV moves the ring 300 kHz (75 ppm).
        fine_gain = 1e9
        fine_step = 0.3e-3

        # DETECTOR
        # The detector gives 20 uA/UI at 0.5 transition density and crosses zero at the data centre.
        slope = 20e-6 / (TRANSITION_DENSITY * 16e9)
        phases = [round(0.1 * step, 1) for step in range(-5, 6)]

        # GM STAGE
        # I_E is 40 uA at code 4 and moves 4% a code.
        push = [40e-6 * (1 + 0.04 * (code - 4)) for code in range(CODES)]
        pull = 60e-6

        # CAL
        # CAL_PULSES ERR pulses of 1.5 UI and as many REF pulses of 1 UI a ring period at 4 GHz,
        # plus the half-step imbalance of 2% of the push current.
        ring_unit = 1 / 4e9 / BITS_PER_RING_PERIOD
        cal = [CAL_PULSES * (1.02 * current * ERR_WIDTH - pull) * ring_unit for current in push]

        # FRONT END
        # The pads see the channel into the termination. The buffer limits at its tail current with a
        # small-signal gain of 2.8, and its 31.6 GHz bandwidth from the pads stands as the pole behind the curve.
        step = 1e-12
        inputs = numpy.linspace(-0.25, 0.25, 51)
        outputs = BUFFER_LIMIT * numpy.tanh(BUFFER_GAIN * inputs / BUFFER_LIMIT)

        # LATCHES
        # The timing budget's aperture of 0.1 UI, half before and half after ideal quarter phases.
        setup = hold = 0.05
        quarters = [0.0] * LATCHES

        return cls(source="design", vdd=0.7, vref=vref, vref_ohms=25e3, filter_ohms=1e3, filter_farads=45e-12,
                   ring_vctrl=vctrl, ring_hertz=ring, fine_gain=fine_gain, fine_step=fine_step,
                   detector_phase=phases, detector_charge=[slope * phase for phase in phases], detector_trim=4,
                   push_amperes=push, pull_amperes=pull,
                   leakage_vctrl=[0.20, 0.35, 0.50], leakage_hold=[0.0, 0.0, 0.0], leakage_fll=[0.0, 0.0, 0.0],
                   pump_up=5e-6, pump_down=5e-6, cal_charge=cal, comparator_offset=0.0,
                   pulse_step=step, pad_response=list(design_pad(step, 40 * unit, unit)),
                   buffer_input=list(inputs), buffer_output=list(outputs), buffer_hertz=BUFFER_HERTZ, buffer_delay=0.0,
                   latch_setup=setup, latch_hold=hold, latch_phase=quarters, latch_offset=0.0)

    def to_json(self):
        def plain(value):
            if isinstance(value, (list, tuple, numpy.ndarray)):
                return numpy.asarray(value, dtype=float).tolist()
            return value.item() if isinstance(value, numpy.generic) else value

        return json.dumps({name: plain(value) for name, value in dataclasses.asdict(self).items()})

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except json.JSONDecodeError as failure:
            raise BlocksError(f"block figures are not JSON: {failure}") from failure
        if not isinstance(data, dict):
            raise BlocksError("block figures must be one JSON object")
        names = {field.name for field in dataclasses.fields(cls)}
        missing = sorted(names - data.keys())
        unknown = sorted(data.keys() - names)
        if missing or unknown:
            raise BlocksError(f"block figures lack {missing} and carry unknown {unknown}")
        blocks = cls(**data)
        blocks.check()
        return blocks

    def check(self):
        """Raise BlocksError unless every table has its shape and every figure is a finite number."""
        def table(name, length=None, rising=False):
            values = numpy.asarray(getattr(self, name), dtype=float)
            if values.ndim != 1 or values.size < 2 or (length is not None and values.size != length):
                raise BlocksError(f"{name} must be a list of {length or 'two or more'} numbers")
            if not numpy.all(numpy.isfinite(values)):
                raise BlocksError(f"{name} holds a value that is not a number")
            if rising and numpy.any(numpy.diff(values) <= 0):
                raise BlocksError(f"{name} must rise")
            return values

        try:
            scalars = [float(getattr(self, name)) for name in (
                "vdd", "vref", "vref_ohms", "filter_ohms", "filter_farads", "fine_gain", "fine_step", "pull_amperes",
                "pump_up", "pump_down", "comparator_offset", "pulse_step", "buffer_hertz", "buffer_delay", "latch_setup",
                "latch_hold", "latch_offset")]
            points = table("ring_vctrl", rising=True)
            ring = numpy.asarray(self.ring_hertz, dtype=float)
            table("detector_phase", rising=True)
            table("detector_charge", len(self.detector_phase))
            table("push_amperes", CODES)
            table("leakage_vctrl", rising=True)
            table("leakage_hold", len(self.leakage_vctrl))
            table("leakage_fll", len(self.leakage_vctrl))
            table("cal_charge", CODES)
            table("pad_response")
            table("buffer_input", rising=True)
            table("buffer_output", len(self.buffer_input))
            table("latch_phase", LATCHES)
        except (TypeError, ValueError) as failure:
            raise BlocksError(f"block figures are garbled: {failure}") from failure
        if not all(math.isfinite(value) for value in scalars):
            raise BlocksError("a scalar block figure is not a number")
        if ring.shape != (BANDS, points.size) or not numpy.all(numpy.isfinite(ring)) or numpy.any(ring <= 0):
            raise BlocksError(f"ring_hertz must hold {BANDS} rows of {points.size} positive frequencies")
        if numpy.any(numpy.diff(ring, axis=1) <= 0):
            raise BlocksError("every band's frequency must rise with VCTRL")
        if self.detector_trim not in range(CODES):
            raise BlocksError("detector_trim must be a code from 0 to 7")
        if min(self.vref_ohms, self.filter_ohms, self.filter_farads, self.pulse_step, self.buffer_hertz) <= 0:
            raise BlocksError("resistors, the capacitor, the pulse step and the buffer's pole must be positive")
        if self.fine_gain <= 0 or self.fine_step <= 0:
            raise BlocksError("VFINE must speed the ring up as it rises, and a CUP pulse must raise VFINE")
        if not self.buffer_input[0] < 0 < self.buffer_input[-1]:
            raise BlocksError("the buffer's transfer curve must span both signs of the input")
        if self.latch_setup + self.latch_hold < 0:
            raise BlocksError("the latch's setup and hold must add to zero or more")


# CHANNEL AND BUFFER

def design_pad(step, span, unit):
    """Pad voltage for one 1-UI pulse of the bench transmitter, through the host channel into the termination."""
    from caulix import channel

    ladder = channel.design(channel.SKIN_DB, channel.DIELECTRIC_DB)
    frequency = numpy.arange(1, 501) * 200e6
    response = channel.s21(ladder, frequency)
    time = numpy.arange(int(round(span / step))) * step
    # A pulse of the transmitter steps its EMF by twice the swing it gives a matched load.
    return waveform.pulse(frequency, response, time, start=0.0, width=unit, edge=EDGE, amplitude=2 * SWING)


def buffer_waveform(pad, step, inputs, outputs, hertz):
    """Buffer output for a differential pad waveform sampled at step: the transfer curve, then the pole."""
    from scipy.signal import lfilter

    # Compress before the pole, since the input pair's current limits ahead of the load capacitance.
    # The pole first fitted the measured pulse no better at tt, ss_hot and ff_cold, and gave the
    # same eye on the front end's PRBS7 within 0.001 UI.
    curve = numpy.interp(pad, inputs, outputs)
    decay = math.exp(-2 * math.pi * hertz * step)
    # Start the pole settled on the first sample.
    return lfilter([1 - decay], [1, -decay], curve, zi=[decay * curve[0]])[0]


def coupled_pulse(blocks, step):
    """The pad's pulse response at a step of a 32nd of a UI, continued past its measured span along
    the coupling's tail.

    The link is AC-coupled off the die, so every pulse leaves a tail that decays with the
    coupling's time constant long after the measured response ends, and a run of one level
    droops along it. The tail starts from the response's mean over its last UI.
    """
    source = numpy.arange(len(blocks.pad_response)) * blocks.pulse_step
    pulse = numpy.interp(numpy.arange(0, source[-1], step), source, blocks.pad_response)
    later = numpy.arange(1, int(TAIL_SPANS * COUPLING_SECONDS / step)) * step
    tail = numpy.mean(pulse[-SAMPLES_PER_UNIT:]) * numpy.exp(-later / COUPLING_SECONDS)
    return numpy.concatenate([pulse, tail])


def pattern_waveform(blocks, bits, unit):
    """Buffer output for a bit pattern, 32 samples a UI, on a time axis from the first bit's start at
    the transmitter.

    The channel, pad capacitance and termination are linear, so the pad voltage is a
    superposition of the pad's pulse response. Each bit adds it times (bit - 1/2), because
    the link is AC-coupled and the response is taken against the level of no pulse. The
    buffer then compresses the pad voltage along its transfer curve, and its pole follows.
    """
    from scipy.signal import fftconvolve

    step = unit / SAMPLES_PER_UNIT
    pulse = coupled_pulse(blocks, step)
    symbols = numpy.zeros(len(bits) * SAMPLES_PER_UNIT)
    symbols[::SAMPLES_PER_UNIT] = numpy.asarray(bits, dtype=float) - 0.5
    pad = fftconvolve(symbols, pulse)[:symbols.size]
    value = buffer_waveform(pad, step, blocks.buffer_input, blocks.buffer_output, blocks.buffer_hertz)
    return numpy.arange(symbols.size) * step + blocks.buffer_delay, value


@dataclasses.dataclass
class Pattern:
    """Crossings of the buffer output for a bit pattern, in UI of the waveform's time."""

    crossings: numpy.ndarray       # UI, every crossing of the latch's offset level
    centre: float                  # UI, mean crossing phase plus half a UI
    first: int                     # first boundary sampled, after the first crossing of the steady waveform
    last: int                      # boundary after the last one sampled
    transition: numpy.ndarray      # per boundary, True where the data cross there
    displacement: numpy.ndarray    # UI, per boundary, crossing against the mean crossing phase


def pattern(blocks, bits, unit):
    """The pattern's crossings, its data centre and, per bit boundary, the ISI displacement of its crossing."""
    time, value = pattern_waveform(blocks, bits, unit)
    found = waveform.crossings(time, value, blocks.latch_offset) / unit
    span = int(math.ceil(len(blocks.pad_response) * blocks.pulse_step / unit)) + 1
    steady = found[(found >= span) & (found < len(bits) - 2)]
    if steady.size < 4:
        raise waveform.ClosedEye(f"only {steady.size} crossings in a pattern of {len(bits)} bits")
    angle = numpy.angle(numpy.mean(numpy.exp(2j * numpy.pi * steady)))
    phase = (angle / (2 * numpy.pi)) % 1.0
    boundary = numpy.round(found - phase).astype(int)

    # Keep the sampling edges between two crossings of the steady waveform.
    steady_boundary = numpy.round(steady - phase).astype(int)
    first, last = int(steady_boundary[0]) + 1, int(steady_boundary[-1]) - 1
    transition = numpy.zeros(len(bits) + 1, dtype=bool)
    displacement = numpy.zeros(len(bits) + 1)
    inside = (boundary >= 0) & (boundary <= len(bits))
    transition[boundary[inside]] = True
    displacement[boundary[inside]] = found[inside] - phase - boundary[inside]
    return Pattern(found, phase + 0.5, first, last, transition, displacement)


def margins_at(pattern, boundaries, phases, setup, hold):
    """Each bit's sampling margin (UI): the time from the crossing before to its sampling edge less
    the setup, or from the edge to the crossing after less the hold, whichever is less.

    Boundary n's bit is sampled at n + centre + phase. The crossings are the two about its data
    centre n + centre, those of the data without random jitter, so that a negative hold lets an
    edge pass the crossing after and still keep its bit, as a latch that decides before its edge does.
    """
    centres = numpy.asarray(boundaries) + pattern.centre
    sample = centres + numpy.asarray(phases)
    index = numpy.searchsorted(pattern.crossings, centres)
    if numpy.any(index < 1) or numpy.any(index >= pattern.crossings.size):
        raise waveform.MeasurementError("a data centre lies outside the pattern's crossings")
    before = sample - pattern.crossings[index - 1]
    after = pattern.crossings[index] - sample
    return numpy.minimum(before - setup, after - hold)


def sampling_phases(blocks, boundaries, phases):
    """Phase (UI) of each bit's sampling edge: the loop's phase plus the phase of the latch that
    takes the bit, latch n modulo 4 for bit n."""
    latches = numpy.asarray(boundaries) % LATCHES
    return numpy.asarray(phases, dtype=float) + numpy.asarray(blocks.latch_phase, dtype=float)[latches]


# LINK STATE

@dataclasses.dataclass
class Conditions:
    """What a case changes in the model. The defaults change nothing."""

    ring_scale: float = 1.0                  # every band's frequency times this
    ring_gain_scale: float = 1.0             # tuning slope about VREF times this
    capacitor_scale: float = 1.0             # loop capacitor times this
    comparator_offset: typing.Optional[float] = None   # V, replaces the measured offset
    leakage: typing.Optional[float] = None   # A, replaces the measured leakage in FLL and HOLD
    push_mismatch: float = 0.0               # fraction added to I_E
    data_rate: float = 16e9                  # b/s
    random_jitter: float = 0.01              # UI rms
    sinusoidal_amplitude: float = 0.0        # UIpp
    sinusoidal_frequency: float = 20e6       # Hz
    seed: int = 1
    temperature: float = 25.0                # C, die temperature at acquisition
    drift: float = 0.0                       # Hz/K, ring frequency against die temperature at fixed controls
    ramp_start: float = math.inf             # s of link time at which the die temperature starts to move
    ramp_rate: float = 0.0                   # K/s from ramp_start
    ramp_end: float = 25.0                   # C, where the ramp stops


class Sample(typing.NamedTuple):
    """One point of the training trace."""

    time: float
    state: typing.Optional[str]
    band: int
    trim: int
    vctrl: float
    count_error: typing.Optional[float]
    vfine: float


def _linear(value, points, values):
    """Linear interpolation in a rising table, holding the end values outside it."""
    if value <= points[0]:
        return values[0]
    if value >= points[-1]:
        return values[-1]
    index = bisect.bisect_right(points, value) - 1
    fraction = (value - points[index]) / (points[index + 1] - points[index])
    return values[index] + fraction * (values[index + 1] - values[index])


def pchip_slopes(points, values):
    """Slopes at the points of the monotone cubic through them (Fritsch and Butland, as PCHIP takes them)."""
    widths = [right - left for left, right in zip(points, points[1:])]
    secants = [(right - left) / width for left, right, width in zip(values, values[1:], widths)]
    if len(points) == 2:
        return secants * 2

    def end(near, far, secant, next_secant):
        slope = ((2 * near + far) * secant - near * next_secant) / (near + far)
        if math.copysign(1, slope) != math.copysign(1, secant):
            return 0.0
        if math.copysign(1, secant) != math.copysign(1, next_secant) and abs(slope) > 3 * abs(secant):
            return 3 * secant
        return slope

    slopes = [end(widths[0], widths[1], secants[0], secants[1])]
    for index in range(1, len(points) - 1):
        before, after = secants[index - 1], secants[index]
        if before * after <= 0:
            slopes.append(0.0)
            continue
        # weighted harmonic mean of the two secants
        first = 2 * widths[index] + widths[index - 1]
        second = widths[index] + 2 * widths[index - 1]
        slopes.append((first + second) / (first / before + second / after))
    slopes.append(end(widths[-1], widths[-2], secants[-1], secants[-2]))
    return slopes


def _pieces(points, values, slopes, ends, secants=None):
    """Pieces (low, high, origin, width, c0, c1, c2, c3) of a table: c0 + c1 s + c2 s^2 + c3 s^3 in
    s = (x - origin) / width. The lows come first, for the search.

    Between the points a piece is the cubic Hermite through the values with the
    given slopes, or the straight line of the given secants with a width of one.
    Outside them the end slopes continue.
    """
    pieces = [(-math.inf, points[0], points[0], 1.0, values[0], ends[0], 0.0, 0.0)]
    for index in range(len(points) - 1):
        left, right = points[index], points[index + 1]
        width = right - left
        if secants is not None:
            pieces.append((left, right, left, 1.0, values[index], secants[index], 0.0, 0.0))
            continue
        start, stop = values[index], values[index + 1]
        first, last = slopes[index] * width, slopes[index + 1] * width
        pieces.append((left, right, left, width, start, first, 3 * (stop - start) - 2 * first - last,
                       2 * (start - stop) + first + last))
    pieces.append((points[-1], math.inf, points[-1], 1.0, values[-1], ends[1], 0.0, 0.0))
    return [piece[0] for piece in pieces], pieces


def _piece(pieces, value):
    """The piece that holds value."""
    lows, table = pieces
    return table[max(bisect.bisect_right(lows, value) - 1, 0)]


def _evaluate(piece, value):
    _, _, origin, width, c0, c1, c2, c3 = piece
    s = (value - origin) / width
    return c0 + s * (c1 + s * (c2 + s * c3))


def _wrap(phase):
    """Phase folded into one UI about the data centre."""
    return (phase + 0.5) % 1.0 - 0.5


class Link:
    """The analog side of the slice: loop filter, ring and sampling phase, advanced WCLK by WCLK or bit by bit."""

    def __init__(self, blocks, conditions=None):
        blocks.check()
        self.blocks = blocks
        self.conditions = conditions if conditions is not None else Conditions()
        self.unit = 1 / self.conditions.data_rate
        self.farads = blocks.filter_farads * self.conditions.capacitor_scale
        self.time = 0.0
        self.capacitor = blocks.vref
        self.vctrl = blocks.vref
        self.phase = 0.0
        self.vfine = blocks.vref
        self.temperature = self.conditions.temperature
        self.band = 4
        self.trim = 4
        self.trace = []

        # RING TABLE
        # Slopes at the points make a monotone cubic inside the table. Outside it the end
        # interval's slope continues, because the cubic's own end slope can be zero.
        points = [float(volts) for volts in blocks.ring_vctrl]
        self._ring_pieces = []
        for row in blocks.ring_hertz:
            values = [float(value) for value in row]
            slopes = pchip_slopes(points, values)
            ends = ((values[1] - values[0]) / (points[1] - points[0]),
                    (values[-1] - values[-2]) / (points[-1] - points[-2]))
            self._ring_pieces.append(_pieces(points, values, slopes, ends))
        self._centres = [self._table(band, blocks.vref) for band in range(BANDS)]

        # DETECTOR CURVE
        # Straight between the points, held at its end values outside them.
        phases = [float(value) for value in blocks.detector_phase]
        charges = [float(value) for value in blocks.detector_charge]
        secants = [(right - left) / (after - before)
                   for left, right, before, after in zip(charges, charges[1:], phases, phases[1:])]
        self._detector_pieces = _pieces(phases, charges, None, (0.0, 0.0), secants)

    # RING AND DIVIDERS

    def _table(self, band, vctrl):
        """Ring table frequency (Hz) of a band at VCTRL."""
        return _evaluate(_piece(self._ring_pieces[band], vctrl), vctrl)

    def _scaled(self, band, vctrl):
        """Ring table frequency (Hz), scaled about VREF by the case's conditions."""
        centre = self._centres[band]
        return self.conditions.ring_scale * (centre + self.conditions.ring_gain_scale * (self._table(band, vctrl) - centre))

    def _fine_and_drift(self):
        """Ring frequency (Hz) added by VFINE and by the die temperature since acquisition."""
        fine = self.blocks.fine_gain * (self.vfine - FINE_MIDPOINT)
        drift = self.conditions.drift * (self.temperature - self.conditions.temperature)
        return fine + drift

    def _ring(self, band, vctrl):
        """f = table(band, VCTRL) + fine_gain (VFINE - 0.35 V) + drift (T - T_acquire)."""
        return self._scaled(band, vctrl) + self._fine_and_drift()

    def temperature_at(self, time):
        """Die temperature (C) at a link time: T_acquire, then the case's ramp from ramp_start to ramp_end."""
        conditions = self.conditions
        if time <= conditions.ramp_start or conditions.ramp_rate == 0:
            return conditions.temperature
        moved = conditions.temperature + conditions.ramp_rate * (time - conditions.ramp_start)
        return min(moved, conditions.ramp_end) if conditions.ramp_rate > 0 else max(moved, conditions.ramp_end)

    def ring_frequency(self):
        return self._ring(self.band, self.vctrl)

    def wclk_period(self):
        return RING_PERIODS_PER_WCLK / self.ring_frequency()

    def clk1g_period(self):
        return RING_PERIODS_PER_CLK1G / self.ring_frequency()

    def true_error_ppm(self):
        """Ring frequency against a quarter of the data rate."""
        target = self.conditions.data_rate / BITS_PER_RING_PERIOD
        return 1e6 * (self.ring_frequency() - target) / target

    # GM STAGE, DETECTOR, COMPARATOR

    def _push(self, trim):
        """ERR-path current I_E at a trim code."""
        return self.blocks.push_amperes[trim] * (1 + self.conditions.push_mismatch)

    def detector_charge(self, phase):
        """Net charge (C) into the filter per data transition at a sampling phase (UI), at the present trim.

        The measured curve holds at detector_trim. Another code changes only the
        push charge, I_E times the ERR width of 1.5 UI plus the phase.
        """
        phase = _wrap(phase)
        measured = _evaluate(_piece(self._detector_pieces, phase), phase)
        reference = self.blocks.push_amperes[self.blocks.detector_trim]
        push = reference * (ERR_WIDTH + phase) * self.unit
        return measured + (self._push(self.trim) / reference - 1) * push

    def _cal_charge(self):
        """Net charge (C) a ring period in CAL at the present trim."""
        ring_unit = 1 / self.ring_frequency() / BITS_PER_RING_PERIOD
        extra = CAL_PULSES * self.conditions.push_mismatch * self.blocks.push_amperes[self.trim] * ERR_WIDTH * ring_unit
        return self.blocks.cal_charge[self.trim] + extra

    def _leakage(self, mode):
        """Net current (A) onto the capacitor in FLL or HOLD at the capacitor's voltage."""
        if self.conditions.leakage is not None:
            return self.conditions.leakage
        table = self.blocks.leakage_fll if mode == "fll" else self.blocks.leakage_hold
        return _linear(self.capacitor, self.blocks.leakage_vctrl, table)

    def comparator(self):
        """CMP: 1 when the capacitor is above VREF by more than the comparator's offset."""
        offset = self.conditions.comparator_offset
        if offset is None:
            offset = self.blocks.comparator_offset
        return int(self.capacitor > self.blocks.vref + offset)

    # FILTER AND PHASE

    def _step(self, current, seconds, lfrst=0):
        """Advance by `seconds` with an average `current` into the filter."""
        ohms = self.blocks.filter_ohms

        # ring frequency during the step
        frequency = self._ring(self.band, self.capacitor + current * ohms)
        if frequency <= 0:
            raise ValueError(f"the ring table gives {frequency:.3g} Hz in band {self.band} at {self.capacitor:.3f} V")

        # loop capacitor, pulled to VREF by the reset switch when LFRST is high
        if lfrst:
            tau = self.blocks.vref_ohms * self.farads
            final = self.blocks.vref + current * self.blocks.vref_ohms
            self.capacitor = final + (self.capacitor - final) * math.exp(-seconds / tau)
        else:
            self.capacitor += current * seconds / self.farads
        # The stage's output devices hold the capacitor between the rails.
        self.capacitor = min(max(self.capacitor, 0.0), self.blocks.vdd)

        # VCTRL: capacitor plus the resistor's drop
        self.vctrl = self.capacitor + current * ohms

        # sampling phase: data UI elapsed less sampling edges elapsed
        self.phase = _wrap(self.phase + (self.conditions.data_rate - BITS_PER_RING_PERIOD * frequency) * seconds)
        self.time += seconds
        return frequency

    def _detector_wclk(self, band):
        """One WCLK in PD with LFRST low, one ring period T = 1 / f at a time.

        I = density x rate x Q(phase), VCTRL = Vc + I R, f = ring(band, VCTRL),
        Vc = Vc + I T / C, phase = phase + (rate - 4 f) T.
        In one ring period the proportional path corrects 3% of the phase error.
        """
        # The loop below is the model's inner loop in PD. It holds the fine and drift
        # terms for the WCLK, keeps the piece of each table until the value leaves
        # it, and writes the scaled ring as base + gain x table.
        conditions = self.conditions
        centre = self._centres[band]
        base = conditions.ring_scale * centre * (1 - conditions.ring_gain_scale) + self._fine_and_drift()
        gain = conditions.ring_scale * conditions.ring_gain_scale
        rate = conditions.data_rate
        reference = self.blocks.push_amperes[self.blocks.detector_trim]
        extra = (self._push(self.trim) / reference - 1) * reference * self.unit
        scale = TRANSITION_DENSITY * rate
        ohms, farads, vdd = self.blocks.filter_ohms, self.farads, self.blocks.vdd
        capacitor, phase, time = self.capacitor, _wrap(self.phase), self.time
        ring_pieces, detector_pieces = self._ring_pieces[band], self._detector_pieces
        low, high, origin, width, c0, c1, c2, c3 = _piece(ring_pieces, capacitor)
        phase_low, phase_high, phase_origin, _, q0, q1, _, _ = _piece(detector_pieces, phase)
        for _ in range(RING_PERIODS_PER_WCLK):
            if not phase_low <= phase < phase_high:
                phase_low, phase_high, phase_origin, _, q0, q1, _, _ = _piece(detector_pieces, phase)
            current = scale * (q0 + q1 * (phase - phase_origin) + extra * (ERR_WIDTH + phase))
            vctrl = capacitor + current * ohms
            if not low <= vctrl < high:
                low, high, origin, width, c0, c1, c2, c3 = _piece(ring_pieces, vctrl)
            s = (vctrl - origin) / width
            frequency = base + gain * (c0 + s * (c1 + s * (c2 + s * c3)))
            if frequency <= 0:
                raise ValueError(f"the ring table gives {frequency:.3g} Hz in band {band} at {vctrl:.3f} V")
            period = 1 / frequency
            capacitor = min(max(capacitor + current * period / farads, 0.0), vdd)
            phase = (phase + rate * period - BITS_PER_RING_PERIOD + 0.5) % 1.0 - 0.5
            time += period
        self.capacitor, self.phase, self.time = capacitor, phase, time
        self.vctrl = capacitor + current * ohms

    def _centring(self, cup, cdn, crst):
        """VFINE: pulled to VREF while CRST is high, else VFINE + step (CUP - CDN), held between the rails."""
        if crst:
            self.vfine = self.blocks.vref
        else:
            self.vfine = min(max(self.vfine + self.blocks.fine_step * (cup - cdn), 0.0), self.blocks.vdd)

    def run(self, cycles, mode, band, trim, fup=0, fdn=0, lfrst=0, cup=0, cdn=0, crst=0):
        """Advance by `cycles` WCLK cycles with the controls held."""
        if mode not in MODES:
            raise ValueError(f"mode must be one of {MODES}, not {mode!r}")
        if band not in range(BANDS) or trim not in range(CODES):
            raise ValueError(f"band {band} or trim {trim} is not a 3-bit code")
        if int(cycles) != cycles or cycles < 0:
            raise ValueError("cycles must be a count")
        if any(flag not in (0, 1) for flag in (fup, fdn, lfrst, cup, cdn, crst)):
            raise ValueError("fup, fdn, lfrst, cup, cdn and crst must be 0 or 1")
        self.band, self.trim = band, trim
        ohms = self.blocks.filter_ohms
        for _ in range(int(cycles)):
            # A pump pulse lasts the whole WCLK, and the die temperature moves little in one.
            self._centring(cup, cdn, crst)
            self.temperature = self.temperature_at(self.time)
            if mode == "pd" and not lfrst:
                self._detector_wclk(band)
                continue
            if mode == "pd":
                for _ in range(RING_PERIODS_PER_WCLK):
                    current = TRANSITION_DENSITY * self.conditions.data_rate * self.detector_charge(self.phase)
                    self._step(current, 1 / self._ring(band, self.capacitor + current * ohms), lfrst)
                continue
            if mode == "cal":
                current = self._cal_charge() * self._ring(band, self.capacitor)
            else:
                current = self._leakage(mode)
                if mode == "fll":
                    current += fup * self.blocks.pump_up - fdn * self.blocks.pump_down
            self._step(current, RING_PERIODS_PER_WCLK / self._ring(band, self.capacitor + current * ohms), lfrst)
        return self

    def record(self, state=None, count_error=None):
        """Append the present state to the training trace."""
        self.trace.append(Sample(self.time, state, self.band, self.trim, self.vctrl, count_error, self.vfine))

    # BIT BY BIT

    def track(self, bits, settle=0):
        """Run the closed detector loop one bit at a time and give each bit's sampling margin (UI).

        The data carry the case's random jitter (from its seed) and sinusoidal
        jitter, and the detector sees both. The margin is taken to the crossings
        without random jitter, which error_rate adds as a Gaussian tail. The
        first `settle` bits run the loop without giving margins.
        """
        found = pattern(self.blocks, bits, self.unit)
        boundaries = numpy.arange(found.first, found.last)
        if settle >= boundaries.size:
            raise ValueError(f"{settle} bits of settling leave none of {boundaries.size} to measure")
        jitter = (numpy.random.default_rng(self.conditions.seed).standard_normal(boundaries.size)
                  * self.conditions.random_jitter).tolist()
        transition = found.transition[boundaries].tolist()
        displacement = found.displacement[boundaries].tolist()
        amplitude = self.conditions.sinusoidal_amplitude / 2
        omega = 2 * math.pi * self.conditions.sinusoidal_frequency
        start = self.time
        sinusoid = 0.0
        phases = []
        for index in range(boundaries.size):
            phases.append(self.phase)

            # detector: ERR pulse from the jittered crossing to the sampling edge
            charge = 0.0
            if transition[index]:
                charge = self.detector_charge(self.phase - displacement[index] - jitter[index])
            self._step(charge / self.unit, self.unit)

            # sinusoidal jitter moves the data centre
            moved = amplitude * math.sin(omega * (self.time - start))
            self.phase = _wrap(self.phase - (moved - sinusoid))
            sinusoid = moved
        margins = margins_at(found, boundaries, sampling_phases(self.blocks, boundaries, phases),
                             self.blocks.latch_setup, self.blocks.latch_hold)
        return margins[settle:]


# FIGURES

def error_rate(margins, sigma):
    """Estimated error rate: mean chance that Gaussian jitter of sigma (UI rms) carries a crossing past the sampling edge."""
    from scipy.special import ndtr

    margins = numpy.asarray(margins, dtype=float)
    if margins.ndim != 1 or margins.size == 0 or not numpy.all(numpy.isfinite(margins)):
        raise ValueError("margins must be a non-empty list of numbers")
    if not sigma > 0:
        raise ValueError("sigma must be positive")
    return float(numpy.mean(ndtr(-margins / sigma)))


def lock(blocks, conditions=None, band=None, trim=None, cycles=500, vfine=None):
    """A link locked in PD: the band nearest a quarter of the data rate at VREF, VCTRL started on the table.

    VFINE stays where RESET leaves it, at VREF, unless a value is given.
    """
    link = Link(blocks, conditions)
    if vfine is not None:
        link.vfine = vfine
    target = link.conditions.data_rate / BITS_PER_RING_PERIOD
    if band is None:
        band = min(range(BANDS), key=lambda code: abs(link._ring(code, blocks.vref) - target))
    trim = blocks.detector_trim if trim is None else trim

    # VCTRL for the target frequency, by bisection over a volt about the table
    low, high = blocks.ring_vctrl[0] - 0.5, blocks.ring_vctrl[-1] + 0.5
    for _ in range(60):
        middle = (low + high) / 2
        if link._ring(band, middle) < target:
            low = middle
        else:
            high = middle
    link.capacitor = link.vctrl = (low + high) / 2
    link.band = band
    return link.run(cycles, "pd", band, trim)


def loop_figures(link):
    """Detector gain (A/UI), ring gain (Hz/V), proportional bandwidth (Hz) and damping at the link's state."""
    step = 1e-3
    detector = TRANSITION_DENSITY * link.conditions.data_rate * (
        link.detector_charge(link.phase + step) - link.detector_charge(link.phase - step)) / (2 * step)
    ring = (link._ring(link.band, link.vctrl + step) - link._ring(link.band, link.vctrl - step)) / (2 * step)
    # phase' = -4 Kv (R Kpd phase + Vc), Vc' = Kpd phase / C
    proportional = BITS_PER_RING_PERIOD * ring * detector * link.blocks.filter_ohms
    natural = math.sqrt(BITS_PER_RING_PERIOD * ring * detector / link.farads)
    return detector, ring, proportional / (2 * math.pi), proportional / (2 * natural)


EYE_PERIODS = 4


def eye_width_ui(blocks, periods=EYE_PERIODS):
    """Eye width (UI) at the buffer output for PRBS7, measured on the model's waveform as the lane measures its own."""
    unit = 1 / Conditions().data_rate
    settle = int(math.ceil(len(blocks.pad_response) * blocks.pulse_step / unit)) + 1
    bits = prbs(7, settle + 127 * periods)
    time, value = pattern_waveform(blocks, bits, unit)
    try:
        width, _ = waveform.eye_width(time, value, unit, settle * unit, time[-1], blocks.latch_offset)
    except waveform.ClosedEye:
        return 0.0
    return width


def front_end_open(blocks, periods=EYE_PERIODS):
    """Whether the buffer output crosses the latch's offset over PRBS7, so that the link can lock at all."""
    unit = 1 / Conditions().data_rate
    try:
        pattern(blocks, prbs(7, 127 * periods), unit)
    except waveform.ClosedEye:
        return False
    return True


STAT_BITS = 16384
STAT_SEED = 0x2545F491         # PRBS31 from all ones carries few transitions for its first ten thousand bits


def bathtub(blocks, phases, conditions=None, bits=STAT_BITS):
    """Estimated error rate at each sampling phase (UI from the data centre), ISI from PRBS31 through the pulse response."""
    conditions = conditions if conditions is not None else Conditions()
    found = pattern(blocks, prbs(31, bits, STAT_SEED), 1 / conditions.data_rate)
    boundaries = numpy.arange(found.first, found.last)
    rates = []
    for phase in phases:
        sampled = sampling_phases(blocks, boundaries, numpy.full(boundaries.size, phase))
        rates.append(error_rate(margins_at(found, boundaries, sampled, blocks.latch_setup, blocks.latch_hold),
                                conditions.random_jitter))
    return numpy.array(rates)


def stat_eye_width_ui(blocks, conditions=None, bits=STAT_BITS, step=1 / 256):
    """Statistical eye width (UI) at an estimated 1e-12, from the bathtub."""
    phases = numpy.arange(-0.5 + step / 2, 0.5, step)
    rates = bathtub(blocks, phases, conditions, bits)
    centre = int(numpy.argmin(rates))
    if rates[centre] > TARGET_RATE:
        return 0.0
    logs = numpy.log10(numpy.maximum(rates, 1e-300))
    target = math.log10(TARGET_RATE)

    def edge(direction):
        index = centre
        while 0 <= index + direction < phases.size and logs[index + direction] <= target:
            index += direction
        if not 0 <= index + direction < phases.size:
            return phases[index]
        inner, outer = logs[index], logs[index + direction]
        return phases[index] + direction * step * (target - inner) / (outer - inner)

    return float(edge(1) - edge(-1))


JTOL_STEPS = 8
JTOL_DOUBLINGS = 7
JTOL_SETTLE = 400e-9
JTOL_PERIODS = 3


def jitter_bits(frequency, data_rate=16e9):
    """Bits of settling and of measurement in one jitter tolerance trial."""
    settle = int(math.ceil(max(2 / frequency, JTOL_SETTLE) * data_rate))
    measure = int(math.ceil(max(JTOL_PERIODS / frequency, 2000 / data_rate) * data_rate))
    return settle, measure


def jitter_search(blocks, frequency, conditions=None, steps=JTOL_STEPS, locked=None):
    """Largest sinusoidal jitter (UIpp) at `frequency` with an estimated error rate of at most 1e-12, and the trials run.

    Each trial runs the closed loop bit by bit over PRBS7. The amplitude doubles
    from 1 UIpp while trials pass, at most JTOL_DOUBLINGS times, then `steps`
    bisections follow.
    """
    conditions = conditions if conditions is not None else Conditions()
    locked = locked if locked is not None else lock(blocks, conditions)
    settle, measure = jitter_bits(frequency, conditions.data_rate)
    span = int(math.ceil(len(blocks.pad_response) * blocks.pulse_step * conditions.data_rate)) + 3
    bits = prbs(7, span + settle + measure)
    trials = []

    def passes(amplitude):
        trial = copy.copy(locked)
        trial.trace = []
        trial.conditions = dataclasses.replace(conditions, sinusoidal_amplitude=amplitude, sinusoidal_frequency=frequency)
        trials.append(amplitude)
        return error_rate(trial.track(bits, settle), conditions.random_jitter) <= TARGET_RATE

    if not passes(0.0):
        return 0.0, len(trials)
    low, high = 0.0, 1.0
    for _ in range(JTOL_DOUBLINGS):
        if not passes(high):
            break
        low, high = high, 2 * high
    else:
        return low, len(trials)
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return low, len(trials)


def jitter_tolerance(blocks, frequency, conditions=None, steps=JTOL_STEPS, locked=None):
    """Largest sinusoidal jitter (UIpp) at `frequency` with an estimated error rate of at most 1e-12."""
    return jitter_search(blocks, frequency, conditions, steps, locked)[0]


LOCK_BITS = 4096
JTOL_FREQUENCIES = (1e6, 2e6, 5e6, 10e6, 20e6, 50e6, 100e6)


def main(arguments=None):
    """Figures of the model on the design values; with a folder, the bathtub and jitter tolerance plots too."""
    from caulix import plots

    arguments = sys.argv[1:] if arguments is None else arguments
    blocks = Blocks.design()
    conditions = Conditions()
    link = lock(blocks, conditions)
    detector, ring, bandwidth, damping = loop_figures(link)
    tolerance, trials = jitter_search(blocks, 20e6, conditions, locked=link)
    margins = copy.copy(link).track(prbs(7, LOCK_BITS))
    settle, measure = jitter_bits(20e6, conditions.data_rate)
    print("Error rates are estimates from the Gaussian tail of the sampled margin, with random jitter of "
          f"{conditions.random_jitter} UI rms and no device noise.")
    print(f"band = {link.band}")
    print(f"trim = {link.trim}")
    print(f"lock_vctrl_v = {link.vctrl:.4f}")
    print(f"lock_phase_ui = {link.phase:.4f}")
    print(f"detector_gain_ua_per_ui = {1e6 * detector:.2f}")
    print(f"ring_gain_ghz_per_v = {ring / 1e9:.3f}")
    print(f"loop_bandwidth_mhz = {bandwidth / 1e6:.2f}")
    print(f"loop_damping = {damping:.3f}")
    print(f"eye_width_ui = {eye_width_ui(blocks):.4f}")
    print(f"eye_width_bits = {127 * EYE_PERIODS}")
    print(f"stat_eye_width_ui = {stat_eye_width_ui(blocks, conditions):.4f}")
    print(f"stat_eye_bits = {STAT_BITS}")
    print(f"random_jitter_ui_rms = {conditions.random_jitter:.4f}")
    print(f"lock_error_rate_estimate = {error_rate(margins, conditions.random_jitter):.3g}")
    print(f"lock_least_margin_ui = {margins.min():.4f}")
    print(f"lock_bits = {margins.size}")
    print(f"jtol_20mhz_uipp = {tolerance:.4f}")
    print(f"jtol_trials = {trials}")
    print(f"jtol_bits_per_trial = {measure}")
    print(f"jtol_settle_bits_per_trial = {settle}")

    if arguments:
        folder = pathlib.Path(arguments[0])
        phases = numpy.linspace(-0.5, 0.5, 201)
        plots.bathtub_plot(phases, bathtub(blocks, phases, conditions), folder / "bathtub.png",
                           "Bathtub, design values, model")
        sweep = [jitter_tolerance(blocks, frequency, conditions, locked=link) for frequency in JTOL_FREQUENCIES]
        for frequency, value in zip(JTOL_FREQUENCIES, sweep):
            print(f"jtol_{frequency / 1e6:g}mhz_uipp = {value:.4f}")
        plots.jitter_tolerance_plot(JTOL_FREQUENCIES, sweep, folder / "jitter_tolerance.png",
                                    "Jitter tolerance at an estimated 1e-12, design values, model")


if __name__ == "__main__":
    main()
