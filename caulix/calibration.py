"""UP/DN calibration of a mismatch seed as rx_updn_cal makes it, and the PD charge and lock point at the code found."""

import dataclasses

import numpy

from caulix import blocks, mismatch, model, spice, waveform
from caulix.waveform import MeasurementError

# SEARCH RULE
CODES = 8
START_CODE = 4
PULSE_WCLK = 4096              # PULSE_CYCLES of rx_updn_cal
RING_PERIODS_PER_WCLK = 8
FILTER_OHMS = 1e3              # rx_loop_filter's resistor, before rscale
FILTER_FARADS = 45e-12         # and its capacitor, before cscale


class CalibrationError(ValueError):
    """The search was given readings that it cannot take."""


def readings(charges, farads, offset):
    """Comparator reading at each code: 1 when the net charge of the pulse window lifts the
    capacitor above VREF by more than the comparator's offset."""
    if len(charges) != CODES:
        raise CalibrationError(f"{len(charges)} charges, one for each of the {CODES} codes expected")
    if not (farads > 0 and numpy.isfinite(offset) and numpy.all(numpy.isfinite(charges))):
        raise CalibrationError("the charges, capacitance and offset must be finite, the capacitance positive")
    periods = PULSE_WCLK * RING_PERIODS_PER_WCLK
    return [int(charge * periods / farads > offset) for charge in charges]


def search(reading):
    """The code that rx_updn_cal keeps for the comparator's reading at each code, and CAL_FAIL.

    The first reading, at code 4, sets the direction: push winning steps down, else up.
    The search stops at the first reading that differs, and keeps the lowest code at which
    push wins. Reaching the end code with no change keeps the end code and fails.
    """
    if len(reading) != CODES or any(value not in (0, 1) for value in reading):
        raise CalibrationError(f"the search needs a reading of 0 or 1 at each of the {CODES} codes")
    code = START_CODE
    down = reading[code]
    while code != (0 if down else CODES - 1):
        code += -1 if down else 1
        if reading[code] != down:
            return (code + 1 if down else code), False
    return code, True


# CHARGE
def charge(time, current, start, stop):
    """Charge between start and stop of a current taken as linear between its samples.

    The ends are interpolated. A window cut at the samples inside it can lose up to a 2 ps step
    at each end, which at a pulse edge is 0.3% of the pull charge of a PD period.
    """
    inside, value = waveform.window(time, current, start, stop)
    keep = (inside > start) & (inside < stop)
    ends = numpy.interp([start, stop], time, current)
    span = numpy.concatenate([[start], inside[keep], [stop]])
    return float(numpy.trapezoid(numpy.concatenate([[ends[0]], value[keep], [ends[1]]]), span))


# SEEDS AND DRAWN CELLS
# ASAP7 has no mismatch models. Each seed draws delvtrand on every device of a drawn cell, with
# sigma 20 mV / sqrt(nfin), from caulix.mismatch. The trim and pd benches share these seeds.
SEEDS = tuple(range(1, 11))


def netlist():
    """The cells that signoff gives the bench."""
    return spice.input_text("SIGNOFF_NETLIST")


def drawn(text, cell, seed, name=None):
    """The cell flattened with this seed's threshold shifts, as its new name and its .subckt."""
    name = name or f"{cell}_seed{seed}"
    flat, count = mismatch.flatten(text, cell, seed, name=name)
    if count == 0:
        raise mismatch.NetlistError(f"{cell} has no device to draw")
    return name, flat


def renamed(deck, names):
    """The deck with the instances of each cell in names turned into instances of its new name."""
    lines = []
    for line in deck.splitlines():
        words = line.split()
        if words and line[0] in "Xx+" and words[-1] in names:
            line = line[:line.rstrip().rfind(words[-1])] + names[words[-1]]
        lines.append(line)
    return "\n".join(lines)


