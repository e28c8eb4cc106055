"""The lane deck: bench transmitter, channel, slice, and the figures of its run."""

import dataclasses
import re

import numpy

from caulix import spice, waveform
from caulix.prbs import prbs

UNIT = 62.5e-12
EDGE = 15e-12
SWING = 0.24               # differential, into a matched load
WORD = 16
PINS = ("PADP PADN VDD 0 IREF BAND0 BAND1 BAND2 TRIM0 TRIM1 TRIM2 MODE0 MODE1 FUP FDN LFRST CUP CDN CRST CMP "
        + " ".join(f"DOUT{index}" for index in range(WORD)) + " CLK1G WCLK VCTRL VFINE")
MODES = {"pd": (0, 0), "fll": (1, 0), "cal": (0, 1), "hold": (1, 1)}
ROOM = 25.0
# Nodes that a start from another band would pull the wrong way
BAND_LOGIC = re.compile(r"xslice\.xring\.(band|select|stack)")
# Storage nodes of the state-holding blocks, with CLK, CLK2G, CLK1G and WCLK high at the
# operating point. The demux nodes are those of the latches that hold while both clocks are high.
DIVIDER_STAGES = (1, 2, 3)
DEMUX_HOLDING = ("a{k}sx", "b{k}x", "a{k}q2x", "b{k}q2x", "a{k}p1x", "b{k}p1x")


@dataclasses.dataclass
class State:
    """What the lane starts from: codes, loop voltages and the transmitter's delay."""

    band: int = 4
    trim: int = 4
    vctrl: float = 0.35
    delay: float = 0.0
    mode: str = "pd"
    vfine: float = 0.35


def transmitter(bits, delay, amplitude=SWING / 2, unit=UNIT, reference="0"):
    """Both sides of the bench transmitter as PWL sources of EMF against reference, 15 ps edges.

    Each side starts at the pattern's mean, so that the off-die coupling
    capacitors charge to it and the pads carry no slow offset.
    """
    sides = []
    for name, polarity in ((f"Vtxp txp {reference}", 1), (f"Vtxn txn {reference}", -1)):
        level = 0.0
        points = [(0.0, level)]
        for index, bit in enumerate(bits):
            new = polarity * amplitude * (1 if bit else -1)
            if new != level:
                time = delay + index * unit
                points += [(time, level), (time + EDGE, new)]
                level = new
        sides.append(f"{name} PWL(" + " ".join(f"{time:.7g} {value:.6g}" for time, value in points) + ")")
    return "\n".join(sides)


def defined_start(prefix="xslice.", comparator=True, demux=True):
    """Initial conditions that leave no state-holding block at its metastable midpoint.

    The ring's first stage starts high, so CLK is high. Each divider stage then starts
    with its master low and its slave high, which keeps CLK2G, CLK1G and WCLK high, the
    comparator starts with OUTB high in its evaluation phase, and every demux latch that
    holds while its clocks are high starts low. The blocks carry their instance names
    of rx_slice under prefix.
    """
    values = {f"{prefix}c0p": "{vdd}", f"{prefix}c0n": "{vdd-0.3}"}
    for stage in DIVIDER_STAGES:
        values[f"{prefix}xdivider.m{stage}a"] = "0"
        values[f"{prefix}xdivider.s{stage}a"] = "{vdd}"
    if comparator:
        values |= {f"{prefix}xcomparator.setb": "{vdd}", f"{prefix}xcomparator.resetb": "0",
                   f"{prefix}xcomparator.outb": "{vdd}"}
    if demux:
        for stream in range(4):
            values |= {f"{prefix}xdemux." + node.format(k=stream): "0" for node in DEMUX_HOLDING}
    items = [f"v({node})={value}" for node, value in values.items()]
    return "\n".join(".ic " + " ".join(items[first:first + 6]) for first in range(0, len(items), 6))


