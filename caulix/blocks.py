"""Block measurements at the corner that signoff gives, as the link model's parameters."""

import concurrent.futures
import os
import sys
import time

import numpy

from caulix import lane, model, sampler, spice, waveform
from caulix.model import Blocks, BlocksError, buffer_waveform
from caulix.prbs import prbs
from caulix.waveform import MeasurementError

UNIT = lane.UNIT
BANDS = 8
RING_VCTRL = (0.20, 0.275, 0.35, 0.425, 0.50)
LEAKAGE_VCTRL = (0.20, 0.35, 0.50)
TRIMS = 8
DETECTOR_TRIM = 4
CAL_BAND_TARGET = 4.0e9
EDGE = 20e-12              # CMOS control edges
SOURCE_OHMS = 1e3          # CMOS controls and VCTRL, as from the loop filter
TRANSIENT = ".options klu method=trap pivrel=0.1"
# Decks without the ring keep the default pivrel. With pivrel=0.1, which only the ring's
# varactors need, the PD deck of one seed at ff_cold found no operating point.
TRANSIENT_WITHOUT_RING = ".options klu method=trap"
# Shunt every node of the decks that draw the gm stage by 1e11 ohm, 7 pA at 0.7 V, which moves a
# CAL or PD charge by under 1e-20 C a period. The first CAL enable flops left stack nodes between
# two off devices, and the drawn stage's operating point at ff_cold failed at every pivot
# threshold. The flops now drive every node, and the drawn seeds at ff_cold have not run without
# the shunt since. Decks that read leakage keep their own options.
GM_SHUNT = " rshunt=1e11"
MAXIMUM_STEP = "2p"

# No latch offset for nominal devices. The offset bench over the mismatch seeds gives the spread.
LATCH_OFFSET = 0.0


# MEASUREMENTS
def whole_periods(time, clock, start, stop, multiple=1):
    """First and last crossing of a differential clock that bound the most whole periods
    between start and stop, in a multiple of MULTIPLE periods, and the count of those periods."""
    found = waveform.crossings(time, clock, 0.0, start, stop)
    periods = (found.size - 1) // 2 // multiple * multiple
    if periods < 1:
        raise MeasurementError(f"no {multiple} whole clock periods between {start:g} and {stop:g} s")
    return found[0], found[2 * periods], periods


def mean_between(time, value, start, stop):
    """Mean of a piecewise-linear waveform between start and stop, which must lie inside the run."""
    waveform.window(time, value, start, stop)
    inside = (time > start) & (time < stop)
    span = numpy.concatenate([[start], time[inside], [stop]])
    return numpy.trapezoid(numpy.interp(span, time, value), span) / (stop - start)


def period_samples(time, clocks, vectors, start, stop):
    """Frequency of every whole period of each differential clock between start and stop, and the
    mean of each vector over that period, in the order of the periods' middles.

    Every zero crossing starts a period, so four ring phases give eight periods a period of time.
    """
    found = []
    for clock in clocks:
        edges = waveform.crossings(time, clock, 0.0, start, stop)
        for first, last in zip(edges[:-2], edges[2:]):
            means = [mean_between(time, vector, first, last) for vector in vectors]
            found.append(((first + last) / 2, 1 / (last - first), *means))
    if not found:
        raise MeasurementError(f"no whole clock period between {start:g} and {stop:g} s")
    found.sort()
    columns = numpy.array(found)[:, 1:]
    return columns[:, 0], [columns[:, 1 + index] for index in range(len(vectors))]


def settling_point(hertz, volts, target):
    """Frequency at the target VCTRL from period samples taken while VCTRL settles onto it.

    VCTRL settles on one exponential through its source resistance, and the ring follows VSHIFT
    a little later, so the samples lie on a line that is steeper than the local gain. That line
    carries them to the target.
    """
    hertz = numpy.asarray(hertz, dtype=float)
    volts = numpy.asarray(volts, dtype=float)
    if hertz.size < SETTLING_SAMPLES or hertz.shape != volts.shape:
        raise MeasurementError(f"{hertz.size} period samples while VCTRL settles, {SETTLING_SAMPLES} needed")
    if not (numpy.all(numpy.isfinite(hertz)) and numpy.all(numpy.isfinite(volts))):
        raise MeasurementError("a period sample is not a number")
    spread = volts.max() - volts.min()
    reach = abs(target - volts.mean())
    if spread <= 0 or reach > SETTLING_REACH * spread:
        raise MeasurementError(f"the samples span {spread * 1e3:.3g} mV of VCTRL, too little to reach "
                               f"{reach * 1e3:.3g} mV to the target")
    slope, intercept = numpy.polyfit(volts - target, hertz, 1)
    if slope <= 0:
        raise MeasurementError("the ring slows as VCTRL settles upwards")
    return float(intercept)


def table_point(hertz, volts, target, gain):
    """Frequency at the target VCTRL from one measured nearby, moved along the local gain."""
    return hertz + gain * (target - volts)


def local_gain(vctrl, hertz):
    """Slope of frequency against VCTRL at each point, second order at the ends as well."""
    vctrl = numpy.asarray(vctrl, dtype=float)
    hertz = numpy.asarray(hertz, dtype=float)
    if vctrl.size < 3 or hertz.shape != vctrl.shape or numpy.any(numpy.diff(vctrl) <= 0):
        raise MeasurementError("the local gain needs three points or more at rising VCTRL")
    return numpy.gradient(hertz, vctrl, edge_order=2)


def charge(time, current, start, stop):
    """Charge of a current between start and stop, by the trapezoid rule.

    Integrate from the bounds themselves: a window cut at the samples would drop up to a time
    step at each end, 50 aC of a CAL pulse that sits on a ring crossing.
    """
    return mean_between(time, current, start, stop) * (stop - start)


def charge_per_period(time, current, clocks, start, stop, multiple=1):
    """Mean charge of a current over the whole periods of each differential clock between start and
    stop, in a multiple of MULTIPLE periods, averaged over the clocks that have them."""
    found = []
    for clock in clocks:
        try:
            first, last, periods = whole_periods(time, clock, start, stop, multiple)
        except MeasurementError:
            continue
        found.append(charge(time, current, first, last) / periods)
    if not found:
        raise MeasurementError(f"no clock has a whole period between {start:g} and {stop:g} s")
    return float(numpy.mean(found))


def sampling_phase(time, data, clocks, start, stop):
    """Mean position of the sampling edges against the data centres, in UI, positive when late.

    Each zero crossing of a clock in clocks is the falling edge of one of the four phases.
    """
    crossings = waveform.crossings(time, data, 0.0, start, stop)
    edges = numpy.sort(numpy.concatenate([waveform.crossings(time, clock) for clock in clocks]))
    offsets = []
    for crossing in crossings:
        after = edges[edges > crossing]
        if after.size and after[0] - crossing < UNIT:
            offsets.append((after[0] - crossing) / UNIT - 0.5)
    if len(offsets) < 4:
        raise MeasurementError(f"only {len(offsets)} data crossings with a sampling edge between {start:g} and {stop:g} s")
    return float(numpy.mean(offsets))


def flip_point(inputs, decisions):
    """Input at which a comparator's decisions change from 0 to 1, for inputs that rise.

    The flip lies midway between the last input decided 0 and the first decided 1, and the
    decisions must change exactly once.
    """
    inputs = numpy.asarray(inputs, dtype=float)
    decisions = numpy.asarray(decisions)
    if inputs.size < 2 or inputs.shape != decisions.shape or numpy.any(numpy.diff(inputs) <= 0):
        raise MeasurementError("the flip point needs two inputs or more, rising, each with a decision")
    if not numpy.all((decisions == 0) | (decisions == 1)):
        raise MeasurementError("a decision is neither 0 nor 1")
    changes = numpy.nonzero(numpy.diff(decisions))[0]
    if changes.size != 1 or decisions[0] != 0:
        raise MeasurementError(f"the decisions change {changes.size} times, once from 0 to 1 expected")
    return float((inputs[changes[0]] + inputs[changes[0] + 1]) / 2)


