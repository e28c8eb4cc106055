"""The sampling latches' setup, hold and clock phases at the corner, and their sampling margin against the model."""

import dataclasses
import math

import numpy

from caulix import blocks, lane, model, spice, waveform
from caulix.prbs import prbs
from caulix.waveform import MeasurementError

UNIT = lane.UNIT
LATCHES = 4
# Clock pair (0 for CKI, 1 for CKQ) and edge at which each latch closes. Latch k holds while its
# CKP pin lies below its CKN pin, and L2 and L3 take CKI and CKQ swapped.
CLOSING = ((0, False), (1, False), (0, True), (1, True))
READ = UNIT                # decision read in the middle of the 2 UI hold phase
SETTLE = 0.45e-9           # clock buffer and latches from the stand-in's balanced start
EDGE_SPREAD = 0.05 * UNIT  # largest spread of one latch's clock delay over a run


@dataclasses.dataclass
class Sampler:
    """The latches' timing from a sampler run. Times in s, setup, hold and phases in UI."""

    setup: float           # least time from the crossing before to the closing edge at the pins
    hold: float            # least time from the closing edge at the pins to the crossing after
    phases: list           # each latch's closing edge against the ideal quarter spacing, mean taken out
    delay: float           # mean delay from the stand-in's EMF edge to the closing edge at the pins
    period: float          # the stand-in's period
    first_edge: float      # the stand-in's first falling C0 edge
    decisions: int         # decisions that set setup and hold
    buffer_delay: float    # data crossings later than the model's buffer output gives them
    closed: bool = False   # the buffer output did not carry the pattern, so no decision could take new data


# CROSSINGS AND CLOCK EDGES
def directed_crossings(time, value, level=0.0):
    """Times where value crosses level, by linear interpolation, and whether each rises."""
    found = waveform.crossings(time, value, level)
    shifted = numpy.asarray(value, dtype=float) - level
    index = numpy.nonzero(numpy.signbit(shifted[:-1]) != numpy.signbit(shifted[1:]))[0]
    return found, shifted[index + 1] > shifted[index]


def closing_edges(time, clocks, latch):
    """Times at which a latch closes: crossings of its clock pair (CKI or CKQ, P less N) in its closing direction."""
    pair, rising = CLOSING[latch]
    found, direction = directed_crossings(time, clocks[pair])
    return found[direction == rising]


def stand_in_timing(time, sources):
    """Period and first falling C0 edge of the ring stand-in, fitted to the edges of its EMF.

    Each latch's edge of the stand-in must lie a whole number of quarter periods after the
    first C0 edge, which checks that the stand-in's phases are the ideal quarters.
    """
    edges = closing_edges(time, sources, 0)
    if edges.size < 3:
        raise MeasurementError("the stand-in has fewer than three falling C0 edges")
    period, first = numpy.polyfit(numpy.arange(edges.size), edges, 1)
    for latch in range(LATCHES):
        quarters = (closing_edges(time, sources, latch) - first) / (period / 4)
        if quarters.size == 0 or numpy.max(numpy.abs(quarters - numpy.round(quarters))) > 0.01:
            raise MeasurementError(f"the stand-in's edges for latch {latch} are off their quarter of the period")
    return float(period), float(first)


def clock_delays(time, pins, sources, start):
    """Mean delay (s) of each latch's closing edge at its clock pins after start, from the edge of the
    stand-in's EMF that drives it. pins and sources hold CKI and CKQ, and C0 and C90, as P less N."""
    delays = []
    for latch in range(LATCHES):
        edges = closing_edges(time, pins, latch)
        edges = edges[edges > start]
        drives = closing_edges(time, sources, latch)
        if edges.size < 2 or drives.size < 2:
            raise MeasurementError(f"latch {latch} has fewer than two clock edges after {start:g} s")
        index = numpy.searchsorted(drives, edges) - 1
        if numpy.any(index < 0):
            raise MeasurementError(f"a clock edge of latch {latch} comes before any edge of the stand-in")
        delay = edges - drives[index]
        if numpy.ptp(delay) > EDGE_SPREAD:
            raise MeasurementError(f"latch {latch}'s clock delay spreads over {numpy.ptp(delay) * 1e12:.3g} ps")
        delays.append(float(numpy.mean(delay)))
    return numpy.array(delays)