def grouped(deck, cells, name):
    """The deck with every instance of the cells moved into one .subckt NAME, and that .subckt.

    One instance of NAME takes the place of the first one moved. Every net of the moved
    instances but ground becomes a port, so the .subckt can be flattened and drawn as a whole,
    each device with its own shift.
    """
    physical = deck.splitlines()
    kept, moved, nets, place = [], [], [], None
    index = 0
    while index < len(physical):
        group = [physical[index]]
        index += 1
        while index < len(physical) and physical[index].startswith("+"):
            group.append(physical[index])
            index += 1
        words = " ".join([group[0], *(line[1:] for line in group[1:])]).split()
        if words and words[0][0] in "Xx" and words[-1] in cells:
            place = len(kept) if place is None else place
            moved.append(" ".join(words))
            nets += [net for net in words[1:-1] if net != "0" and net not in nets]
        else:
            kept += group
    if not moved:
        raise mismatch.NetlistError(f"the deck has no instance of {', '.join(cells)}")
    kept.insert(place, " ".join([f"X{name}", *nets, name]))
    subcircuit = "\n".join([" ".join([".subckt", name, *nets]), *moved, f".ends {name}"])
    return "\n".join(kept), subcircuit


# REFERENCE AND BAND
BAND_ORDER = (0, 1, 3, 2, 6, 7, 5, 4)   # one band bit changes at each step
# The ring's start-up, within 1 MHz of its final frequency from 1.4 ns on at tt.
BAND_START = 1.5e-9
# One whole period or more above 2.5 GHz. At tt a 0.6 ns window reads every band within
# 0.3 MHz of a 0.8 ns one.
BAND_WINDOW = 0.6e-9
TAIL = 10e-12                          # run past the last window, which .6g may round


def reference_deck():
    """Operating point of rx_bias alone, for VREF."""
    return "\n".join([blocks.supply(), ".control", "op", "let result = v(VREF)", 'echo "result vref $&result"', ".endc"])


def reference(text):
    """VREF from the log of the reference deck."""
    return blocks.results(text, ["vref"])["vref"]


def band_schedule():
    """Band, time of change and measuring window of each band, in the order run."""
    points, now = [], 0.0
    for index, band in enumerate(BAND_ORDER):
        if not index:
            settle = BAND_START
        elif BAND_ORDER[index - 1] ^ band == 1:
            settle = blocks.BAND_SETTLE
        else:
            settle = blocks.SELECT_SETTLE
        points.append((band, now, now + settle, now + settle + BAND_WINDOW))
        now += settle + BAND_WINDOW
    return points


def band_deck(vref, output):
    """The ring with its load in the slice, VCTRL at VREF and the band stepped through every band.

    The deck keeps the block decks' 2 ps step. A 4 ps step slowed every band by 0.1% at tt,
    which moved bands 3 and 4 to within 3 MHz of equal distance from 4 GHz.
    """
    volts = blocks.corner_volts()
    schedule = band_schedule()
    lines = [blocks.supply(), "* VCTRL AT VREF AND VFINE AT ITS MIDPOINT THROUGH 1 KOHM, BAND BITS",
             blocks.control("VCTRL", f"{vref:.6g}"), blocks.control("VFINE", f"{model.FINE_MIDPOINT:g}")]
    for bit in range(3):
        lines.append(blocks.control(f"BAND{bit}", blocks.staircase([(change, volts * (band >> bit & 1)) for band, change, _, _ in schedule])))
    lines += ["* RING", blocks.RING, blocks.ring_load()]
    lines.append(blocks.transient(schedule[-1][3] + TAIL, output, ["v(C0P)-v(C0N)"]))
    return "\n".join(lines)


def frequency(time, clock, start, stop):
    """Mean frequency over the whole periods of a differential clock between start and stop."""
    first, last, periods = blocks.whole_periods(time, clock, start, stop)
    return periods / (last - first)


def band_frequencies(path):
    """Ring frequency of each band at VREF."""
    time, (clock,) = blocks.columns(path, 1)
    return {band: frequency(time, clock, start, stop) for band, _, start, stop in band_schedule()}