def deck(state, bits, stop, outputs, start=None, temperature=None):
    """The whole transistor lane for one run, at the corner's temperature unless one is given."""
    mode1, mode0 = MODES[state.mode][1], MODES[state.mode][0]
    codes = {f"BAND{index}": state.band >> index & 1 for index in range(3)}
    codes |= {f"TRIM{index}": state.trim >> index & 1 for index in range(3)}
    codes |= {"MODE0": mode0, "MODE1": mode1, "FUP": 0, "FDN": 0, "LFRST": 0, "CUP": 0, "CDN": 0, "CRST": 0}
    lines = []
    if temperature is not None:
        lines += ["* Override the corner's temperature. The last .temp of a deck wins, and .options temp",
                  "* leaves the header's .temp in force.",
                  f".temp {temperature:g}"]
    lines += [".include circuits/rx_slice.sp",
              "* SUPPLY AND BIAS",
              "Vdd VDD 0 {vdd}",
              "Iref VDD IREF 20u",
              "* CONTROL CODES"]
    lines += [f"V{name} {name}_source 0 {{{'vdd' if value else '0'}}}\nR{name} {name}_source {name} 1k" for name, value in codes.items()]
    lines += ["* TRANSMITTER, AC COUPLING AND CHANNEL",
              transmitter(bits, state.delay),
              "Rtxp txp txop 50", "Rtxn txn txon 50",
              "Cacp txop chp 100p", "Cacn txon chn 100p",
              ".include benches/host_channel.sp",
              "Xchannelp chp PADP host_channel", "Xchanneln chn PADN host_channel",
              "* SLICE AND ITS LOADS",
              f"Xslice {PINS} rx_slice"]
    lines += [f"Cdout{index} DOUT{index} 0 2f" for index in range(WORD)]
    lines += ["Cclk CLK1G 0 5f", "Cwclk WCLK 0 5f", "Ccmp CMP 0 2f",
              "* DEFINED START",
              f".ic v(xslice.cap)={state.vctrl:.5g} v(VCTRL)={state.vctrl:.5g} v(VFINE)={state.vfine:.5g}",
              "* Unbalance the ring's first stage, whose balanced state would otherwise hold, and set",
              "* the dividers, comparator and demux, whose midpoints give the operating point several",
              "* solutions. At -40 C Newton diverged from them.",
              defined_start()]
    if start:
        lines += ["* Start the operating point from an earlier one of the same process and supply.",
                  spice.nodeset(start)]
    lines += ["* RUN",
              "* Shunt every node with 10 Gohm, and pivot more strictly: at -40 C the off devices leave",
              "* latch nodes floating and the ring's varactors leave the operating point ill-conditioned.",
              "* Integrate by trap with KLU and a 2 ps step, which carries ss_hot past the transmitter's",
              "* PWL corners where gear and Sparse collapsed the step, at half the cost of gear at 1 ps.",
              ".options method=trap klu rshunt=1e10 pivrel=0.1",
              ".control",
              f"tran 0.5p {stop:.5g} 0 2p",
              f"wrdata {outputs} " + " ".join([
                  "v(xslice.bp)-v(xslice.bn)", "v(xslice.ckip)-v(xslice.ckin)", "v(xslice.ckqp)-v(xslice.ckqn)",
                  "v(VCTRL)", "v(xslice.cap)", "i(Vdd)", "v(PADP)-v(PADN)", "v(CLK1G)"]
                  + [f"v(DOUT{index})" for index in range(WORD)] + ["v(VFINE)"]),
              ".endc"]
    return "\n".join(lines)


def analysis_temperature(text):
    """The one temperature at which a log's analyses ran, in C."""
    found = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if len(found) != 1:
        raise spice.SimulationError(f"the log names {len(found)} analysis temperatures, one expected")
    return found.pop()


def room_point(state, folder, name):
    """Operating point of the slice at 25 C with the corner's process, supply and codes.

    An extreme corner starts its own operating point from it, so that Newton begins
    next to the solution that the defined start picks.
    """
    output = f"{name}.txt"
    text = spice.run(name, deck(state, prbs(7, 8), 2e-12, output, temperature=ROOM), folder, [output])
    ran = analysis_temperature(text)
    if ran != ROOM:
        raise spice.SimulationError(f"{name} ran at {ran:g} C, not at {ROOM:g} C")
    return slice_nodes(text)


def slice_nodes(text):
    """The slice's node voltages of the operating point printed in a log."""
    found = {node: volts for node, volts in spice.operating_point(text).items() if node.startswith("xslice.")}
    if not found:
        raise spice.SimulationError("the log holds no operating point of the slice")
    return found