def phase_offsets(delays):
    """Each latch's clock delay against the mean of the four, in UI."""
    delays = numpy.asarray(delays, dtype=float)
    if delays.shape != (LATCHES,) or not numpy.all(numpy.isfinite(delays)):
        raise MeasurementError("phase offsets need four finite clock delays")
    return (delays - delays.mean()) / UNIT


def decisions(time, output, edges, read=READ):
    """Each decision of a latch, 1 where its output is positive a time `read` after its closing edge."""
    edges = numpy.asarray(edges, dtype=float)
    if edges.size == 0 or edges[-1] + read > time[-1]:
        raise MeasurementError("a decision is read after the end of the run")
    return (numpy.interp(edges + read, time, output) > 0).astype(int)


# SETUP AND HOLD
def crossing_offsets(time, data, edges, taken, level=0.0):
    """Offset (UI) of each closing edge from the nearest data crossing, and whether its decision
    took the level after that crossing."""
    found, rising = directed_crossings(time, data, level)
    if found.size < 2:
        raise MeasurementError("the data cross the decision level fewer than twice")
    edges = numpy.asarray(edges, dtype=float)
    index = numpy.clip(numpy.searchsorted(found, edges), 1, found.size - 1)
    nearer = numpy.where(edges - found[index - 1] < found[index] - edges, index - 1, index)
    return (edges - found[nearer]) / UNIT, numpy.asarray(taken) == rising[nearer].astype(int)


def setup_and_hold(offsets, took_new):
    """Setup and hold (UI) from decisions at offsets x = closing edge less nearest data crossing (UI),
    each true where the latch took the level after that crossing.

    Setup is the least x from which on every decision took the new level, and hold is minus the
    largest x up to which every decision kept the old one. A decision then fails where its edge
    lies less than setup after the crossing before it, or less than hold before the crossing after
    it. Between decisions the figures lean to the safe side, by up to the step of the offsets.
    """
    offsets = numpy.asarray(offsets, dtype=float)
    took_new = numpy.asarray(took_new)
    if offsets.ndim != 1 or offsets.shape != took_new.shape or not numpy.all(numpy.isfinite(offsets)):
        raise MeasurementError("setup and hold need one finite offset for each decision")
    if not numpy.all((took_new == 0) | (took_new == 1)):
        raise MeasurementError("a decision is neither the old level nor the new one")
    took_new = took_new.astype(bool)
    kept, took = offsets[~took_new], offsets[took_new]
    if kept.size == 0 or took.size == 0:
        raise MeasurementError("setup and hold need decisions that kept the old level and decisions that took the new one")
    last_kept = kept.max()
    above = took[took > last_kept]
    first_took = took.min()
    below = kept[kept < first_took]
    if above.size == 0 or below.size == 0:
        raise MeasurementError("the decisions do not reach past the latch's uncertain offsets on both sides")
    return float(above.min()), float(-below.max())


# SAMPLER DECKS
# The coarse deck slides 15 bits with runs of seven and four and isolated bits across a wide range
# of offsets. The fine deck then slides runs of seven, the longest of PRBS7, and six slowly across
# the offsets where the coarse deck found the latches deciding, because a transition after a long
# run takes them longest. The odd lengths let every latch see every transition.
COARSE_PATTERN = (0,) * 7 + (1, 0) + (1,) * 4 + (0, 1)
FINE_PATTERN = (0,) * 7 + (1,) * 6
COARSE_SWEEP = (0.22, -0.03)   # UI, closing edge less crossing at the first and last decision
COARSE_BITS = 32
FINE_SWEEP = (0.05, -0.03)     # UI, against the middle of the coarse deck's setup and minus hold
FINE_BITS = 36
LONG_RUN = 7                   # bits, the run whose crossings place the fine deck
# Nominal delays that place the coarse sweep: transmitter edge to buffer crossing through the
# host channel, and stand-in EMF edge to the latch pins, both at tt.
FRONT_DELAY = 170e-12
CLOCK_DELAY = 7e-12
FIRST_EDGE = 281.25e-12        # first falling C0 edge of blocks.CLOCKS
MAXIMUM_SPREAD = 0.05          # UI, of the stand-in's period and first edge from their nominal values