def nearest_band(hertz):
    """The band whose frequency lies nearest 4 GHz, as BAND leaves the ring for CAL."""
    if not hertz or not all(numpy.isfinite(value) and value > 0 for value in hertz.values()):
        raise MeasurementError("the band choice needs a positive frequency for every band")
    return min(hertz, key=lambda band: abs(hertz[band] - blocks.CAL_BAND_TARGET))


# CAL CHARGE
# The ring starts in CAL_START and each trim code settles in CAL_SETTLE. At tt the charge a
# period of code 0 lies within 0.005 fC of its final value from 0.9 ns on, and after a trim
# step every period that starts 0.1 ns or later lies within 0.003 fC of the next one.
CAL_START = 0.9e-9
CAL_SETTLE = 0.15e-9
# The CAL pulses repeat every CAL_PERIODS ring periods, as in the block decks, so a window of
# that length holds each pulse once from whatever phase it starts. It starts when the code has
# settled, with no wait for a ring crossing.
CAL_PERIODS = blocks.CAL_PERIODS
CAL_GUARD = 20e-12             # room for the CAL deck's ring to run 4% slower than the band deck's
# A 4 ps step moved the CAL charge of seed 2 at tt by at most 0.007 fC a period from a 2 ps step,
# at 60% of the CPU time. A 6 ps step moved that of seeds 1 and 2 by at most 0.017 fC more (a 33rd
# of a trim step) at 71% of the Newton iterations of 4 ps, and 8 ps by 0.033 fC.
CAL_STEP = "6p"


def cal_schedule(period):
    """Code, time of change, start of the measuring window and end of the slot of each code, for a
    ring of this period."""
    slot = CAL_SETTLE + CAL_PERIODS * period + CAL_GUARD
    return [(code, 0.0 if code == 0 else CAL_START + code * slot - CAL_SETTLE,
             CAL_START + code * slot, CAL_START + (code + 1) * slot - CAL_SETTLE)
            for code in range(CODES)]


def cal_deck(band, vref, period, gm, output):
    """The loaded ring driving gm stage GM in CAL mode, OUT at VREF, trim stepped through the codes."""
    volts = blocks.corner_volts()
    schedule = cal_schedule(period)
    lines = [blocks.supply(), "* VCTRL AT VREF AND VFINE AT ITS MIDPOINT THROUGH 1 KOHM, BAND BITS, MODE CAL",
             blocks.control("VCTRL", f"{vref:.6g}"), blocks.control("VFINE", f"{model.FINE_MIDPOINT:g}")]
    lines += [blocks.control(f"BAND{bit}", f"{volts * (band >> bit & 1):g}") for bit in range(3)]
    lines += [blocks.control("MODE0", "0"), blocks.control("MODE1", blocks.staircase([(0.0, 0.0), (blocks.CAL_ENTRY, volts)])),
              "* TRIM THROUGH THE CODES"]
    for bit in range(3):
        lines.append(blocks.control(f"TRIM{bit}", blocks.staircase([(change, volts * (code >> bit & 1)) for code, change, _, _ in schedule])))
    lines += ["* RING", blocks.RING, blocks.ring_load(cal_inputs=False),
              "* GM STAGE",
              "* ERR and REF inputs rest low, and the CAL gates take the ring's own phases.",
              "VLOW LOW 0 {vdd-0.3}",
              "Xgm LOW VDD LOW VDD LOW VDD LOW VDD LOW VDD LOW VDD LOW VDD LOW VDD C0P C0N C45P C45N C90P C90N",
              f"+ C135P C135N MODE0 MODE1 TRIM0 TRIM1 TRIM2 0 0 OUT VBN VDD 0 {gm}",
              "* OUT HELD AT VREF", f"VOUT OUT 0 {vref:.6g}"]
    lines.append(blocks.transient(schedule[-1][3] + TAIL, output, ["i(VOUT)", "v(C0P)-v(C0N)"], CAL_STEP,
                                  blocks.TRANSIENT + blocks.GM_SHUNT))
    return "\n".join(lines)