def pulse_difference(time, pulsed, quiet, start, step, count):
    """Samples of pulsed less quiet on one time axis, from start at the given step."""
    if count < 2 or step <= 0:
        raise MeasurementError("the pulse response needs two samples or more at a positive step")
    grid = start + step * numpy.arange(count)
    inside, pulsed = waveform.window(time, pulsed, grid[0], grid[-1])
    _, quiet = waveform.window(time, quiet, grid[0], grid[-1])
    return numpy.interp(grid, inside, pulsed - quiet)


def thevenin(volts, amperes):
    """Source resistance from two operating points with different injected currents."""
    if len(volts) != 2 or len(amperes) != 2 or amperes[1] == amperes[0]:
        raise MeasurementError("the source resistance needs two points at different currents")
    return (volts[1] - volts[0]) / (amperes[1] - amperes[0])


def results(text, names):
    """Values that a deck echoed as 'result NAME VALUE', every name present exactly once."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "result":
            if words[1] in found:
                raise MeasurementError(f"the log gives {words[1]} twice")
            try:
                found[words[1]] = float(words[2])
            except ValueError:
                raise MeasurementError(f"the log gives {words[1]} as {words[2]}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"the log gives no {', '.join(missing)}")
    if not all(numpy.isfinite(value) for value in found.values()):
        raise MeasurementError("the log gives a value that is not a number")
    return found


def columns(path, count):
    """A wrdata file as a time axis and count vectors, with a doubled time point kept once."""
    data = spice.table(path)
    if data.shape[1] != 2 * count:
        raise spice.SimulationError(f"{path} has {data.shape[1]} columns, {2 * count} expected")
    # ngspice can write one time point twice at a breakpoint: keep the later
    keep = numpy.append(numpy.diff(data[:, 0]) > 0, True)
    data = data[keep]
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


# DECK PIECES
def supply():
    """The supply, the bias reference and one rx_bias."""
    return "\n".join(["* SUPPLY AND BIAS", "Vdd VDD 0 {vdd}", "Iref VDD IREF 20u", "Xbias IREF VBN VREF VDD 0 rx_bias"])


def staircase(levels):
    """PWL points for levels held from each time on, changing with an EDGE ramp."""
    (first, value), points = levels[0], [f"0 {levels[0][1]:.6g}"]
    if first != 0:
        raise ValueError("a staircase starts at time 0")
    for moment, level in levels[1:]:
        if level != value:
            points.append(f"{moment:.6g} {value:.6g} {moment + EDGE:.6g} {level:.6g}")
            value = level
    return "PWL(" + " ".join(points) + ")"


def control(name, source):
    """A CMOS control or VCTRL through the source resistance of its driver."""
    return f"V{name} {name}_source 0 {source}\nR{name} {name}_source {name} {SOURCE_OHMS:g}"


# The gm stage's CAL phase slicers, as rx_gm_stage places them, with their tails off as outside CAL.
# The gates and dummy pairs behind them do not touch the ring.
CAL_INPUTS = "\n".join(["* CAL INPUTS OF THE GM STAGE"] + [
    f"Xslicer{phase} C{phase}P C{phase}N D{phase}P D{phase}N 0 VDD 0 rx_gm_phase_slicer" for phase in (0, 45, 90, 135)])


def ring_load(cal_inputs=True):
    """The ring's load in the slice: clock buffer with its latch and window pins, the gm stage's CAL
    gates as outside CAL, converter."""
    lines = ["* RING LOAD",
             "* Clock buffer on C0 and C90, with the clock pins of the latches it drives (CKI five and",
             "* CKQ seven, 2.5 fF a pin) and the window pins of the AND gates.",
             "Xclock C0P C0N C90P C90N CKIP CKIN CKQP CKQN W2IP W2IN W2QP W2QN W30P W30N W31P W31N",
             "+ W32P W32N W33P W33N VBN VDD 0 rx_clock_buffer"]
    pins = {"CKIP": 12, "CKIN": 12, "CKQP": 18, "CKQN": 18, "W2IP": 5, "W2IN": 5, "W2QP": 5, "W2QN": 5}
    pins |= {f"W3{index}{side}": 3 for index in range(4) for side in "PN"}
    lines += [f"C{pin} {pin} 0 {{{femto}f*cscale}}" for pin, femto in pins.items()]
    if cal_inputs:
        lines.append(CAL_INPUTS)
    lines += ["* Converter to the dividers, with the divider's clock input",
              "Xconvert C0P C0N CLK VBN VDD 0 rx_cml_to_cmos",
              "CDIVIDER CLK 0 {1f*cscale}"]
    return "\n".join(lines)


RING = ("Xring VCTRL VFINE BAND0 BAND1 BAND2 C0P C0N C45P C45N C90P C90N C135P C135N VBN VDD 0 rx_ring\n"
        "* Start stage 1 unbalanced, because the balanced operating point would hold the ring still.\n"
        ".ic v(C0P)={vdd} v(C0N)={vdd-0.3}")


def transient(stop, output, vectors, step=MAXIMUM_STEP, options=TRANSIENT):
    """Integration settings and the run that writes the vectors."""
    return "\n".join(["* RUN", options, ".control", f"tran 0.5p {stop:.6g} 0 {step}",
                      f"wrdata {output} " + " ".join(vectors), ".endc"])


def corner_volts():
    """The corner's supply, from the environment that signoff sets."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise spice.SimulationError("SIGNOFF_VDD is not set: run the bench through signoff") from None


def corner_scale(name):
    """The corner's rscale or cscale, from the environment that signoff sets."""
    try:
        return float(os.environ[f"SIGNOFF_{name.upper()}"])
    except (KeyError, ValueError):
        raise spice.SimulationError(f"SIGNOFF_{name.upper()} is not set: run the bench through signoff") from None


# RING TABLE
# VCTRL climbs through the even bands and falls through the odd ones. A settling line reads a
# megahertz or two apart in the two directions, so each band keeps its direction.
RING_DECKS = ((0, 1, 2, 3), (4, 5, 6, 7))
RING_PHASES = ("C0", "C45", "C90", "C135")
RING_START = 2.5e-9        # ring start-up and the kick-back settling of VBN
RING_SETTLE = 0.3e-9       # after a VCTRL step, before the period samples of the settling line
BAND_SETTLE = 0.6e-9       # after a step of BAND0 alone, at fixed VCTRL
# A step of BAND1 or BAND2 waits longer, because the select inverters slew the gates of the
# larger band varactors: at ss_hot band 1 to 2 read 30 MHz low after 0.4 ns and 0.2 MHz after 1.5 ns.
SELECT_SETTLE = 1.5e-9
# Three whole periods or more of the four phases start in the first 0.15 ns of the window at
# 3.3 GHz, the slowest table point at ss_hot.
RING_WINDOW = 0.45e-9
SETTLING_SAMPLES = 3
SETTLING_REACH = 8         # furthest reach to the target, in spans of the samples' VCTRL
# The fine gain is read after the last band of its deck: FINE_BAND at the middle VCTRL with VFINE
# at its midpoint, then VFINE raised by FINE_STEP at the same VCTRL.
FINE_BAND = 4
FINE_STEP = 0.025          # V
# After the band step and the 150 mV step of VCTRL from the deck's last point. The ring lags a
# settling VCTRL, so the reference waits as long as a select step although VCTRL is taken back
# along the local gain.
FINE_REFERENCE_SETTLE = SELECT_SETTLE
FINE_SETTLE = 0.6e-9       # three time constants of VFINE behind 1 kohm


def ring_schedule(bands):
    """Band, VCTRL, time of change and measuring window of each point, in the order run.

    VCTRL climbs through the points in one band and falls in the next, so that a band
    step finds VCTRL already in place.
    """
    points, now = [], 0.0
    for index, band in enumerate(bands):
        order = RING_VCTRL if index % 2 == 0 else RING_VCTRL[::-1]
        for position, volts in enumerate(order):
            if not points:
                settle = RING_START
            elif position:
                settle = RING_SETTLE
            else:
                settle = BAND_SETTLE if points[-1][0] ^ band == 1 else SELECT_SETTLE
            points.append((band, volts, now, now + settle, now + settle + RING_WINDOW))
            now += settle + RING_WINDOW
    return points