def latch_loads():
    """Clock buffer, sampling latches with data at DP and DN, retimer and XOR gates as
    blocks.DETECTOR wires them.

    The detector's AND gates, which load only the XOR outputs and the window clocks, are left
    out: with them both sampler decks at tt gave setup, hold, phases and delays within 2e-5 UI.
    """
    loads, marker, rest = blocks.DETECTOR.partition("* XOR AND AND GATES")
    gates, _, _ = rest.partition("* GM STAGE")
    if not marker or "Xlatch0 DP DN" not in loads or "Xxor3" not in gates:
        raise spice.SimulationError("blocks.DETECTOR no longer wires the sampling latches and XOR gates")
    xor = [line for line in gates.splitlines() if line.startswith("Xxor")]
    return "\n".join([loads.rstrip(), "* XOR GATES"] + xor)


def front_end(bits, unit, delay):
    """The bench transmitter through AC coupling, the host channel, the termination and the input
    buffer, whose outputs DP and DN drive the latches."""
    lines = ["* TRANSMITTER, AC COUPLING AND CHANNEL", lane.transmitter(bits, delay, unit=unit),
             ".include benches/host_channel.sp"]
    for side in "pn":
        lines += [f"Rtx{side} tx{side} txo{side} 50", f"Cac{side} txo{side} ch{side} 100p",
                  f"Xchannel{side} ch{side} PAD{side} host_channel"]
    lines += ["* TERMINATION AND BUFFER", "Xterm PADp PADn VDD 0 rx_termination",
              "Xbuffer PADp PADn DP DN VBN VDD 0 rx_input_buffer"]
    return "\n".join(lines)


VECTORS = (["v(DP)-v(DN)", "v(PADp)-v(PADn)", "v(CKIP)-v(CKIN)", "v(CKQP)-v(CKQN)", "v(C0PS)-v(C0NS)",
            "v(C90PS)-v(C90NS)"] + [f"v(Q{latch}P)-v(Q{latch}N)" for latch in range(LATCHES)])


def deck(bits, unit, delay, stop, output):
    """The front end into the loaded latches, clocked through the clock buffer by the ring stand-in."""
    lines = [blocks.supply(), "* RING STAND-IN", blocks.CLOCKS, front_end(bits, unit, delay), latch_loads()]
    lines.append(blocks.transient(stop, output, VECTORS, options=blocks.TRANSIENT_WITHOUT_RING))
    return "\n".join(lines)


@dataclasses.dataclass
class Run:
    """The waveforms of a sampler or sliding run on one time axis."""

    time: numpy.ndarray
    data: numpy.ndarray    # buffer output
    pad: numpy.ndarray
    pins: list             # CKI and CKQ at the latch pins
    sources: list          # C0 and C90 EMFs of the stand-in
    outputs: list          # Q0 to Q3


def read(path):
    time, columns = blocks.columns(path, len(VECTORS))
    return Run(time, columns[0], columns[1], columns[2:4], columns[4:6], columns[6:])


@dataclasses.dataclass
class Sweep:
    """The bits, bit period and transmitter delay of one sampler deck."""

    bits: list
    unit: float
    delay: float
    stop: float


def sweep(pattern, start, stop, count, front_delay=FRONT_DELAY, clock_delay=CLOCK_DELAY):
    """The pattern repeated at a bit period that moves the closing edges from `start` to `stop` UI
    past the crossings over `count` bits after SETTLE, numbered from the stand-in's first edge."""
    if not start > stop or count < 1:
        raise MeasurementError(f"a sweep from {start:g} to {stop:g} UI over {count} bits does not slide the data later")
    slide = (start - stop) / count
    unit = UNIT * (1 + slide)
    first = math.ceil((SETTLE - FIRST_EDGE) / UNIT)
    delay = (FIRST_EDGE + clock_delay - front_delay - start * UNIT - first * slide * UNIT) % unit
    end = FIRST_EDGE + (first + count + 2) * UNIT
    return Sweep(list(pattern) * math.ceil((end / unit + 2) / len(pattern)), unit, delay, end)


