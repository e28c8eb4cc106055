"""Offset bench: input-referred offset of the input buffer and a sampling latch over fixed mismatch seeds."""

import math
import os
import re
import sys

import numpy

from caulix import blocks, lane, mismatch, spice
from caulix.waveform import MeasurementError

# ASAP7 has no mismatch models. Each seed draws delvtrand on every device of the input buffer
# and of the latch under test with sigma 20 mV / sqrt(nfin), from caulix.mismatch. The loads
# and the other three latches are nominal.
SEEDS = tuple(range(1, 31))
DRAWN = ("rx_input_buffer", "rx_latch")

# Each trial is one transient from the operating point: a data bit, decided at CKI's first
# falling edge, then the trial level from the middle of that hold, decided at the second.
PERIOD = 250e-12
CLOCK_EDGE = 60e-12        # as slow as the ring's edges at ss_hot, at every corner
SOURCE_OHMS = 50           # bench transmitter, each side, off the die
BIT = 0.075                # a data bit at the pads, 150 mVppd
DATA_START = 5e-12
FIRST_EDGE = PERIOD / 2
LEVEL_TIME = FIRST_EDGE + PERIOD / 4
SECOND_EDGE = FIRST_EDGE + PERIOD
READ = 90e-12              # into the hold, just before CKI rises again
STOP = SECOND_EDGE + READ + 1e-12
# On seeds 1 to 3 the flips at a 3 ps maximum step matched those at 1 ps within 0.01 mV at every corner.
MAXIMUM_STEP = "3p"

# Search the flip after a 0 and after a 1, because the latch keeps up to 0.5 mV (at the pads)
# of its previous decision. The offset is the centre of the two flips. The search after a 1
# stays within WINDOW of the first flip, which saves a quarter of the run.
LIMIT = 0.032              # at the pads, each way
WINDOW = 0.002
TRIALS = {0: 8, 1: 4}      # 0.25 mV and 0.27 mV resolution
TRIAL = re.compile(r"^trial (\S+) (\S+) (\S+) (\S+) (\S+)$", re.M)


# MEASUREMENT
def trials(text):
    """Pad inputs and decisions (1 when QP is above QN) of the trials that a log echoes, by previous bit.

    Each trial echoes its previous bit, its level, the pad input, and the outputs read in the
    hold of the previous bit and in its own. The first must have decided the previous bit.
    """
    found = {previous: ([], []) for previous in TRIALS}
    for fields in TRIAL.findall(text):
        try:
            previous, _, pad, first, second = map(float, fields)
        except ValueError:
            raise MeasurementError(f"a trial in the log is not a number: {' '.join(fields)}") from None
        if not all(map(math.isfinite, (pad, first, second))) or previous not in TRIALS:
            raise MeasurementError(f"cannot read the trial {' '.join(fields)}")
        if (first > 0) != (previous == 1):
            raise MeasurementError(f"a bit of {previous:g} was decided as {first:g} V before the trial at {pad:g} V")
        found[int(previous)][0].append(pad)
        found[int(previous)][1].append(int(second > 0))
    for previous, (pads, _) in found.items():
        if len(pads) != TRIALS[previous]:
            raise MeasurementError(f"the log gives {len(pads)} trials after a {previous}, {TRIALS[previous]} expected")
    return {previous: (numpy.array(pads), numpy.array(decisions)) for previous, (pads, decisions) in found.items()}


def flip(pads, decisions):
    """Pad input midway between the highest trial decided 0 and the lowest decided 1, from trials in any order."""
    pads = numpy.asarray(pads, dtype=float)
    decisions = numpy.asarray(decisions)
    if decisions.size > 1 and set(numpy.unique(decisions).tolist()) in ({0}, {1}):
        raise MeasurementError(f"every trial was decided {decisions[0]}, so the flip lies outside the search")
    order = numpy.argsort(pads)
    return blocks.flip_point(pads[order], decisions[order])


def offset(found):
    """Centre of the flips after a 0 and after a 1, and half their difference (the latch's memory)."""
    after_zero, after_one = (flip(*found[previous]) for previous in (0, 1))
    return (after_zero + after_one) / 2, (after_zero - after_one) / 2