def cal_charges(path, period):
    """Net charge into OUT per ring period at each code, from a window of CAL_PERIODS periods of the
    ring as it runs in that code's slot."""
    time, (current, clock) = blocks.columns(path, 2)
    charges = []
    for code, _, start, stop in cal_schedule(period):
        first, last, periods = blocks.whole_periods(time, clock, start - CAL_SETTLE, stop)
        end = start + CAL_PERIODS * (last - first) / periods
        if end > stop:
            raise MeasurementError(f"the ring's period at code {code} leaves the window past the end of its slot")
        charges.append(charge(time, current, start, end) / CAL_PERIODS)
    return charges


# COMPARATOR OFFSET
OFFSET_RANGE = 0.04            # V each side of VREF, about 6 sigma of the 16-fin pair
DECISIONS = 16                 # 5 mV apart
RAMP_START = 0.5e-9
# Sparse, as the block decks run the comparator. KLU there, and a 10 ps step at ff_cold, stopped
# at a WCLK edge with a collapsed step on VREF. A 4 ps step read all ten seeds at tt as the 2 ps
# step of the block decks did, at half the CPU time, and a run that fails at 4 ps runs again at 2 ps.
COMPARATOR_STEPS = ("4p", "2p")


def comparator_deck(vref, loop_filter, comparator, output, step=COMPARATOR_STEPS[0]):
    """Filter and comparator clocked like WCLK while the capacitor climbs at a steady rate through VREF.

    VCTRL leads the capacitor by the ramp rate times the filter's RC from the start of the ramp,
    so that the capacitor itself ramps straight from the first decision on.
    """
    stop = blocks.WCLK_FIRST + DECISIONS * blocks.WCLK_PERIOD
    rate = 2 * OFFSET_RANGE / (DECISIONS * blocks.WCLK_PERIOD)
    lead = rate * FILTER_OHMS * blocks.corner_scale("rscale") * FILTER_FARADS * blocks.corner_scale("cscale")
    low = vref - OFFSET_RANGE - rate * (blocks.WCLK_FIRST - RAMP_START)
    ramp = (f"PWL(0 {low:.6g} {RAMP_START:.6g} {low:.6g} {RAMP_START + blocks.EDGE:.6g} {low + lead + rate * blocks.EDGE:.6g} "
            f"{stop:.6g} {low + lead + rate * (stop - RAMP_START):.6g})")
    lines = [blocks.supply(),
             "* WCLK AT 500 MHZ, CMOS EDGES",
             f"VCLOCK CLOCK 0 PULSE(0 {{vdd}} {blocks.WCLK_FIRST - 7.5e-12:.6g} 15p 15p "
             f"{blocks.WCLK_PERIOD / 2 - 15e-12:.6g} {blocks.WCLK_PERIOD:.6g})",
             "RCLOCK CLOCK WCLK 500",
             "* FILTER WITH A STEADY RAMP ON THE CAPACITOR",
             f"VTUNE VCTRL 0 {ramp}",
             blocks.control("LFRST", "0"),
             f"Xfilter VCTRL CAP LFRST VREF VDD 0 {loop_filter}",
             "* COMPARATOR",
             f"Xcomparator CAP VREF WCLK CMP VDD 0 {comparator}",
             "CCMP CMP 0 2f",
             "* Start the latch low, away from its metastable midpoint.",
             ".ic v(xcomparator.out)=0 v(xcomparator.outb)={vdd}"]
    options = blocks.TRANSIENT.replace("klu ", "")
    lines.append(blocks.transient(stop + TAIL, output, ["v(CAP)-v(VREF)", "v(WCLK)", "v(CMP)"], step, options))
    return "\n".join(lines)


# ONE SEED
@dataclasses.dataclass
class Calibration:
    seed: int
    gm: str                    # the drawn gm stage's name
    cells: str                 # and its .subckt
    charges: list              # C, net charge into OUT per ring period at each code, at VREF
    offset: float              # V, the comparator's offset
    code: int
    failed: bool               # CAL_FAIL