def sweep_deck(plan, output):
    """The sampler deck of one sweep."""
    return deck(plan.bits, plan.unit, plan.delay, plan.stop, output)


def measured_decisions(run, start):
    """Closing edges after start and decisions of every decision read inside the run, all latches."""
    edges, taken = [], []
    for latch in range(LATCHES):
        found = closing_edges(run.time, run.pins, latch)
        found = found[(found > start) & (found + READ <= run.time[-1])]
        edges.append(found)
        taken.append(decisions(run.time, run.outputs[latch], found))
    return numpy.concatenate(edges), numpy.concatenate(taken)


def crossing_delay(run, plan, level, least=1):
    """Mean delay (s) of the data crossings after SETTLE from the transmitter edges that caused them,
    over the transitions after a run of `least` bits or more."""
    found = waveform.crossings(run.time, run.data, level, SETTLE, run.time[-1])
    boundary = numpy.round((found - plan.delay - FRONT_DELAY) / plan.unit).astype(int)
    bits = numpy.asarray(plan.bits)
    after = [index for index, edge in enumerate(boundary)
             if edge >= least and edge < bits.size and len(set(bits[edge - least:edge])) == 1 and bits[edge] != bits[edge - 1]]
    if not after:
        raise MeasurementError(f"no crossing of the sampler run follows a run of {least} bits")
    return float(numpy.mean(found[after] - plan.delay - boundary[after] * plan.unit))


def closed(run, level):
    """Whether the buffer output crosses the latch's offset after SETTLE less than half as often as
    the pads cross zero, so that it does not carry the pattern. Pads without the pattern leave the
    run unusable."""
    pads = waveform.crossings(run.time, run.pad, 0.0, SETTLE, run.time[-1]).size
    if pads < 4:
        raise MeasurementError("the pads carry no pattern in the sampler run")
    return waveform.crossings(run.time, run.data, level, SETTLE, run.time[-1]).size < pads / 2


def run_decks(simulate, level):
    """Run the coarse deck and then the fine deck placed from it, through simulate(name, body), which
    gives the path of what the deck wrote. Give each run's path and plan; a closed buffer output
    leaves the fine deck out."""
    coarse = sweep(COARSE_PATTERN, *COARSE_SWEEP, COARSE_BITS)
    path = simulate("sampler_coarse", sweep_deck(coarse, "sampler_coarse.txt"))
    run = read(path)
    if closed(run, level):
        return [(path, coarse)]
    edges, taken = measured_decisions(run, SETTLE)
    setup, hold = setup_and_hold(*crossing_offsets(run.time, run.data, edges, taken, level))
    middle = (setup - hold) / 2
    delays = clock_delays(run.time, run.pins, run.sources, SETTLE)
    fine = sweep(FINE_PATTERN, middle + FINE_SWEEP[0], middle + FINE_SWEEP[1], FINE_BITS,
                 crossing_delay(run, coarse, level, LONG_RUN), float(delays.mean()))
    return [(path, coarse), (simulate("sampler_fine", sweep_deck(fine, "sampler_fine.txt")), fine)]


def buffer_delays(run, plan, front):
    """Data crossings of a sampler run after SETTLE less those of the model's buffer output for the
    same bits, front holding the model's figures of pads and buffer."""
    found = waveform.crossings(run.time, run.data, front.latch_offset, SETTLE, run.time[-1])
    time, value = model.pattern_waveform(sent_every(front, plan.unit), plan.bits, plan.unit)
    predicted = waveform.crossings(time, value, front.latch_offset) + plan.delay
    if found.size == 0 or predicted.size == 0:
        raise MeasurementError("the sampler run or the model's buffer output does not cross")
    index = numpy.clip(numpy.searchsorted(predicted, found), 1, predicted.size - 1)
    nearer = numpy.where(found - predicted[index - 1] < predicted[index] - found, index - 1, index)
    difference = found - predicted[nearer]
    if numpy.max(numpy.abs(difference)) > 0.25 * UNIT:
        raise MeasurementError("the model's buffer output misses a crossing of the sampler run")
    return difference