def statistics(offsets):
    """Mean magnitude, sample sigma of the signed offsets, mean magnitude plus 3 sigma, and the largest magnitude."""
    values = numpy.asarray(list(offsets), dtype=float)
    if values.size < 2:
        raise MeasurementError("statistics need two offsets or more")
    if not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("an offset is not a finite number")
    mean = float(numpy.mean(numpy.abs(values)))
    sigma = float(numpy.std(values, ddof=1))
    return {"mean": mean, "sigma": sigma, "three_sigma": mean + 3 * sigma, "worst": float(numpy.max(numpy.abs(values)))}


# DECK
def clocks():
    """CKI and CKQ at 4 GHz, 0.3 V a side through the clock buffer's load resistors, CKI falling at 125 ps.

    Each starts at its common mode, so that the coupling capacitors in the latches hold their
    steady-state charge from the operating point.
    """
    rise, high, fall = CLOCK_EDGE / 2, PERIOD / 2 - CLOCK_EDGE / 2, PERIOD / 2 + CLOCK_EDGE / 2
    low, again = PERIOD - CLOCK_EDGE / 2, PERIOD + CLOCK_EDGE / 2
    lines = []
    for name, delay in (("I", 0.0), ("Q", PERIOD / 4)):
        for side, first, second in (("P", "{vdd}", "{vdd-0.3}"), ("N", "{vdd-0.3}", "{vdd}")):
            shape = (f"0 {{vdd-0.15}} {rise:.6g} {first} {high:.6g} {first} {fall:.6g} {second} "
                     f"{low:.6g} {second} {again:.6g} {first}")
            lines += [f"VCK{name}{side} SCK{name}{side} 0 PWL({shape}) r={rise:.6g} td={delay:.6g}",
                      f"RCK{name}{side} SCK{name}{side} CK{name}{side} {{300*rscale}}",
                      f"Cwck{name}{side} CK{name}{side} 0 {{cwire*cscale}}"]
    return "\n".join(lines)


def transmitter():
    """Both sides of the bench transmitter, the data bit BEFORE and then LEVEL, with 15 ps edges."""
    first, second = DATA_START, LEVEL_TIME - lane.EDGE / 2
    lines = []
    for name, sign in (("p", ""), ("n", "-")):
        points = (f"0 0 {first:.6g} 0 {first + lane.EDGE:.6g} {{{sign}before}} "
                  f"{second:.6g} {{{sign}before}} {second + lane.EDGE:.6g} {{{sign}level}}")
        lines.append(f"Vtx{name} TX{name.upper()} 0 PWL({points})")
    return "\n".join(lines)


def cells(seed):
    """The buffer and the latch under test, flattened with this seed's threshold shifts."""
    text = open(os.environ["SIGNOFF_NETLIST"]).read()
    parts = []
    for cell in DRAWN:
        flat, drawn = mismatch.flatten(text, cell, seed, name=f"{cell}_seed{seed}")
        if drawn == 0:
            raise spice.SimulationError(f"{cell} has no device to draw")
        parts.append(flat)
    return "\n".join(parts)


def search(previous):
    """Control lines of a binary search of the flip between low and high, each trial after a data bit of PREVIOUS.

    alterparam and reset keep the drawn shifts, which are written into the flattened cells.
    """
    lines = [f"alterparam before = {BIT if previous else -BIT}"]
    for _ in range(TRIALS[previous]):
        lines += ["let middle = ($low + $high) / 2", 'set level = "$&middle"',
                  "alterparam level = $level", "reset", f"tran 0.5p {STOP:.6g} 0 {MAXIMUM_STEP}",
                  "let input = v(PADP) - v(PADN)", "let output = v(QP) - v(QN)",
                  f"meas tran pad find input at={SECOND_EDGE:.6g}",
                  f"meas tran first find output at={FIRST_EDGE + READ:.6g}",
                  f"meas tran decision find output at={SECOND_EDGE + READ:.6g}",
                  f'echo "trial {previous} $level $&pad $&first $&decision"',
                  "if decision gt 0", "set high = $level", "else", "set low = $level", "end"]
    return lines