def choose_band(vref, folder, seconds):
    """The band that BAND leaves for CAL, and the ring's frequency there."""
    path, _ = blocks.simulate("band", band_deck(vref, "band.txt"), seconds, folder)
    hertz = band_frequencies(path)
    band = nearest_band(hertz)
    return band, hertz[band]


def comparator_run(seed, vref, loop_filter, cells, comparator, folder, seconds):
    """The comparator deck's output at the first of COMPARATOR_STEPS that runs through. The CPU time
    of a failed run counts under its own name."""
    for index, step in enumerate(COMPARATOR_STEPS):
        name = f"comparator_seed{seed}" + (f"_{step}" if index else "")
        deck = comparator_deck(vref, loop_filter, comparator, f"{name}.txt", step)
        try:
            return blocks.simulate(name, "\n".join([cells, deck]), seconds, folder)[0]
        except spice.SimulationError as failure:
            seconds[name] = getattr(failure, "cpu", 0.0)
            if index == len(COMPARATOR_STEPS) - 1:
                raise


def calibrate(text, seed, band, vref, hertz, folder, seconds):
    """CAL charge at each code and the comparator's offset of one seed, and the code that the search keeps."""
    gm, cells = drawn(text, "rx_gm_stage", seed)
    loop_filter, filter_cells = drawn(text, "rx_loop_filter", seed)
    comparator, comparator_cells = drawn(text, "rx_comparator", seed)
    name = f"cal_seed{seed}"
    path, _ = blocks.simulate(name, "\n".join([cells, cal_deck(band, vref, 1 / hertz, gm, f"{name}.txt")]), seconds, folder)
    charges = cal_charges(path, 1 / hertz)
    path = comparator_run(seed, vref, loop_filter, "\n".join([filter_cells, comparator_cells]), comparator, folder, seconds)
    offset = blocks.comparator_offset(path, blocks.corner_volts())
    code, failed = search(readings(charges, FILTER_FARADS * blocks.corner_scale("cscale"), offset))
    return Calibration(seed, gm, cells, charges, offset, code, failed)


def cpu_minutes(seconds):
    """CPU minutes of the decks by kind (the name before _seed), and of them all."""
    kinds = {}
    for name, value in seconds.items():
        kind = name.split("_seed")[0]
        kinds[kind] = kinds.get(kind, 0.0) + value / 60
    return kinds, sum(kinds.values())


# PD CHARGE AT THE FOUND CODE
# ERR and REF pulses of a data pattern, timed as at lock. The transition from bit k to bit k+1
# gives one ERR pulse of 1.5 UI and one REF pulse of 1 UI, ending together, on path k mod 4, so the
# paths lie one UI apart. The pd bench's pattern changes half its bits with the run lengths of
# random data, which lets the mirrors idle between bursts as data does. Each OUT level runs REF
# alone and then both trains, PD_SETTLE repeats of the pattern to settle and PD_REPEATS to measure.
PD_PATTERN = blocks.PATTERN
PATHS = blocks.PATHS
REPEAT = len(PD_PATTERN) * blocks.UNIT
TRAIN_START = 0.25 * blocks.UNIT   # keeps every edge off the window bounds
# One repeat settles each slot. After it the mismatch of seed 1 at code 4 at tt still moves by
# 0.085 points in the next repeat and by 0.22 points over the four after, a relaxation of about
# 3.3 ns. Each further settling repeat would add half the deck's CPU time.
PD_SETTLE = 1
PD_REPEATS = 1
PD_SLOTS = ("pull", "both")
# REF pulses of CAL in a ring period, each path pulsing once in CAL_PERIODS periods
CAL_REF_PULSES = PATHS // CAL_PERIODS
INPUT_OHMS = 1e3                   # the AND gates' drive, as in the gm bench
# With the data pattern an 8 ps step read seed 1 at code 4 at tt within 0.02 points of a 4 ps step,
# at 71% of the CPU time. A 12 or 16 ps step moved the figure at 0.50 V by 0.14 or 0.11 points
# for a tenth less.
PD_STEP = "8p"