def front_figures(pad, step, inputs, outputs, hertz, level):
    """Model figures of the pads, the buffer and the latch's offset, the rest at their design values."""
    return dataclasses.replace(model.Blocks.design(), pad_response=list(pad), pulse_step=step, buffer_input=list(inputs),
                               buffer_output=list(outputs), buffer_hertz=hertz, buffer_delay=0.0, latch_offset=level)


def sampler_figures(runs, front):
    """Setup, hold and clock timing of the latches, and the buffer's delay beyond the model's, from the
    sampler decks' runs, each a path and its plan. front holds the model's figures of pads and buffer
    and the latch's offset.

    A buffer output that does not carry the pattern across the latch's offset gives the latches no
    window: setup and hold are then half a UI each, so that no sampling phase keeps a margin.
    """
    level = front.latch_offset
    loaded = [(read(path), plan) for path, plan in runs]
    run = loaded[0][0]
    period, first = stand_in_timing(run.time, run.sources)
    if abs(period - 4 * UNIT) > MAXIMUM_SPREAD * UNIT or abs(first - FIRST_EDGE) > MAXIMUM_SPREAD * UNIT:
        raise MeasurementError("the ring stand-in no longer runs at 4 GHz from its first edge")
    delays = clock_delays(run.time, run.pins, run.sources, SETTLE)
    timing = dict(phases=[float(value) for value in phase_offsets(delays)], delay=float(delays.mean()),
                  period=period, first_edge=first)
    if closed(run, level):
        return Sampler(setup=0.5, hold=0.5, decisions=0, closed=True, buffer_delay=0.0, **timing)
    offsets, took, differences = [], [], []
    for run, plan in loaded:
        edges, taken = measured_decisions(run, SETTLE)
        found = crossing_offsets(run.time, run.data, edges, taken, level)
        offsets.append(found[0])
        took.append(found[1])
        differences.append(buffer_delays(run, plan, front))
    setup, hold = setup_and_hold(numpy.concatenate(offsets), numpy.concatenate(took))
    return Sampler(setup=setup, hold=hold, decisions=int(sum(value.size for value in offsets)),
                   buffer_delay=float(numpy.mean(numpy.concatenate(differences))), **timing)


# SLIDING RUN
# PRBS7 whose bit period exceeds a quarter of the stand-in's by SLIDE / SLIDE_BITS, so that the
# sampling phase slides from SLIDE / 2 late to SLIDE / 2 early over the decisions compared.
SLIDE = 1.2                # UI
SLIDE_BITS = 144


def widened(response, step, width, new_width):
    """Pulse response for a pulse of new_width from one for a pulse of width, both sampled at step.

    A step is the sum of pulses that follow each other, so the response to a wider pulse is
    that step's response less itself delayed by the new width.
    """
    response = numpy.asarray(response, dtype=float)
    if response.ndim != 1 or response.size < 2 or not 0 < width <= response.size * step or new_width <= 0:
        raise MeasurementError("widening needs a sampled pulse response longer than its pulse")
    time = numpy.arange(response.size) * step
    copies = math.ceil(time[-1] / width) + 1
    rising = sum(numpy.interp(time - index * width, time, response, left=0.0) for index in range(copies))
    return rising - numpy.interp(time - new_width, time, rising, left=0.0)


def circular_phase(times, unit):
    """Mean phase (UI, from 0 to 1) of times against a grid of period unit."""
    angle = numpy.angle(numpy.mean(numpy.exp(2j * numpy.pi * numpy.asarray(times) / unit)))
    return float(angle / (2 * numpy.pi) % 1.0)


def sent_every(figures, unit):
    """Block figures whose pad response is that of a pulse one `unit` wide, for bits sent every unit."""
    return dataclasses.replace(figures, pad_response=list(widened(figures.pad_response, figures.pulse_step, UNIT, unit)))