def fine_points(schedule):
    """Band, VCTRL, VFINE, time of change and measuring window of the fine gain's reference point
    and of its point with VFINE raised, after the schedule of a deck."""
    now = schedule[-1][4]
    band, volts = FINE_BAND, RING_VCTRL[2]
    start = now + FINE_REFERENCE_SETTLE
    reference = (band, volts, model.FINE_MIDPOINT, now, start, start + RING_WINDOW)
    now = start + RING_WINDOW
    raised = (band, volts, model.FINE_MIDPOINT + FINE_STEP, now, now + FINE_SETTLE, now + FINE_SETTLE + RING_WINDOW)
    return reference, raised


def ring_deck(bands, output):
    """The ring with its load, VCTRL and band stepped through the table points of the bands, VFINE
    at its midpoint, and the fine gain's two points last where the bands hold FINE_BAND."""
    schedule = ring_schedule(bands)
    points = [(band, volts, model.FINE_MIDPOINT, change) for band, volts, change, _, _ in schedule]
    stop = schedule[-1][4]
    if FINE_BAND in bands:
        for band, volts, fine, change, _, stop in fine_points(schedule):
            points.append((band, volts, fine, change))
    lines = [supply(), "* VCTRL AND VFINE THROUGH 1 KOHM, BAND BITS"]
    lines.append(control("VCTRL", staircase([(change, volts) for _, volts, _, change in points])))
    lines.append(control("VFINE", staircase([(change, fine) for _, _, fine, change in points])))
    for bit in range(3):
        lines.append(control(f"BAND{bit}", staircase([(change, corner_volts() * (band >> bit & 1)) for band, _, _, change in points])))
    lines += ["* RING", RING, ring_load()]
    vectors = [f"v({phase}P)-v({phase}N)" for phase in RING_PHASES] + ["v(VCTRL)", "v(VFINE)"]
    lines.append(transient(stop + 2 * UNIT, output, vectors))
    return "\n".join(lines)


def ring_run(path):
    """The four ring phases, VCTRL and VFINE of a ring deck's run."""
    time, vectors = columns(path, len(RING_PHASES) + 2)
    return time, vectors[:len(RING_PHASES)], vectors[-2], vectors[-1]


def ring_table(path, bands):
    """Frequency at each table point of the bands, and the local gain there.

    A point after a VCTRL step comes from its settling line. The first point and each point after
    a band step find VCTRL held, and their small offset from the target goes along the local gain.
    """
    time, clocks, vctrl, _ = ring_run(path)
    schedule = ring_schedule(bands)
    measured = {}
    for index, (band, volts, _, start, stop) in enumerate(schedule):
        hertz, (reached,) = period_samples(time, clocks, [vctrl], start, stop)
        if index and schedule[index - 1][0] == band:
            measured[band, volts] = (settling_point(hertz, reached, volts), volts)
        else:
            measured[band, volts] = (float(numpy.mean(hertz)), float(numpy.mean(reached)))
    table, gains = {}, {}
    for band in bands:
        hertz = numpy.array([measured[band, volts][0] for volts in RING_VCTRL])
        reached = numpy.array([measured[band, volts][1] for volts in RING_VCTRL])
        gain = local_gain(reached, hertz)
        table[band] = table_point(hertz, reached, numpy.array(RING_VCTRL), gain)
        gains[band] = local_gain(RING_VCTRL, table[band])
    return table, gains


def fine_slope(reference, raised, gain):
    """Ring frequency per volt of VFINE between two readings of frequency, VCTRL and VFINE, the
    second with VFINE raised, each taken to the middle VCTRL along the local gain."""
    rise = raised[2] - reference[2]
    if rise < FINE_STEP / 2:
        raise MeasurementError(f"VFINE rose {rise * 1e3:.3g} mV for the fine gain, {FINE_STEP * 1e3:g} mV asked")
    middle = RING_VCTRL[2]
    return (table_point(raised[0], raised[1], middle, gain) - table_point(reference[0], reference[1], middle, gain)) / rise


def fine_gain(path, bands, gains):
    """Fine gain (Hz/V) about VFINE's midpoint from the last two points of the ring deck of these bands."""
    time, clocks, vctrl, vfine = ring_run(path)
    readings = []
    for _, _, _, _, start, stop in fine_points(ring_schedule(bands)):
        hertz, (reached, fine) = period_samples(time, clocks, [vctrl, vfine], start, stop)
        readings.append((float(numpy.mean(hertz)), float(numpy.mean(reached)), float(numpy.mean(fine))))
    return fine_slope(readings[0], readings[1], gains[FINE_BAND][2])


# DETECTOR CHARGE AGAINST PHASE
# A 16-bit pattern with one rising and one falling transition for each latch pair.
PATTERN = (0, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 1, 1, 0)
TRANSITIONS = 8
# Data delay of each segment. At the typical corner they put the sampling edges about 0.3 UI
# late, on the data centre and 0.3 UI early. They only rise, so that no bit is cut short.
SHIFTS = (-9.5e-12, 9.25e-12, 28.0e-12)
DATA_START = 246.5e-12     # first data crossing
TAIL = 4                   # bits of the pattern replayed before each measured one

# Ring stages 1 and 3 at exactly 4 GHz, behind the ring's load resistance, starting balanced
# so that the latches' AC-coupled clock gates begin at their running bias.
CLOCKS = """VC0P C0PS 0 pwl(0p {vdd-0.15} 156.25p {vdd-0.15} 163.75p {vdd} 273.75p {vdd} 288.75p {vdd-0.3} 398.75p {vdd-0.3} 413.75p {vdd}) r=163.75p
VC0N C0NS 0 pwl(0p {vdd-0.15} 281.25p {vdd-0.15} 288.75p {vdd} 398.75p {vdd} 413.75p {vdd-0.3} 523.75p {vdd-0.3} 538.75p {vdd}) r=288.75p
RC0P C0PS C0P 400
RC0N C0NS C0N 400
VC90P C90PS 0 pwl(0p {vdd-0.15} 218.75p {vdd-0.15} 226.25p {vdd} 336.25p {vdd} 351.25p {vdd-0.3} 461.25p {vdd-0.3} 476.25p {vdd}) r=226.25p
VC90N C90NS 0 pwl(0p {vdd-0.15} 343.75p {vdd-0.15} 351.25p {vdd} 461.25p {vdd} 476.25p {vdd-0.3} 586.25p {vdd-0.3} 601.25p {vdd}) r=351.25p
RC90P C90PS C90P 400
RC90N C90NS C90N 400"""

DETECTOR = """* CLOCK BUFFER
Xclock C0P C0N C90P C90N CKIP CKIN CKQP CKQN W2IP W2IN W2QP W2QN W30P W30N W31P W31N
+ W32P W32N W33P W33N VBN VDD 0 rx_clock_buffer
* SAMPLING LATCHES AND RETIMER
Xlatch0 DP DN CKIP CKIN Q0P Q0N VBN VDD 0 rx_latch
Xlatch1 DP DN CKQP CKQN Q1P Q1N VBN VDD 0 rx_latch
Xlatch2 DP DN CKIN CKIP Q2P Q2N VBN VDD 0 rx_latch
Xlatch3 DP DN CKQN CKQP Q3P Q3N VBN VDD 0 rx_latch
Xretimer Q0P Q0N Q1P Q1N Q2P Q2N Q3P Q3N CKIP CKIN CKQP CKQN R0P R0N R1P R1N R2P R2N R3P R3N
+ VBN VDD 0 rx_retimer
CR0P R0P 0 {0.2f*cscale}
CR0N R0N 0 {0.2f*cscale}
CR1P R1P 0 {0.2f*cscale}
CR1N R1N 0 {0.2f*cscale}
CR2P R2P 0 {0.2f*cscale}
CR2N R2N 0 {0.2f*cscale}
CR3P R3P 0 {0.2f*cscale}
CR3N R3N 0 {0.2f*cscale}
* XOR AND AND GATES
Xxor0 Q0P Q0N Q1P Q1N X0P X0N VBN VDD 0 rx_xor
Xxor1 Q1P Q1N Q2P Q2N X1P X1N VBN VDD 0 rx_xor
Xxor2 Q2P Q2N Q3P Q3N X2P X2N VBN VDD 0 rx_xor
Xxor3 Q3P Q3N Q0P Q0N X3P X3N VBN VDD 0 rx_xor
Xerror0 X0P X0N W2IP W2IN E0P E0N VBN VDD 0 rx_and
Xerror1 X1P X1N W2QP W2QN E1P E1N VBN VDD 0 rx_and
Xerror2 X2P X2N W2IN W2IP E2P E2N VBN VDD 0 rx_and
Xerror3 X3P X3N W2QN W2QP E3P E3N VBN VDD 0 rx_and
Xreference0 X0P X0N W30P W30N F0P F0N VBN VDD 0 rx_and
Xreference1 X1P X1N W31P W31N F1P F1N VBN VDD 0 rx_and
Xreference2 X2P X2N W32P W32N F2P F2N VBN VDD 0 rx_and
Xreference3 X3P X3N W33P W33N F3P F3N VBN VDD 0 rx_and
* GM STAGE
* PD mode at the detector's trim code. The ring phases serve only CAL, so they rest at a CML level.
VLOW LOW 0 {vdd-0.3}
Xgm E0P E0N E1P E1N E2P E2N E3P E3N F0P F0N F1P F1N F2P F2N F3P F3N LOW VDD LOW VDD LOW VDD
+ LOW VDD 0 0 TRIM0 TRIM1 TRIM2 0 0 OUT VBN VDD 0 rx_gm_stage"""