class Starts:
    """Operating points of one corner by band, kept as the starts of later runs.

    A band's first run at an extreme corner starts from that band's operating point at
    25 C. Elsewhere it starts from an earlier band's analog nodes, leaving out the band
    select logic, which another band's values would pull the wrong way.
    """

    def __init__(self, folder, corner_temperature):
        self.folder = folder
        self.extreme = abs(corner_temperature - ROOM) > 0.5
        self.points = {}

    def start(self, state):
        if state.band in self.points:
            return self.points[state.band]
        if self.extreme:
            return room_point(state, self.folder, f"room_band{state.band}")
        if self.points:
            return {node: volts for node, volts in next(iter(self.points.values())).items() if not BAND_LOGIC.match(node)}
        return None

    def keep(self, state, text):
        self.points.setdefault(state.band, slice_nodes(text))


COLUMNS = (("buffer", "clock_i", "clock_q", "vctrl", "cap", "supply", "pad", "clk1g")
           + tuple(f"dout{index}" for index in range(WORD)) + ("vfine",))


def read(path, names=COLUMNS):
    """A wrdata file of the lane, or of a deck that writes the same kind of columns, by name on one time axis."""
    data = spice.table(path)
    if data.shape[1] != 2 * len(names):
        raise spice.SimulationError(f"{path} has {data.shape[1]} columns, {2 * len(names)} expected")
    # ngspice can write one time point twice at a breakpoint: keep the later
    keep = numpy.append(numpy.diff(data[:, 0]) > 0, True)
    data = data[keep]
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    # ngspice gives a source's current flowing into its positive node
    if "supply" in columns:
        columns["supply"] = -columns["supply"]
    return columns


def words(columns, volts):
    """DOUT sampled at each falling edge of CLK1G, half a period after the word changed."""
    time = columns["time"]
    edges = waveform.crossings(time, columns["clk1g"] - volts / 2)
    falling = [edge for edge in edges if numpy.interp(edge + 20e-12, time, columns["clk1g"]) < volts / 2]
    rows = [[int(numpy.interp(edge, time, columns[f"dout{index}"]) > volts / 2) for index in range(WORD)] for edge in falling]
    return numpy.array(rows, dtype=int).reshape(-1, WORD), numpy.array(falling)


def falling_edges(time, clock):
    """Falling zero crossings of a differential clock."""
    edges = waveform.crossings(time, clock)
    return numpy.array([edge for edge in edges if numpy.interp(edge + 5e-12, time, clock) < 0])


def falling_fit(time, clock, start, stop):
    """Period and first falling edge of a differential clock, fitted to its falling edges between start and stop."""
    edges = falling_edges(time, clock)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise waveform.MeasurementError("fewer than three clock edges in the window")
    period, first = numpy.polyfit(numpy.arange(edges.size), edges, 1)
    return float(period), float(first)


def frequency(time, clock, start, stop):
    """Frequency of a differential clock between start and stop, fitted to its falling edges."""
    return 1.0 / falling_fit(time, clock, start, stop)[0]


def centred_delay(period, edge, unit, edge_time=EDGE):
    """Transmitter delay that centres every bit on a sampling edge.

    The four phases sample at edge plus multiples of a quarter period, and bit n of
    transmitter(bits, delay, unit=unit) is centred at delay + (n + 0.5) unit + edge_time / 2.
    """
    if not 0.24 < unit / period < 0.26:
        raise waveform.MeasurementError(f"a {unit:g} s bit does not fit a quarter of the {period:g} s clock")
    return (edge - 0.5 * unit - edge_time / 2) % unit


def phase_error(columns, start, stop, unit=UNIT):
    """Mean distance of the sampling edges from the data centres, in UI, positive when late."""
    time = columns["time"]
    data = waveform.crossings(time, columns["buffer"], 0.0, start, stop)
    # Every crossing of CKI or CKQ is the falling edge of one of the four phases.
    edges = numpy.sort(numpy.concatenate([waveform.crossings(time, columns["clock_i"]), waveform.crossings(time, columns["clock_q"])]))
    if data.size < 4 or edges.size < 4:
        raise waveform.MeasurementError("too few data or clock edges to measure the phase")
    errors = []
    for crossing in data:
        after = edges[edges > crossing]
        if after.size:
            errors.append(((after[0] - crossing) / unit) % 1.0 - 0.5)
    return float(numpy.mean(errors))