def centre_delay(figures, bits, unit):
    """Time from a bit's start at the transmitter to its data centre at the model's buffer output,
    for bits sent every unit: the mean crossing phase, with the whole UI of delay that an isolated
    bit shows, plus half a UI.

    Crossings within the pulse response's span of the first bit are left out, because the output
    rests at the latch's offset until the first bit arrives.
    """
    span = len(figures.pad_response) * figures.pulse_step
    time, value = model.pattern_waveform(figures, bits, unit)
    found = waveform.crossings(time, value, figures.latch_offset)
    found = found[found > span]
    if found.size < 4:
        raise waveform.ClosedEye("the model's buffer output crosses the latch's offset fewer than four times")
    lead = math.ceil(span / unit) + 1
    time, value = model.pattern_waveform(figures, [0] * lead + [1] + [0] * lead, unit)
    isolated = waveform.crossings(time, value, figures.latch_offset, lead * unit, time[-1])
    if isolated.size < 2:
        raise waveform.ClosedEye("an isolated bit does not cross the latch's offset in the model")
    phase = circular_phase(found, unit)
    whole = round((isolated[0] - lead * unit) / unit - phase)
    return (whole + phase + 0.5) * unit


@dataclasses.dataclass
class Slide:
    """Timing of the sliding run. Decision m is the m-th closing edge from the stand-in's first,
    by latch m modulo 4, and it decides bit m - shift, so that bit n goes to latch n modulo 4."""

    bits: list
    unit: float            # bit period, s
    delay: float           # transmitter delay of bit 0, s
    shift: int             # decision index less bit index, a multiple of 4
    first: int             # first decision compared
    count: int             # decisions compared
    centre: float          # s, transmitter bit start to data centre at the buffer, in the model
    offset: float          # UI, predicted sampling centre against the data centre
    stop: float            # s