def detector_segments():
    """Data delay, bits and measuring window of each segment."""
    segments, bits = [], 0
    for index, shift in enumerate(SHIFTS):
        # the first segment replays a longer tail, for the start-up
        replay = PATTERN[-TAIL:] if index else PATTERN[-2 * TAIL:]
        bits += len(replay) + len(PATTERN)
        stop = DATA_START + shift + bits * UNIT
        segments.append((shift, replay + PATTERN, stop - len(PATTERN) * UNIT, stop))
    return segments


def data_source():
    """Both sides of the latches' data, 0.3 Vppd behind the buffer's 150 ohm load, 15 ps edges."""
    edge = lane.EDGE
    points = {1: [(0.0, 0.0)], -1: [(0.0, 0.0)]}
    level, index = 0.0, 0
    for shift, bits, _, _ in detector_segments():
        for bit in bits:
            new = 1.0 if bit else -1.0
            if new != level:
                moment = DATA_START + shift + index * UNIT
                for side in points:
                    points[side] += [(moment - edge / 2, side * level), (moment + edge / 2, side * new)]
                level = new
            index += 1
    lines = []
    for name, side in (("DP", 1), ("DN", -1)):
        values = " ".join(f"{moment:.7g} {{vdd-{0.15 - 0.075 * value:.4g}}}" for moment, value in points[side])
        lines += [f"V{name} {name}S 0 PWL({values})", f"R{name} {name}S {name} 150"]
    return "\n".join(lines)


DETECTOR_VECTORS = ["i(VOUT)", "v(DP)-v(DN)", "v(CKIP)-v(CKIN)", "v(CKQP)-v(CKQN)"]


def detector_deck(vref, output, outputs=(), step=MAXIMUM_STEP, options=TRANSIENT):
    """Latches, XOR and AND gates, clock buffer and gm stage in PD mode, the data moved a segment at a time.

    The run writes DETECTOR_VECTORS and then the vectors in outputs.
    """
    lines = [supply(), "* RING STAND-IN", CLOCKS, "* DATA", data_source(), DETECTOR]
    lines += [f"VTRIM{bit} TRIM{bit} 0 {{vdd*{DETECTOR_TRIM >> bit & 1}}}" for bit in range(3)]
    lines += ["* OUT HELD AT VREF", f"VOUT OUT 0 {vref:.6g}"]
    stop = detector_segments()[-1][3]
    lines.append(transient(stop + 2 * UNIT, output, DETECTOR_VECTORS + list(outputs), step, options))
    return "\n".join(lines)


def detector_curve(path):
    """Sampling phase and net charge a transition of each segment, sorted by phase."""
    time, (current, data, clock_i, clock_q) = columns(path, 4)
    found = []
    for _, _, start, stop in detector_segments():
        phase = sampling_phase(time, data, (clock_i, clock_q), start, stop)
        found.append((phase, charge(time, current, start, stop) / TRANSITIONS))
    found.sort()
    phases = [phase for phase, _ in found]
    if numpy.any(numpy.diff(phases) <= 0):
        raise MeasurementError("two detector segments gave the same phase")
    return phases, [value for _, value in found]


# IDEAL WEIGHTING
# An ideal stage pushes 40 uA while an ERR output is high and pulls 60 uA while a REF output is,
# so that its lock point is the detector's own, apart from the gm stage's ratio and trim.
IDEAL_PUSH = 40e-6
IDEAL_PULL = 60e-6
PATHS = 4
WINDOW_OUTPUTS = [f"v({gate}{index}P)-v({gate}{index}N)" for gate in "EF" for index in range(PATHS)]
# Shunt every node with 100 Gohm and allow 1000 Newton iterations. At ff_cold the nominal deck
# found no operating point with either alone, and the shunts add about 7 pA a node.
NOMINAL_OPTIONS = TRANSIENT_WITHOUT_RING + GM_SHUNT + " itl1=1000"


def time_above(time, value, start, stop):
    """Time between start and stop that a waveform, linear between its samples, spends above zero."""
    inside, samples = waveform.window(time, value, start, stop)
    keep = (inside > start) & (inside < stop)
    span = numpy.concatenate([[start], inside[keep], [stop]])
    level = numpy.concatenate([[numpy.interp(start, time, value)], samples[keep], [numpy.interp(stop, time, value)]])
    first, second = level[:-1], level[1:]
    # share of each step above zero, up to the crossing where the step crosses
    share = (first > 0).astype(float)
    crossing = (first > 0) != (second > 0)
    share[crossing] = numpy.maximum(first, second)[crossing] / numpy.abs(second - first)[crossing]
    return float(numpy.sum(share * numpy.diff(span)))


def ideal_charge(time, errors, references, start, stop):
    """Net charge into OUT between start and stop of an ideal stage on the differential AND outputs.

    The stage pushes IDEAL_PUSH for the summed time that the ERR outputs spend above zero and pulls
    IDEAL_PULL for that of the REF outputs. Each output must cross zero twice or more in the window,
    so that a stuck gate or a missing vector fails rather than reading as no pulse.
    """
    if len(errors) != PATHS or len(references) != PATHS:
        raise MeasurementError(f"{len(errors)} ERR and {len(references)} REF outputs, {PATHS} of each expected")
    summed = {}
    for gate, outputs in (("ERR", errors), ("REF", references)):
        summed[gate] = 0.0
        for index, value in enumerate(outputs):
            found = waveform.crossings(time, value, 0.0, start, stop).size
            if found < 2:
                raise MeasurementError(f"{gate}{index} crosses zero {found} times between {start:g} and {stop:g} s")
            summed[gate] += time_above(time, value, start, stop)
    return IDEAL_PUSH * summed["ERR"] - IDEAL_PULL * summed["REF"]


def ideal_curves(path):
    """Sampling phase against CKI and against CKQ, net charge a transition of the ideal stage, and
    the mean REF pulse width (UI) of each segment, in the order run."""
    time, (_, data, clock_i, clock_q, *outputs) = columns(path, len(DETECTOR_VECTORS) + len(WINDOW_OUTPUTS))
    errors, references = outputs[:PATHS], outputs[PATHS:]
    phases, charges, widths = ([], []), [], []
    for _, _, start, stop in detector_segments():
        for found, clock in zip(phases, (clock_i, clock_q)):
            found.append(sampling_phase(time, data, (clock,), start, stop))
        charges.append(ideal_charge(time, errors, references, start, stop) / TRANSITIONS)
        widths.append(sum(time_above(time, value, start, stop) for value in references) / TRANSITIONS / UNIT)
    return phases, charges, widths


# CAL CHARGE
# Ring start-up: from 1.2 ns on, the charge a period of code 0 moves by about 2 aC.
CAL_START = 1.0e-9
CAL_SETTLE = 0.2e-9        # after a trim step
# Each path pulses every other period, so a reading takes two whole periods. Whole periods of the
# four phases start every eighth of a period, so the 0.62 ns that follow the settling hold two
# down to 3.5 GHz, and the CAL band runs near 4 GHz.
CAL_PERIODS = 2
CAL_SLOT = 0.82e-9         # one trim code
CAL_ENTRY = 20e-12         # MODE1 rises, so the operating point holds the enables in reset