def transitions(pattern):
    """Bit boundaries of one repeat at which the pattern changes, the last boundary joining the next repeat."""
    if not pattern or len(pattern) % PATHS or any(bit not in (0, 1) for bit in pattern):
        raise MeasurementError(f"a pattern needs bits of 0 or 1 in a multiple of {PATHS}, one bit a path")
    changes = [index for index, bit in enumerate(pattern) if bit != pattern[(index + 1) % len(pattern)]]
    if not changes:
        raise MeasurementError("the pattern never changes, so it gives no pulse")
    return changes


def pd_schedule(levels):
    """OUT level, slot, start and measuring window of each slot, in the order run."""
    points, now = [], 0.0
    for volts in levels:
        for slot in PD_SLOTS:
            points.append((volts, slot, now, now + PD_SETTLE * REPEAT, now + (PD_SETTLE + PD_REPEATS) * REPEAT))
            now += (PD_SETTLE + PD_REPEATS) * REPEAT
    return points


def pulse_train(schedule, path, delay, width, slots):
    """PWL times and levels (0 low, 1 high) of one path's pulses in the slots named, each DELAY after
    the start of a bit boundary of that path at which PD_PATTERN changes."""
    boundaries = [index for index in transitions(PD_PATTERN) if index % PATHS == path]
    points = [(0.0, 0)]
    for _, slot, start, _, stop in schedule:
        if slot not in slots:
            continue
        for repeat in range(round((stop - start) / REPEAT)):
            for index in boundaries:
                rise = start + repeat * REPEAT + index * blocks.UNIT + TRAIN_START + delay
                points += [(rise, 0), (rise + blocks.EDGE, 1), (rise + width, 1), (rise + width + blocks.EDGE, 0)]
    return points


def pd_deck(levels, code, gm, output):
    """Gm stage GM in PD mode at one trim code, OUT stepped through the levels, fed ERR and REF pulses
    of PD_PATTERN."""
    volts = blocks.corner_volts()
    schedule = pd_schedule(levels)
    low = volts - 0.3
    lines = [blocks.supply(), "* MODE PD, TRIM AT THE FOUND CODE"]
    lines += [blocks.control(name, "0") for name in ("MODE0", "MODE1")]
    lines += [blocks.control(f"TRIM{bit}", f"{volts * (code >> bit & 1):g}") for bit in range(3)]
    lines.append("* ERR AND REF PULSES OF THE PATTERN THROUGH 1 KOHM")
    # The edges begin half an edge early, so that each pulse is its nominal width at half swing.
    for name, width, slots in (("E", 1.5, ("both",)), ("F", 1.0, PD_SLOTS)):
        for index in range(PATHS):
            delay = (1.5 - width) * blocks.UNIT - blocks.EDGE / 2
            train = pulse_train(schedule, index, delay, width * blocks.UNIT, slots)
            for side, high, rest in (("P", volts, low), ("N", low, volts)):
                shape = " ".join(f"{moment:.7g} {rest + (high - rest) * level:.6g}" for moment, level in train)
                lines += [f"V{name}{index}{side} {name}{index}{side}_SOURCE 0 PWL({shape})",
                          f"R{name}{index}{side} {name}{index}{side}_SOURCE {name}{index}{side} {INPUT_OHMS:g}"]
    lines += ["* GM STAGE",
              "* The ring phases serve only CAL, so they rest at a CML level.",
              "VLOW LOW 0 {vdd-0.3}",
              "Xgm E0P E0N E1P E1N E2P E2N E3P E3N F0P F0N F1P F1N F2P F2N F3P F3N LOW VDD LOW VDD LOW VDD",
              f"+ LOW VDD MODE0 MODE1 TRIM0 TRIM1 TRIM2 0 0 OUT VBN VDD 0 {gm}",
              "* OUT STEPPED THROUGH THE LEVELS",
              f"VOUT OUT 0 {blocks.staircase([(start, level) for level, _, start, _, _ in schedule])}"]
    lines.append(blocks.transient(schedule[-1][4] + TAIL, output, ["i(VOUT)"], PD_STEP,
                                  blocks.TRANSIENT_WITHOUT_RING + blocks.GM_SHUNT))
    return "\n".join(lines)


