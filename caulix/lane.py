"""The lane deck: bench transmitter, channel, slice, and the figures of its run."""

import dataclasses

import numpy

from caulix import spice, waveform
from caulix.prbs import compare, prbs

UNIT = 62.5e-12
EDGE = 15e-12
SWING = 0.24               # differential, into a matched load
WORD = 16
PINS = ("PADP PADN VDD 0 IREF BAND0 BAND1 BAND2 TRIM0 TRIM1 TRIM2 MODE0 MODE1 FUP FDN LFRST CMP "
        + " ".join(f"DOUT{index}" for index in range(WORD)) + " CLK1G WCLK VCTRL")
MODES = {"pd": (0, 0), "fll": (1, 0), "cal": (0, 1), "hold": (1, 1)}


@dataclasses.dataclass
class State:
    """What the lane starts from: codes, loop voltage and the transmitter's delay."""

    band: int = 4
    trim: int = 4
    vctrl: float = 0.35
    delay: float = 0.0
    mode: str = "pd"


def transmitter(bits, delay, amplitude=SWING / 2):
    """Both sides of the bench transmitter as PWL sources of EMF, 15 ps edges.

    Each side starts at the pattern's mean, so that the off-die coupling
    capacitors charge to it and the pads carry no slow offset.
    """
    sides = []
    for name, polarity in (("Vtxp txp 0", 1), ("Vtxn txn 0", -1)):
        level = 0.0
        points = [(0.0, level)]
        for index, bit in enumerate(bits):
            new = polarity * amplitude * (1 if bit else -1)
            if new != level:
                time = delay + index * UNIT
                points += [(time, level), (time + EDGE, new)]
                level = new
        sides.append(f"{name} PWL(" + " ".join(f"{time:.7g} {value:.6g}" for time, value in points) + ")")
    return "\n".join(sides)


def deck(state, bits, stop, outputs, data=True, start=None):
    """The whole transistor lane for one run."""
    mode1, mode0 = MODES[state.mode][1], MODES[state.mode][0]
    codes = {f"BAND{index}": state.band >> index & 1 for index in range(3)}
    codes |= {f"TRIM{index}": state.trim >> index & 1 for index in range(3)}
    codes |= {"MODE0": mode0, "MODE1": mode1, "FUP": 0, "FDN": 0, "LFRST": 0}
    lines = [".include circuits/rx_slice.sp",
             "* SUPPLY AND BIAS",
             "Vdd VDD 0 {vdd}",
             "Iref VDD IREF 20u",
             "* CONTROL CODES"]
    lines += [f"V{name} {name}_source 0 {{{'vdd' if value else '0'}}}\nR{name} {name}_source {name} 1k" for name, value in codes.items()]
    lines.append("* TRANSMITTER, AC COUPLING AND CHANNEL")
    if data:
        lines.append(transmitter(bits, state.delay))
    else:
        lines += ["Vtxp txp 0 0", "Vtxn txn 0 0"]
    lines += ["Rtxp txp txop 50", "Rtxn txn txon 50",
              "Cacp txop chp 100p", "Cacn txon chn 100p",
              ".include benches/host_channel.sp",
              "Xchannelp chp PADP host_channel", "Xchanneln chn PADN host_channel",
              "* SLICE AND ITS LOADS",
              f"Xslice {PINS} rx_slice"]
    lines += [f"Cdout{index} DOUT{index} 0 2f" for index in range(WORD)]
    lines += ["Cclk CLK1G 0 5f", "Cwclk WCLK 0 5f", "Ccmp CMP 0 2f",
              f".ic v(xslice.cap)={state.vctrl:.5g} v(VCTRL)={state.vctrl:.5g}",
              "* Unbalance the first ring stage, whose balanced state would otherwise hold.",
              ".ic v(xslice.c0p)={vdd} v(xslice.c0n)={vdd-0.3}"]
    if start:
        lines += ["* Start the operating point from an earlier one of the same corner, which saves a minute.",
                  spice.nodeset(start)]
    lines += ["* RUN",
              "* Shunt every node with 10 Gohm, and pivot more strictly: at -40 C the off devices leave",
              "* latch nodes floating and the ring's varactors leave the operating point ill-conditioned.",
              ".options method=gear maxord=2 rshunt=1e10 pivrel=0.1",
              ".control",
              f"tran 0.5p {stop:.5g} 0 1p",
              f"wrdata {outputs} " + " ".join([
                  "v(xslice.bp)-v(xslice.bn)", "v(xslice.ckip)-v(xslice.ckin)", "v(xslice.ckqp)-v(xslice.ckqn)",
                  "v(VCTRL)", "v(xslice.cap)", "i(Vdd)", "v(PADP)-v(PADN)", "v(CLK1G)"]
                  + [f"v(DOUT{index})" for index in range(WORD)]),
              ".endc"]
    return "\n".join(lines)


COLUMNS = ("buffer", "clock_i", "clock_q", "vctrl", "cap", "supply", "pad", "clk1g") + tuple(f"dout{index}" for index in range(WORD))


def read(path):
    """The lane's wrdata file as named columns on one time axis."""
    data = spice.table(path)
    if data.shape[1] != 2 * len(COLUMNS):
        raise spice.SimulationError(f"{path} has {data.shape[1]} columns, {2 * len(COLUMNS)} expected")
    # ngspice can write one time point twice at a breakpoint: keep the later
    keep = numpy.append(numpy.diff(data[:, 0]) > 0, True)
    data = data[keep]
    columns = {"time": data[:, 0]}
    for index, name in enumerate(COLUMNS):
        columns[name] = data[:, 2 * index + 1]
    # ngspice gives a source's current flowing into its positive node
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


def frequency(time, clock, start, stop):
    """Frequency of a differential clock between start and stop, fitted to its falling edges."""
    edges = falling_edges(time, clock)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise waveform.MeasurementError("fewer than three clock edges in the window")
    period = numpy.polyfit(numpy.arange(edges.size), edges, 1)[0]
    return 1.0 / period


def phase_error(columns, start, stop):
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
            errors.append(((after[0] - crossing) / UNIT) % 1.0 - 0.5)
    return float(numpy.mean(errors))