def cal_windows():
    """Measuring window of each trim code."""
    return [(CAL_START + code * CAL_SLOT + CAL_SETTLE, CAL_START + (code + 1) * CAL_SLOT) for code in range(TRIMS)]


def cal_deck(band, vref, output):
    """The loaded ring driving the gm stage in CAL mode, trim stepped through the codes."""
    volts = corner_volts()
    lines = [supply(), "* VCTRL AT VREF AND VFINE AT ITS MIDPOINT THROUGH 1 KOHM, BAND BITS, MODE CAL"]
    lines.append(control("VCTRL", f"{vref:.6g}"))
    lines.append(control("VFINE", f"{model.FINE_MIDPOINT:g}"))
    lines += [control(f"BAND{bit}", f"{volts * (band >> bit & 1):g}") for bit in range(3)]
    lines += [control("MODE0", "0"), control("MODE1", staircase([(0.0, 0.0), (CAL_ENTRY, volts)]))]
    lines.append("* TRIM THROUGH THE CODES")
    for bit in range(3):
        levels = [(0.0, 0.0)] + [(CAL_START + code * CAL_SLOT, volts * (code >> bit & 1)) for code in range(1, TRIMS)]
        lines.append(control(f"TRIM{bit}", staircase(levels)))
    lines += ["* RING", RING, ring_load(cal_inputs=False),
              "* GM STAGE",
              "* ERR and REF inputs rest low, and the CAL gates take the ring's own phases.",
              "VLOW LOW 0 {vdd-0.3}",
              "Xgm LOW VDD LOW VDD LOW VDD LOW VDD LOW VDD LOW VDD LOW VDD LOW VDD C0P C0N C45P C45N C90P C90N",
              "+ C135P C135N MODE0 MODE1 TRIM0 TRIM1 TRIM2 0 0 OUT VBN VDD 0 rx_gm_stage",
              "* OUT HELD AT VREF", f"VOUT OUT 0 {vref:.6g}"]
    vectors = ["i(VOUT)"] + [f"v({phase}P)-v({phase}N)" for phase in RING_PHASES]
    lines.append(transient(cal_windows()[-1][1], output, vectors, options=TRANSIENT + GM_SHUNT))
    return "\n".join(lines)


def cal_charges(path):
    """Net charge into OUT per ring period at each trim code."""
    time, (current, *clocks) = columns(path, 1 + len(RING_PHASES))
    return [charge_per_period(time, current, clocks, start, stop, CAL_PERIODS) for start, stop in cal_windows()]


def cal_band(table, vref):
    """The band whose frequency at VREF lies nearest 4 GHz."""
    distance = [abs(numpy.interp(vref, RING_VCTRL, table[band]) - CAL_BAND_TARGET) for band in range(BANDS)]
    return int(numpy.argmin(distance))


# COMPARATOR OFFSET
WCLK_PERIOD = 2e-9
WCLK_FIRST = 1e-9          # first rising edge
DECISIONS = 16
RAMP_FROM = -5e-3          # VCTRL against VREF at the start
RAMP_RATE = 1.5e6          # V/s at VCTRL, which the capacitor follows through 45 ns


def comparator_deck(vref, output):
    """The comparator on the filter capacitor, clocked like WCLK while the capacitor climbs through VREF."""
    stop = WCLK_FIRST + DECISIONS * WCLK_PERIOD
    lines = [supply(),
             "* WCLK AT 500 MHZ, CMOS EDGES",
             f"VCLOCK CLOCK 0 PULSE(0 {{vdd}} {WCLK_FIRST - 7.5e-12:.6g} 15p 15p {WCLK_PERIOD / 2 - 15e-12:.6g} {WCLK_PERIOD:.6g})",
             "RCLOCK CLOCK WCLK 500",
             "* FILTER WITH A SLOW RAMP",
             f"VTUNE VCTRL 0 PWL(0 {vref + RAMP_FROM:.6g} 0.5n {vref + RAMP_FROM:.6g} {stop:.6g} {vref + RAMP_FROM + RAMP_RATE * (stop - 0.5e-9):.6g})",
             control("LFRST", "0"),
             "Xfilter VCTRL CAP LFRST VREF VDD 0 rx_loop_filter",
             "* COMPARATOR",
             "Xcomparator CAP VREF WCLK CMP VDD 0 rx_comparator",
             "CCMP CMP 0 2f",
             "* Start the latch low, away from its metastable midpoint.",
             ".ic v(xcomparator.out)=0 v(xcomparator.outb)={vdd}"]
    # KLU, and Sparse with a 5 ps step, stopped this deck at a WCLK edge with a collapsed step
    # on VREF. Sparse with the 2 ps step runs through.
    options = TRANSIENT.replace("klu ", "")
    lines.append(transient(stop, output, ["v(CAP)-v(VREF)", "v(WCLK)", "v(CMP)"], options=options))
    return "\n".join(lines)


def comparator_offset(path, volts):
    """CAP less VREF where CMP flips, read 20 ps before each rising WCLK edge."""
    time, (difference, clock, decision) = columns(path, 3)
    found = waveform.crossings(time, clock - volts / 2)
    edges = found[numpy.interp(found + 5e-12, time, clock) > volts / 2]
    if edges.size < 3:
        raise MeasurementError("fewer than three WCLK edges")
    inputs = numpy.interp(edges - 20e-12, time, difference)
    # each decision is read just before the next edge, the last at the end of the run
    reads = numpy.append(edges[1:] - 30e-12, time[-1])
    decisions = (numpy.interp(reads, time, decision) > volts / 2).astype(int)
    return flip_point(inputs, decisions)


# CENTRING PUMP
# One CUP pulse and then one CDN pulse of one WCLK at lock (eight ring periods, 2 ns),
# each from the logic's CMOS edges, with VFINE starting at VREF. The ring's fine varactors
# load VFINE with 0.2 pF, which moves the step by 1% against the 20 pF fine capacitor.
FINE_PULSE = 8 * 4 * UNIT
FINE_UP = 1.0e-9
FINE_DOWN = 4.0e-9
FINE_STOP = 7.0e-9


def centring_deck(vref, output):
    """The centring pump and fine capacitor, stepped up once and down once from VREF."""
    def pulse(start):
        return (f"PWL(0 0 {start:.6g} 0 {start + EDGE:.6g} {{vdd}} {start + FINE_PULSE:.6g} {{vdd}}"
                f" {start + FINE_PULSE + EDGE:.6g} 0)")
    lines = [supply(),
             "* PUMP PULSES AND RESET, FROM THE LOGIC",
             control("CUP", pulse(FINE_UP)), control("CDN", pulse(FINE_DOWN)), control("CRST", "0"),
             "Xcentring CUP CDN CRST VFINE VREF VBN VDD 0 rx_centring",
             "CRING VFINE 0 {0.2p*cscale}",
             f".ic v(VFINE)={vref:.6g}"]
    lines.append(transient(FINE_STOP, output, ["v(VFINE)"], step="20p"))
    return "\n".join(lines)


def fine_step(path):
    """VFINE's step (V) a pulse, the mean of the up and the down step, each read before the next pulse."""
    time, (vfine,) = columns(path, 1)
    before, middle, after = numpy.interp([FINE_UP - 0.1e-9, FINE_DOWN - 0.1e-9, FINE_STOP - 0.1e-9], time, vfine)
    up, down = middle - before, middle - after
    if up <= 0 or down <= 0:
        raise MeasurementError(f"the centring pump stepped {1e3 * up:.3g} mV up and {1e3 * down:.3g} mV down")
    return (up + down) / 2