def pd_mismatch(path, levels):
    """Net charge of both trains against REF alone at each OUT level, as a fraction of REF's charge,
    and REF's charge out of OUT per pulse at each level."""
    time, (current,) = blocks.columns(path, 1)
    charges = {}
    for volts, slot, _, start, stop in pd_schedule(levels):
        charges[volts, slot] = charge(time, current, start, stop)
    fractions, pulls = [], []
    for volts in levels:
        pull = -charges[volts, "pull"]
        if not pull > 0:
            raise MeasurementError(f"REF alone moves {pull:.3g} C out of OUT at {volts:g} V, no pull")
        fractions.append(charges[volts, "both"] / pull)
        pulls.append(pull / (PD_REPEATS * len(transitions(PD_PATTERN))))
    return fractions, pulls


def cal_mismatch(net, pull):
    """CAL's own reading: its net charge into OUT per ring period as a fraction of the pull that
    CAL_REF_PULSES REF pulses of PULL each move in that period.

    The reading carries the half-step imbalance that the stage adds in CAL on top of the push and
    pull mismatch, so it sits apart from the PD figures by that imbalance.
    """
    if not (numpy.isfinite(net) and numpy.isfinite(pull) and pull > 0):
        raise CalibrationError(f"CAL's reading needs a finite net charge and a positive pull, not {net:.3g} and {pull:.3g} C")
    return net / (CAL_REF_PULSES * pull)


# LOCK POINT AT THE FOUND CODE
DETECTOR_CELLS = ("rx_clock_buffer", "rx_latch", "rx_retimer", "rx_xor", "rx_and")
CLOCK_NAMES = ("cki", "ckq")
# A 4 ps step moved the lock point of seed 1 at tt 0.002 UI from a 2 ps step, at two thirds
# of the CPU time.
DETECTOR_STEP = "4p"


def detector_deck(volts, code, gm, output, segments=None):
    """Detector and gm stage GM in PD mode at one trim code, OUT held at VOLTS, the data moved a segment at a time.

    The deck is the block decks' detector deck with the code and OUT level given and the gm stage
    renamed, and it stops after the first SEGMENTS segments (all by default). The detector's own
    cells keep their names, for grouped to gather and draw.
    """
    lines = [blocks.supply(), "* RING STAND-IN", blocks.CLOCKS, "* DATA", blocks.data_source(),
             renamed(blocks.DETECTOR, {"rx_gm_stage": gm}), "* TRIM AT THE FOUND CODE"]
    lines += [f"VTRIM{bit} TRIM{bit} 0 {{vdd*{code >> bit & 1}}}" for bit in range(3)]
    lines += ["* OUT HELD", f"VOUT OUT 0 {volts:.6g}"]
    stop = blocks.detector_segments()[:segments][-1][3]
    vectors = ["i(VOUT)", "v(DP)-v(DN)", "v(CKIP)-v(CKIN)", "v(CKQP)-v(CKQN)"]
    lines.append(blocks.transient(stop + 2 * blocks.UNIT, output, vectors, DETECTOR_STEP,
                                  blocks.TRANSIENT_WITHOUT_RING + blocks.GM_SHUNT))
    return "\n".join(lines)


def drawn_detector(text, deck, seed):
    """The deck with its detector cells drawn as one, each device with this seed's own shift, and their .subckt."""
    deck, group = grouped(deck, DETECTOR_CELLS, "rx_detector")
    name, cells = drawn(f"{text}\n{group}", "rx_detector", seed)
    return renamed(deck, {"rx_detector": name}), cells