def deck(seed):
    """The front end as rx_slice wires it, with this seed's shifts, and both searches."""
    lines = [cells(seed), blocks.supply(),
             "* BENCH TRANSMITTER, LINE AND PADS",
             "* Each side's EMF is the pad level, since the source and the termination halve the difference.",
             ".param before=0 level=0",
             transmitter(),
             f"Rtxp TXP LINEP {SOURCE_OHMS}", f"Rtxn TXN LINEN {SOURCE_OHMS}",
             "* Off-die coupling, so the pads sit at the termination's common mode.",
             "Cacp LINEP PADP 10n", "Cacn LINEN PADN 10n",
             "Cpadp PADP 0 {150f*cscale}", "Cpadn PADN 0 {150f*cscale}",
             "Xterm PADP PADN VDD 0 rx_termination",
             f"Xbuffer PADP PADN BP BN VBN VDD 0 rx_input_buffer_seed{seed}",
             "* CLOCKS",
             clocks(),
             "* SAMPLING LATCHES",
             "* The latch under test is L0 of rx_slice, and the other three load the buffer.",
             f"Xlatch0 BP BN CKIP CKIN QP QN VBN VDD 0 rx_latch_seed{seed}",
             "Xlatch1 BP BN CKQP CKQN Q1P Q1N VBN VDD 0 rx_latch",
             "Xlatch2 BP BN CKIN CKIP Q2P Q2N VBN VDD 0 rx_latch",
             "Xlatch3 BP BN CKQN CKQP Q3P Q3N VBN VDD 0 rx_latch",
             "* LOADS OF THE LATCH UNDER TEST",
             "* The A input of one XOR gate, the B input of another, and the retimer's first latch.",
             "Xxor0 QP QN Q1P Q1N X0P X0N VBN VDD 0 rx_xor",
             "Xxor3 Q3P Q3N QP QN X3P X3N VBN VDD 0 rx_xor",
             "Xretimer QP QN CKIN CKIP R0P R0N VBN VDD 0 rx_latch",
             "* DEFINED START",
             ".ic v(QP)={vdd} v(QN)={vdd-0.4} v(Q1P)={vdd} v(Q1N)={vdd-0.4}",
             ".ic v(Q2P)={vdd} v(Q2N)={vdd-0.4} v(Q3P)={vdd} v(Q3N)={vdd-0.4} v(R0P)={vdd} v(R0N)={vdd-0.4}",
             "* SEARCH", blocks.TRANSIENT, ".control", f"set low = {-LIMIT:.6g}", f"set high = {LIMIT:.6g}"]
    lines += search(0)
    lines += [f"let bound = $low - {WINDOW:.6g}", 'set low = "$&bound"',
              f"let bound = $high + {WINDOW:.6g}", 'set high = "$&bound"']
    lines += search(1)
    return "\n".join(lines + [".endc"])


def main():
    folder = spice.workdir()
    offsets, memories = {}, {}
    seconds = 0.0
    for seed in SEEDS:
        text, used = spice.run_timed(f"offset_seed{seed}", deck(seed), folder)
        seconds += used
        centre, memory = offset(trials(text))
        offsets[seed], memories[seed] = 1e3 * centre, 1e3 * memory
        print(f"offset_mv_seed{seed} = {offsets[seed]:.3f}")
        print(f"memory_mv_seed{seed} = {memories[seed]:.3f}")
    figures = statistics(offsets.values())
    print(f"memory_worst_mv = {max(map(abs, memories.values())):.3f}")
    print(f"offset_mean_mv = {figures['mean']:.3f}")
    print(f"offset_sigma_mv = {figures['sigma']:.3f}")
    print(f"offset_worst_mv = {figures['worst']:.3f}")
    print(f"offset_3sigma_mv = {figures['three_sigma']:.3f}")
    print(f"seeds = {len(offsets)}")
    print(f"cpu_minutes = {seconds / 60:.2f}")
    print(f"decks_retried = {len(spice.RETRIED)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, mismatch.NetlistError, MeasurementError, OSError, KeyError, ValueError) as failure:
        print(f"offset bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