# FRONT END: PAD AND BUFFER
PULSE_START = 0.3e-9
PULSE_STEP = UNIT / 32
PULSE_SAMPLES = 30 * 32
# Latch clocks of the front-end decks: CK0 and CK90 at 4 GHz, 0.3 V CML, swapped for CK180 and CK270.
LATCH_CLOCKS = """VK0P K0P 0 PULSE({vdd} {vdd-0.3} 125p 15p 15p 110p 250p)
VK0N K0N 0 PULSE({vdd-0.3} {vdd} 125p 15p 15p 110p 250p)
VK1P K1P 0 PULSE({vdd} {vdd-0.3} 187.5p 15p 15p 110p 250p)
VK1N K1N 0 PULSE({vdd-0.3} {vdd} 187.5p 15p 15p 110p 250p)"""
CLOCK_PAIRS = (("K0P", "K0N"), ("K1P", "K1N"), ("K0N", "K0P"), ("K1N", "K1P"))
TRANSFER_VOLTS = 0.5       # source EMF each way, about 250 mV at the pads
TRANSFER_STEP = 0.01
POLE_SEARCH = (5e9, 200e9)
POLE_STEPS = 40
PATTERN_SETTLE = 30        # bits before the eye, as long as the pulse response
PATTERN_BITS = PATTERN_SETTLE + 127


def transmitter_pulse(name, pulse):
    """Both sides of the bench transmitter's EMF: all zeros, with one 1-UI one if pulse."""
    amplitude = lane.SWING / 2
    lines = []
    for side, polarity in (("p", 1), ("n", -1)):
        low, high = -polarity * amplitude, polarity * amplitude
        if pulse:
            start, edge = PULSE_START, lane.EDGE
            shape = f"PWL(0 {low:.6g} {start:.6g} {low:.6g} {start + edge:.6g} {high:.6g} {start + UNIT:.6g} {high:.6g} {start + UNIT + edge:.6g} {low:.6g})"
        else:
            shape = f"{low:.6g}"
        lines.append(f"Vtx{name}{side} tx{name}{side} 0 {shape}")
    return "\n".join(lines)


def front_end(name):
    """Coupling, channel, termination and buffer into four clocked latches, behind the EMF at tx{name}p and tx{name}n."""
    lines = [f"* {name.upper() or 'FRONT END'} COPY",
             f"Iref{name} VDD IREF{name} 20u",
             f"Xbias{name} IREF{name} VBN{name} VREF{name} VDD 0 rx_bias"]
    for side in "pn":
        lines += [f"Rtx{name}{side} tx{name}{side} txo{name}{side} 50",
                  f"Cac{name}{side} txo{name}{side} ch{name}{side} 100p",
                  f"Xchannel{name}{side} ch{name}{side} PAD{name}{side} host_channel"]
    lines += [f"Xterm{name} PAD{name}p PAD{name}n VDD 0 rx_termination",
              f"Xbuffer{name} PAD{name}p PAD{name}n B{name}p B{name}n VBN{name} VDD 0 rx_input_buffer"]
    for index, (positive, negative) in enumerate(CLOCK_PAIRS):
        lines += [f"RK{name}{index}p {positive} CK{name}{index}p 300",
                  f"RK{name}{index}n {negative} CK{name}{index}n 300",
                  f"Xlatch{name}{index} B{name}p B{name}n CK{name}{index}p CK{name}{index}n Q{name}{index}p Q{name}{index}n VBN{name} VDD 0 rx_latch",
                  f"CQ{name}{index}p Q{name}{index}p 0 {{3f*cscale}}",
                  f"CQ{name}{index}n Q{name}{index}n 0 {{3f*cscale}}"]
    return "\n".join(lines)


def pulse_deck(output):
    """The front end with and without a pulse, at the pads and at the buffer output."""
    lines = [".include benches/host_channel.sp", "* SUPPLY", "Vdd VDD 0 {vdd}", "* LATCH CLOCKS", LATCH_CLOCKS]
    for name, pulse in (("pulse", True), ("quiet", False)):
        lines += [transmitter_pulse(name, pulse), front_end(name)]
    stop = PULSE_START + PULSE_STEP * PULSE_SAMPLES + 10e-12
    lines.append(transient(stop, output, ["v(PADpulsep)-v(PADpulsen)", "v(PADquietp)-v(PADquietn)",
                                          "v(Bpulsep)-v(Bpulsen)", "v(Bquietp)-v(Bquietn)"]))
    return "\n".join(lines)


def pulse_responses(path):
    """Pad voltage and buffer output for the pulse less those for none, from the pulse's start."""
    time, (pad, pad_quiet, buffer, buffer_quiet) = columns(path, 4)
    return (pulse_difference(time, pad, pad_quiet, PULSE_START, PULSE_STEP, PULSE_SAMPLES),
            pulse_difference(time, buffer, buffer_quiet, PULSE_START, PULSE_STEP, PULSE_SAMPLES))


def transfer_deck(output):
    """Termination and buffer into four latches, the pads swept at DC by a differential source of 100 ohm."""
    lines = [supply(),
             "* DIFFERENTIAL SOURCE",
             "* The source floats, so the termination's centre tap sets the common mode as in the link.",
             "VIN INP INN 0", "RINP INP PADP 50", "RINN INN PADN 50",
             "* TERMINATION, BUFFER AND LATCHES",
             "Xterm PADP PADN VDD 0 rx_termination",
             "Xbuffer PADP PADN BP BN VBN VDD 0 rx_input_buffer",
             "VKP KPS 0 {vdd}", "VKN KNS 0 {vdd-0.3}"]
    for index in range(4):
        lines += [f"RK{index}p KPS CK{index}p 300", f"RK{index}n KNS CK{index}n 300",
                  f"Xlatch{index} BP BN CK{index}p CK{index}n Q{index}p Q{index}n VBN VDD 0 rx_latch"]
    lines += ["* SWEEP", ".options klu pivrel=0.1", ".control",
              f"dc VIN {-TRANSFER_VOLTS:g} {TRANSFER_VOLTS:g} {TRANSFER_STEP:g}",
              f"wrdata {output} v(PADP)-v(PADN) v(BP)-v(BN)", ".endc"]
    return "\n".join(lines)


def transfer_curve(path):
    """Differential pad voltage and buffer output of the sweep, the pad voltage rising."""
    _, (pad, output) = columns(path, 2)
    if pad.size < 3 or numpy.any(numpy.diff(pad) <= 0) or not (pad[0] < 0 < pad[-1]):
        raise MeasurementError("the sweep's pad voltage must rise through zero")
    return pad, output


def buffer_pole(pad, buffer, step, inputs, outputs):
    """Pole (Hz) behind the transfer curve that carries the pad's pulse response nearest to the buffer's.

    The search is a golden section over the logarithm of the pole, a fixed count of steps.
    """
    quiet = numpy.interp(0.0, inputs, outputs)

    def error(logarithm):
        response = buffer_waveform(pad, step, inputs, outputs, numpy.exp(logarithm))
        return float(numpy.sum((response - quiet - buffer) ** 2))

    ratio = (numpy.sqrt(5) - 1) / 2
    low, high = numpy.log(POLE_SEARCH[0]), numpy.log(POLE_SEARCH[1])
    for _ in range(POLE_STEPS):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if error(first) < error(second):
            high = second
        else:
            low = first
    hertz = float(numpy.exp((low + high) / 2))
    if not POLE_SEARCH[0] * 1.01 < hertz < POLE_SEARCH[1] / 1.01:
        raise MeasurementError(f"the buffer's pole fits at the end of its search, {hertz:.3g} Hz")
    return hertz


def pattern_deck(output):
    """The front end carrying PRBS7 from the bench transmitter."""
    lines = [".include benches/host_channel.sp", "* SUPPLY", "Vdd VDD 0 {vdd}", "* LATCH CLOCKS", LATCH_CLOCKS,
             "* TRANSMITTER", lane.transmitter(prbs(7, PATTERN_BITS), PULSE_START), front_end("")]
    stop = PULSE_START + PATTERN_BITS * UNIT
    lines.append(transient(stop, output, ["v(PADp)-v(PADn)", "v(Bp)-v(Bn)"]))
    return "\n".join(lines)


def pattern_eye(path):
    """Eye width (UI) at the buffer output of the front-end run, after the settling bits.

    A buffer output that never crosses zero while the pads carry the pattern has a closed
    eye, 0 UI. Pads that carry no pattern leave the run unusable.
    """
    time, (pad, buffer) = columns(path, 2)
    start = PULSE_START + PATTERN_SETTLE * UNIT
    try:
        return waveform.eye_width(time, buffer, UNIT, start, time[-1])[0]
    except waveform.ClosedEye:
        if waveform.crossings(time, pad, 0.0, start, time[-1]).size < 4:
            raise MeasurementError("the pads carry no pattern in the front-end run") from None
        return 0.0