def edge_time(timing, decision):
    """The sampler deck's prediction of decision m's closing edge at the latch pins."""
    latch = decision % LATCHES
    return (timing.first_edge + (decision // LATCHES) * timing.period + latch * timing.period / LATCHES
            + timing.delay + timing.phases[latch] * UNIT)


def slide_plan(figures, timing, count=SLIDE_BITS, span=SLIDE):
    """Bits, bit period and transmitter delay of the sliding run, its middle decision at the model's
    predicted centre: the data centre moved by half of setup less hold.

    The decisions compared start after SETTLE and at the first bit that follows a crossing.
    """
    unit = UNIT * (1 + span / count)
    settled = math.ceil((SETTLE - timing.first_edge) / (timing.period / LATCHES))
    latest = edge_time(timing, settled + count + 3 * LATCHES) + READ + 2 * UNIT
    bits = prbs(7, math.ceil(latest / unit) + 1)
    leading = int(numpy.argmax(numpy.diff(bits) != 0)) + 1
    centre = centre_delay(sent_every(figures, unit), bits, unit)
    offset = (figures.latch_setup - figures.latch_hold) / 2 * UNIT / unit
    first = settled
    # Shift decisions against bits by whole groups of four, which keeps the transmitter's delay
    # positive. A later first decision moves the middle and may ask for another shift.
    for _ in range(3):
        middle = first + count // 2
        raw = edge_time(timing, middle) - timing.phases[middle % LATCHES] * UNIT - middle * unit - centre - offset * unit
        shift = LATCHES * max(0, math.ceil(-raw / (LATCHES * unit)))
        if max(settled, shift + leading) == first:
            break
        first = max(settled, shift + leading)
    else:
        raise MeasurementError("the sliding run's first decision and shift do not settle")
    if first > settled + 3 * LATCHES or shift > 2 * LATCHES:
        raise MeasurementError(f"the sliding run needs its decisions shifted by {shift} bits")
    stop = edge_time(timing, first + count - 1) + READ + 2 * UNIT
    return Slide(list(bits), unit, raw + shift * unit, shift, first, count, centre, offset, stop)


def slide_deck(plan, output):
    """The sampler deck's circuit carrying the sliding run."""
    return deck(plan.bits, plan.unit, plan.delay, plan.stop, output)


def slide_phases(plan, timing):
    """Decision indices compared, and each one's phase (UI) from the predicted centre, positive late."""
    compared = numpy.arange(plan.first, plan.first + plan.count)
    edges = numpy.array([edge_time(timing, decision) for decision in compared])
    centres = plan.delay + (compared - plan.shift) * plan.unit + plan.centre
    return compared, (edges - centres) / plan.unit - plan.offset


def model_errors(figures, plan, timing):
    """The model's errors at the compared decisions: a margin below zero at the predicted edge, on the
    model's buffer waveform for the run's bits, with the measured setup and hold and no jitter."""
    time, value = model.pattern_waveform(sent_every(figures, plan.unit), plan.bits, plan.unit)
    found = (waveform.crossings(time, value, figures.latch_offset) + plan.delay) / plan.unit
    compared, phases = slide_phases(plan, timing)
    pattern = model.Pattern(found, (plan.delay + plan.centre) / plan.unit, 0, 0, numpy.zeros(0, bool), numpy.zeros(0))
    margins = model.margins_at(pattern, compared - plan.shift, phases + plan.offset,
                               figures.latch_setup * UNIT / plan.unit, figures.latch_hold * UNIT / plan.unit)
    return margins < 0


def transistor_errors(run, plan, timing):
    """The latches' errors at the compared decisions of the sliding run, against the bits sent, and
    the largest distance (s) of a closing edge from the sampler deck's prediction."""
    compared = numpy.arange(plan.first, plan.first + plan.count)
    errors = numpy.full(compared.size, -1)
    worst = 0.0
    for latch in range(LATCHES):
        edges = closing_edges(run.time, run.pins, latch)
        edges = edges[(edges > SETTLE - UNIT) & (edges + READ <= run.time[-1])]
        taken = decisions(run.time, run.outputs[latch], edges)
        for edge, decision in zip(edges, taken):
            index = int(round((edge - timing.first_edge - timing.delay) / (timing.period / LATCHES)))
            if index % LATCHES != latch:
                raise MeasurementError(f"a closing edge of latch {latch} falls on latch {index % LATCHES}'s slot")
            worst = max(worst, abs(edge - edge_time(timing, index)))
            if compared[0] <= index <= compared[-1]:
                errors[index - compared[0]] = int(decision != plan.bits[index - plan.shift])
    if numpy.any(errors < 0):
        raise MeasurementError(f"{numpy.sum(errors < 0)} compared decisions have no closing edge in the run")
    if worst > EDGE_SPREAD:
        raise MeasurementError(f"a closing edge lies {worst * 1e12:.3g} ps from the sampler deck's prediction")
    return errors.astype(bool), worst


def first_errors(phases, errors):
    """Phases (UI) of the errors nearest the centre, early and late, with no error between them and at
    least one decision there."""
    phases = numpy.asarray(phases, dtype=float)
    errors = numpy.asarray(errors, dtype=bool)
    if phases.ndim != 1 or phases.shape != errors.shape or not numpy.all(numpy.isfinite(phases)):
        raise MeasurementError("first errors need one finite phase for each decision")
    early, late = phases[errors & (phases < 0)], phases[errors & (phases >= 0)]
    if early.size == 0 or late.size == 0:
        raise MeasurementError(f"the run makes {early.size} errors early and {late.size} late, some on each side needed")
    early, late = early.max(), late.min()
    if not numpy.any((phases > early) & (phases < late)):
        raise MeasurementError("the errors leave no error-free window")
    return float(early), float(late)


@dataclasses.dataclass
class Comparison:
    """First-error phases (UI from the predicted centre) of the transistors and of the model."""

    early: float
    late: float
    model_early: float
    model_late: float
    errors: int
    model_errors: int
    disagreements: int
    decisions: int
    edge_error: float      # s, largest distance of a closing edge from its prediction
    seconds: float         # CPU s of the run

    def difference(self):
        """Model against transistors, the worse of the two edges (UI)."""
        return max(abs(self.model_early - self.early), abs(self.model_late - self.late))


def sliding_margin(figures, timing, folder):
    """Run the sliding PRBS7 deck and compare the latches' first errors with the model's prediction."""
    plan = slide_plan(figures, timing)
    _, seconds = spice.run_timed("sliding", slide_deck(plan, "sliding.txt"), folder, ["sliding.txt"])
    run = read(folder / "sliding.txt")
    errors, worst = transistor_errors(run, plan, timing)
    predicted = model_errors(figures, plan, timing)
    _, phases = slide_phases(plan, timing)
    early, late = first_errors(phases, errors)
    model_early, model_late = first_errors(phases, predicted)
    return Comparison(early, late, model_early, model_late, int(errors.sum()), int(predicted.sum()),
                      int(numpy.sum(errors != predicted)), int(errors.size), worst, seconds)