def detector_gain(phases, charges):
    """Detector gain at a transition density of 0.5, from the least-squares slope of charge against phase."""
    phases = numpy.asarray(phases, dtype=float)
    charges = numpy.asarray(charges, dtype=float)
    if phases.size < 2 or phases.shape != charges.shape or numpy.ptp(phases) <= 0 \
            or not (numpy.all(numpy.isfinite(phases)) and numpy.all(numpy.isfinite(charges))):
        raise MeasurementError("the gain needs two finite phases or more apart, each with a charge")
    slope = numpy.polyfit(phases, charges, 1)[0]
    return float(slope * 0.5 / blocks.UNIT)


def worst_clock(locks):
    """The clock and lock point of larger magnitude, of CKI and CKQ."""
    if sorted(locks) != sorted(CLOCK_NAMES) or not all(numpy.isfinite(value) for value in locks.values()):
        raise MeasurementError(f"a finite lock point is needed for each of {', '.join(CLOCK_NAMES)}")
    name = max(CLOCK_NAMES, key=lambda clock: abs(locks[clock]))
    return name, locks[name]


def detector_curves(path, segments=None):
    """Sampling phase against CKI and against CKQ, and net charge a transition, of each of the first
    SEGMENTS segments (all by default), in the order run."""
    time, (current, data, clock_i, clock_q) = blocks.columns(path, 4)
    curves = {name: ([], []) for name in CLOCK_NAMES}
    for _, _, start, stop in blocks.detector_segments()[:segments]:
        value = charge(time, current, start, stop) / blocks.TRANSITIONS
        for name, clock in zip(CLOCK_NAMES, (clock_i, clock_q)):
            curves[name][0].append(blocks.sampling_phase(time, data, (clock,), start, stop))
            curves[name][1].append(value)
    return curves


def segments_to_crossing(charges):
    """The segments that a run needs, in the order run, to hold the first sign change of these charges.

    A run may stop after a segment but never skip one. Each segment starts from the state that the
    one before leaves: at tt the 4-bit tails leave the charge of seed 1 up to 0.024 fC from its
    settled value, and 8-bit tails moved its lock point 0.007 UI. Charges that keep their sign
    need every segment.
    """
    charges = numpy.asarray(charges, dtype=float)
    if charges.size < 2 or not numpy.all(numpy.isfinite(charges)):
        raise MeasurementError("the segments to a crossing need two finite charges or more")
    changes = numpy.nonzero(charges[:-1] * charges[1:] <= 0)[0]
    return int(changes[0]) + 2 if changes.size else int(charges.size)


def lock_point(phases, charges):
    """Phase at which the net charge crosses zero, between two of the measured phases.

    The charge must change sign exactly once over the phases sorted. A crossing outside
    them fails rather than being extrapolated.
    """
    phases = numpy.asarray(phases, dtype=float)
    charges = numpy.asarray(charges, dtype=float)
    if phases.size < 2 or phases.shape != charges.shape or not numpy.all(numpy.isfinite(phases)) \
            or not numpy.all(numpy.isfinite(charges)):
        raise MeasurementError("the lock point needs two finite phases or more, each with a charge")
    order = numpy.argsort(phases)
    phases, charges = phases[order], charges[order]
    if numpy.any(numpy.diff(phases) <= 0):
        raise MeasurementError("two segments gave the same phase")
    found = [float(phase) for phase, value in zip(phases, charges) if value == 0]
    for index in numpy.nonzero(charges[:-1] * charges[1:] < 0)[0]:
        (first, second), (before, after) = phases[index:index + 2], charges[index:index + 2]
        found.append(float(first - before * (second - first) / (after - before)))
    if not found:
        raise MeasurementError(f"the net charge keeps its sign from {phases[0]:.3f} to {phases[-1]:.3f} UI")
    if len(found) > 1:
        raise MeasurementError("the net charge changes sign more than once over the phases")
    return found[0]