def model_pattern_eye(blocks):
    """Eye width (UI) of the model's buffer output for the bits of the front-end run, after the same
    settling bits, 0 UI where the output never crosses the latch's offset."""
    time, value = model.pattern_waveform(blocks, prbs(7, PATTERN_BITS), UNIT)
    try:
        return waveform.eye_width(time, value, UNIT, PATTERN_SETTLE * UNIT, time[-1], blocks.latch_offset)[0]
    except waveform.ClosedEye:
        return 0.0


# OPERATING POINTS
PROBE_AMPERES = 1e-6       # injected into VREF for its source resistance
LEAKAGE_BOUND = 100e-9     # far above any leakage of a settled stage
INPUTS = [f"{path}{index}" for path in "EF" for index in range(4)]


def operating_deck(volts):
    """Gm stage, loop filter, comparator and the ring's VCTRL input on one node, held by VHOLD."""
    low = volts - 0.3
    lines = [supply(), "* CONTROLS"]
    lines += [control(name, "0") for name in ("MODE0", "MODE1", "TRIM0", "TRIM1", "TRIM2", "FUP", "FDN", "LFRST", "BAND0", "BAND1")]
    lines.append(control("BAND2", f"{volts:g}"))
    lines.append(control("VFINE", f"{model.FINE_MIDPOINT:g}"))
    lines.append("* ERR AND REF INPUTS, ALL OFF")
    for name in INPUTS:
        lines += [f"V{name}P {name}PS 0 {low:.6g}", f"R{name}P {name}PS {name}P 1k",
                  f"V{name}N {name}NS 0 {volts:.6g}", f"R{name}N {name}NS {name}N 1k"]
    lines += ["* LOOP",
              "Xgm E0P E0N E1P E1N E2P E2N E3P E3N F0P F0N F1P F1N F2P F2N F3P F3N C0P C0N C45P C45N C90P C90N",
              "+ C135P C135N MODE0 MODE1 TRIM0 TRIM1 TRIM2 FUP FDN VCTRL VBN VDD 0 rx_gm_stage",
              "Xfilter VCTRL CAP LFRST VREF VDD 0 rx_loop_filter",
              "Xring VCTRL VFINE BAND0 BAND1 BAND2 C0P C0N C45P C45N C90P C90N C135P C135N VBN VDD 0 rx_ring",
              "VWCLK WCLKS 0 0", "RWCLK WCLKS WCLK 500",
              "Xcomparator CAP VREF WCLK CMP VDD 0 rx_comparator",
              "CCMP CMP 0 2f",
              "* Hold VCTRL. At DC every current onto the node and the capacitor flows into VHOLD.",
              "VHOLD VCTRL 0 0.35",
              "IPROBE 0 VREF 0",
              "* Start the comparator's latch low, away from its metastable midpoint.",
              f".nodeset v(xcomparator.out)=0 v(xcomparator.outb)={volts:g}",
              "* Shunt every node with 100 Gohm. At -40 C the parked mirrors leave nodes floating, and",
              "* the operating point fell back to a transient. The shunts add about 10 pA to the net current.",
              ".options klu pivrel=0.1 rshunt=1e11",
              ".control"]

    def point(name, value="i(vhold)"):
        return ["op", f"let result = {value}", f'echo "result {name} $&result"']

    def setting(source, value):
        return [f"alter {source} dc = {value}"]

    # HOLD AND FLL LEAKAGE, VREF
    for mode, (mode0, mode1) in (("hold", (1, 1)), ("fll", (1, 0))):
        lines += setting("vmode0", volts * mode0) + setting("vmode1", volts * mode1)
        for index, held in enumerate(LEAKAGE_VCTRL):
            lines += setting("vhold", held) + point(f"{mode}{index}")
    lines += setting("vhold", 0.35) + point("vref", "v(vref)")
    lines += ["let vref = result"]
    lines += setting("iprobe", PROBE_AMPERES) + point("vref_probed", "v(vref)") + setting("iprobe", 0)

    # FLL PUMP AT VREF
    lines += setting("vhold", "$&vref")
    lines += setting("vfup", volts) + point("pump_up") + setting("vfup", 0)
    lines += setting("vfdn", volts) + point("pump_down") + setting("vfdn", 0)

    # PD MODE CURRENTS AT VREF
    lines += setting("vmode0", 0) + setting("vmode1", 0) + point("pd_idle")
    lines += setting("ve0p", volts) + setting("ve0n", low)
    for code in range(TRIMS):
        for bit in range(3):
            lines += setting(f"vtrim{bit}", volts * (code >> bit & 1))
        lines += point(f"push{code}")
    lines += setting("ve0p", low) + setting("ve0n", volts)
    for bit in range(3):
        lines += setting(f"vtrim{bit}", volts * (DETECTOR_TRIM >> bit & 1))
    lines += setting("vf0p", volts) + setting("vf0n", low) + point("pull")
    lines.append(".endc")
    return "\n".join(lines)


def operating_figures(text):
    """Reference, leakage, pump and gm currents from the operating points, in SI units."""
    names = [f"{mode}{index}" for mode in ("hold", "fll") for index in range(len(LEAKAGE_VCTRL))]
    names += ["vref", "vref_probed", "pump_up", "pump_down", "pd_idle", "pull"] + [f"push{code}" for code in range(TRIMS)]
    found = results(text, names)
    leakage = [found[name] for name in names[:2 * len(LEAKAGE_VCTRL)]]
    if max(abs(value) for value in leakage) > LEAKAGE_BOUND:
        raise MeasurementError(f"a leakage of {max(leakage, key=abs):.3g} A shows an operating point in a wrong state")
    figures = {"vref": found["vref"],
               "vref_ohms": thevenin((found["vref"], found["vref_probed"]), (0.0, PROBE_AMPERES)),
               "leakage_hold": [found[f"hold{index}"] for index in range(len(LEAKAGE_VCTRL))],
               "leakage_fll": [found[f"fll{index}"] for index in range(len(LEAKAGE_VCTRL))],
               "pump_up": found["pump_up"],
               "pump_down": -found["pump_down"],
               "push_amperes": [found[f"push{code}"] - found["pd_idle"] for code in range(TRIMS)],
               "pull_amperes": found["pd_idle"] - found["pull"],
               "pd_idle": found["pd_idle"]}
    return figures


# MEASURE
WORKERS = 2


def simulate(name, body, seconds, folder):
    """Run one deck, note its CPU seconds, and give the path of what it wrote."""
    output = f"{name}.txt"
    text, cpu = spice.run_timed(name, body, folder, [output] if "wrdata" in body else [])
    seconds[name] = cpu
    return folder / output, text


def measure(folder=None, stop_when_closed=False):
    """Every figure of Blocks from short decks at the corner, two decks at a time.

    Give the figures, the CPU seconds of each deck, and the wall seconds of the whole. The
    front end and the sampler run first. Where their buffer output carries no pattern and
    stop_when_closed is set, the figures are None and the other decks are not run.
    """
    folder = folder or spice.workdir()
    volts = corner_volts()
    seconds = {}
    began = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        # FRONT END AND SAMPLER
        # The operating deck runs beside them, so that neither worker idles while the sampler's
        # fine deck waits for its coarse deck.
        latches = pool.submit(sampler.run_decks, lambda name, body: simulate(name, body, seconds, folder)[0],
                              LATCH_OFFSET)
        pulse = pool.submit(simulate, "pulse", pulse_deck("pulse.txt"), seconds, folder)
        transfer = pool.submit(simulate, "transfer", transfer_deck("transfer.txt"), seconds, folder)
        front = pool.submit(simulate, "pattern", pattern_deck("pattern.txt"), seconds, folder)
        operating = pool.submit(simulate, "operating", operating_deck(volts), seconds, folder)
        pad, buffer = pulse_responses(pulse.result()[0])
        inputs, outputs = transfer_curve(transfer.result()[0])
        front_eye = pattern_eye(front.result()[0])
        hertz = buffer_pole(pad, buffer, PULSE_STEP, inputs, outputs)
        # The buffer's delay beyond the model's needs the pole, so the sampler's figures come last.
        modelled = sampler.front_figures(pad, PULSE_STEP, inputs, outputs, hertz, LATCH_OFFSET)
        sampling = sampler.sampler_figures(latches.result(), modelled)
        if sampling.closed and stop_when_closed:
            operating.result()
            extra = {"front_end_eye": front_eye, "sampler": sampling, "seconds": seconds,
                     "wall": time.monotonic() - began}
            return None, extra

        # LOOP AND RING
        low = pool.submit(simulate, "ring_low", ring_deck(RING_DECKS[0], "ring_low.txt"), seconds, folder)
        high = pool.submit(simulate, "ring_high", ring_deck(RING_DECKS[1], "ring_high.txt"), seconds, folder)

        def after_operating(name, build):
            figures = operating_figures(operating.result()[1])
            return simulate(name, build(figures["vref"], f"{name}.txt"), seconds, folder)

        def cal():
            figures = operating_figures(operating.result()[1])
            table = ring_table(low.result()[0], RING_DECKS[0])[0] | ring_table(high.result()[0], RING_DECKS[1])[0]
            band = cal_band(table, figures["vref"])
            return band, simulate("cal", cal_deck(band, figures["vref"], "cal.txt"), seconds, folder)

        detector = pool.submit(after_operating, "detector", detector_deck)
        calibration = pool.submit(cal)
        comparator = pool.submit(after_operating, "comparator", comparator_deck)
        centring = pool.submit(after_operating, "centring", centring_deck)

        figures = operating_figures(operating.result()[1])
        table, gains = ring_table(low.result()[0], RING_DECKS[0])
        upper = ring_table(high.result()[0], RING_DECKS[1])
        table |= upper[0]
        gains |= upper[1]
        fine = fine_gain(high.result()[0], RING_DECKS[1], gains)
        phases, charges = detector_curve(detector.result()[0])
        band, (path, _) = calibration.result()
        cal = cal_charges(path)
        offset = comparator_offset(comparator.result()[0], volts)
        step = fine_step(centring.result()[0])
    wall = time.monotonic() - began

    blocks = Blocks(source=os.environ.get("SIGNOFF_CORNER", "unknown"), vdd=volts, vref=figures["vref"],
                    vref_ohms=figures["vref_ohms"],
                    filter_ohms=1e3 * corner_scale("rscale"), filter_farads=45e-12 * corner_scale("cscale"),
                    ring_vctrl=list(RING_VCTRL), ring_hertz=[list(table[band]) for band in range(BANDS)], fine_gain=fine,
                    detector_phase=phases, detector_charge=charges, detector_trim=DETECTOR_TRIM,
                    push_amperes=figures["push_amperes"], pull_amperes=figures["pull_amperes"],
                    leakage_vctrl=list(LEAKAGE_VCTRL), leakage_hold=figures["leakage_hold"],
                    leakage_fll=figures["leakage_fll"], pump_up=figures["pump_up"], pump_down=figures["pump_down"],
                    cal_charge=cal, comparator_offset=offset, pulse_step=PULSE_STEP, pad_response=list(pad),
                    buffer_input=list(inputs), buffer_output=list(outputs), buffer_hertz=hertz,
                    buffer_delay=sampling.buffer_delay,
                    latch_setup=sampling.setup, latch_hold=sampling.hold,
                    latch_phase=sampling.phases, latch_offset=LATCH_OFFSET, fine_step=step)
    blocks.check()
    extra = {"gains": gains, "cal_band": band, "pd_idle": figures["pd_idle"], "buffer_pulse": list(buffer),
             "front_end_eye": front_eye, "sampler": sampling, "seconds": seconds, "wall": wall}
    return blocks, extra


# REPORT
def figures(blocks, extra):
    """Every figure as a name and a number, tables flattened into names."""
    found = {"vdd_v": blocks.vdd, "vref_v": blocks.vref, "vref_kohm": blocks.vref_ohms / 1e3,
             "filter_kohm": blocks.filter_ohms / 1e3, "filter_pf": blocks.filter_farads * 1e12}
    for band in range(BANDS):
        for index, volts in enumerate(blocks.ring_vctrl):
            name = f"ring_band{band}_vctrl{round(volts * 1e3)}"
            found[f"{name}_ghz"] = blocks.ring_hertz[band][index] / 1e9
            found[f"{name}_gain_ghz_per_v"] = extra["gains"][band][index] / 1e9
    found["fine_gain_ghz_per_v"] = blocks.fine_gain / 1e9
    for index, (phase, value) in enumerate(zip(blocks.detector_phase, blocks.detector_charge)):
        found[f"detector_point{index}_phase_ui"] = phase
        found[f"detector_point{index}_charge_fc"] = value * 1e15
    slope, intercept = numpy.polyfit(blocks.detector_phase, blocks.detector_charge, 1)
    found["detector_gain_ua_per_ui"] = slope * 0.5 / UNIT * 1e6
    found["detector_lock_ui"] = -intercept / slope
    for code, value in enumerate(blocks.push_amperes):
        found[f"push_code{code}_ua"] = value * 1e6
    found["pull_ua"] = blocks.pull_amperes * 1e6
    found["pd_idle_na"] = extra["pd_idle"] * 1e9
    for volts, hold, fll in zip(blocks.leakage_vctrl, blocks.leakage_hold, blocks.leakage_fll):
        found[f"leakage_hold_vctrl{round(volts * 1e3)}_na"] = hold * 1e9
        found[f"leakage_fll_vctrl{round(volts * 1e3)}_na"] = fll * 1e9
    found["pump_up_ua"] = blocks.pump_up * 1e6
    found["pump_down_ua"] = blocks.pump_down * 1e6
    found["cal_band"] = extra["cal_band"]
    for code, value in enumerate(blocks.cal_charge):
        found[f"cal_code{code}_fc"] = value * 1e15
    found["comparator_offset_mv"] = blocks.comparator_offset * 1e3
    found["fine_step_mv"] = blocks.fine_step * 1e3
    found["pad_peak_mv"] = max(blocks.pad_response) * 1e3
    found["pad_peak_ui"] = int(numpy.argmax(blocks.pad_response)) * blocks.pulse_step / UNIT
    found["pulse_peak_mv"] = max(extra["buffer_pulse"]) * 1e3
    found["pulse_peak_ui"] = int(numpy.argmax(extra["buffer_pulse"])) * blocks.pulse_step / UNIT
    found["buffer_gain"] = float(numpy.interp(0.0, blocks.buffer_input, numpy.gradient(blocks.buffer_output, blocks.buffer_input)))
    found["buffer_low_mv"] = min(blocks.buffer_output) * 1e3
    found["buffer_high_mv"] = max(blocks.buffer_output) * 1e3
    found["buffer_pole_ghz"] = blocks.buffer_hertz / 1e9
    found["eye_width_ui"] = model.eye_width_ui(blocks)
    found["front_end_eye_width_ui"] = extra["front_end_eye"]
    found["front_end_model_eye_width_ui"] = model_pattern_eye(blocks)
    # The error is taken against the transistors' eye, so a closed one is flagged in its place.
    found["front_end_eye_closed"] = float(extra["front_end_eye"] == 0)
    if extra["front_end_eye"] > 0:
        found["front_end_eye_error_pct"] = 100 * abs(found["front_end_model_eye_width_ui"] / extra["front_end_eye"] - 1)
    found["latch_setup_ui"] = blocks.latch_setup
    found["latch_hold_ui"] = blocks.latch_hold
    for latch, phase in enumerate(blocks.latch_phase):
        found[f"latch{latch}_phase_ui"] = phase
    found["latch_clock_delay_ps"] = extra["sampler"].delay * 1e12
    found["buffer_delay_ps"] = blocks.buffer_delay * 1e12
    found["sampler_decisions"] = extra["sampler"].decisions
    # A buffer output that does not carry the pattern leaves setup and hold at half a UI each, flagged here.
    found["sampler_closed"] = float(extra["sampler"].closed)
    found["latch_offset_mv"] = blocks.latch_offset * 1e3
    for name, value in extra["seconds"].items():
        found[f"cpu_{name}_s"] = value
    found["cpu_s"] = sum(extra["seconds"].values())
    found["wall_s"] = extra["wall"]
    return found


def main():
    blocks, extra = measure()
    (spice.workdir() / "blocks.json").write_text(blocks.to_json())
    for name, value in figures(blocks, extra).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError, BlocksError) as failure:
        print(f"blocks bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
