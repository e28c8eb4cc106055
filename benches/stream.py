"""Stream bench: PRBS7 from the sampling latches to DOUT on the clocks of the real ring."""

import os
import sys

import numpy

from caulix import lane, spice, waveform
from caulix.prbs import ComparisonError, compare, prbs

TARGET = 4.0e9
VCTRL = 0.35
VFINE = 0.35            # the fine control at its midpoint, as after reset
BANDS = 3               # probes allowed to find the band nearest 4 GHz
PROBE = 3.0e-9
SETTLE = 2.0e-9         # the first whole word reaches DOUT at about 1.5 ns
WORDS = 8               # whole words after settling, for at least 128 bits
LEAST_BITS = 128
SWING = 0.075           # each side, 0.3 Vppd against the input buffer's 0.39 Vppd at tt
COMMON = "{vdd-0.15}"   # the input buffer's output common mode
SOURCE_OHMS = 150       # the input buffer's load resistors
CLOCKS = ("buffer", "clock_i", "clock_q", "clk1g")
NAMES = CLOCKS + tuple(f"dout{index}" for index in range(lane.WORD))


def deck(band, bits, delay, unit, stop, output, demux=True):
    """Ring and clock buffer, sampling latches, retimer, converters, dividers and demux, each with its next stage.

    A deck without the demux, through which nothing loads the ring, measures the ring in 44 CPU
    seconds against 74 at tt.
    """
    codes = {f"BAND{index}": band >> index & 1 for index in range(3)}
    lines = ["* SUPPLY AND BIAS",
             "Vdd VDD 0 {vdd}",
             "Iref VDD IREF 20u",
             "Xbias IREF VBN VREF VDD 0 rx_bias",
             "* CONTROL",
             "* VCTRL comes through 1 kohm like the loop filter's series resistor, VFINE and the band bits through 1 kohm.",
             f"Vtune TUNE 0 {VCTRL}",
             "Rtune TUNE VCTRL 1k",
             f"Vfine FINE 0 {VFINE}",
             "Rfine FINE VFINE 1k"]
    lines += [f"V{name} {name}_source 0 {{{'vdd' if value else '0'}}}\nR{name} {name}_source {name} 1k" for name, value in codes.items()]
    lines += ["* RING AND CLOCK BUFFER",
              "Xring VCTRL VFINE BAND0 BAND1 BAND2 C0P C0N C45P C45N C90P C90N C135P C135N VBN VDD 0 rx_ring",
              "Xclock C0P C0N C90P C90N CKIP CKIN CKQP CKQN W2IP W2IN W2QP W2QN W30P W30N W31P W31N W32P W32N W33P W33N",
              "+ VBN VDD 0 rx_clock_buffer",
              "* Window clocks load the AND gates, ring phases the gm stage's CAL inputs.",
              "Cw2ip W2IP 0 {5f*cscale}", "Cw2in W2IN 0 {5f*cscale}", "Cw2qp W2QP 0 {5f*cscale}", "Cw2qn W2QN 0 {5f*cscale}"]
    lines += [f"Cw3{index}{side} W3{index}{side.upper()} 0 {{3f*cscale}}" for index in range(4) for side in "pn"]
    lines += [f"Ccal{phase}{side} C{phase}{side.upper()} 0 {{1f*cscale}}" for phase in (0, 45, 90, 135) for side in "pn"]
    lines += ["* DATA",
              "* PRBS7 about the input buffer's output common mode, with 15 ps edges through its load resistance.",
              f"Vcommon COMMON 0 {COMMON}",
              lane.transmitter(bits, delay, SWING, unit, reference="COMMON"),
              f"Rdatap txp BP {SOURCE_OHMS}", f"Rdatan txn BN {SOURCE_OHMS}",
              "* SAMPLING LATCHES AND THE DETECTOR'S XOR GATES",
              "Xlatch0 BP BN CKIP CKIN Q0P Q0N VBN VDD 0 rx_latch",
              "Xlatch1 BP BN CKQP CKQN Q1P Q1N VBN VDD 0 rx_latch",
              "Xlatch2 BP BN CKIN CKIP Q2P Q2N VBN VDD 0 rx_latch",
              "Xlatch3 BP BN CKQN CKQP Q3P Q3N VBN VDD 0 rx_latch",
              "Xxor0 Q0P Q0N Q1P Q1N X0P X0N VBN VDD 0 rx_xor",
              "Xxor1 Q1P Q1N Q2P Q2N X1P X1N VBN VDD 0 rx_xor",
              "Xxor2 Q2P Q2N Q3P Q3N X2P X2N VBN VDD 0 rx_xor",
              "Xxor3 Q3P Q3N Q0P Q0N X3P X3N VBN VDD 0 rx_xor",
              "* DATA RECOVERY",
              "Xretimer Q0P Q0N Q1P Q1N Q2P Q2N Q3P Q3N CKIP CKIN CKQP CKQN R0P R0N R1P R1N R2P R2N R3P R3N VBN VDD 0 rx_retimer",
              "Xconvert0 R0P R0N D0 VBN VDD 0 rx_cml_to_cmos",
              "Xconvert1 R1P R1N D1 VBN VDD 0 rx_cml_to_cmos",
              "Xconvert2 R2P R2N D2 VBN VDD 0 rx_cml_to_cmos",
              "Xconvert3 R3P R3N D3 VBN VDD 0 rx_cml_to_cmos",
              "Xconvert4 C0P C0N CLK VBN VDD 0 rx_cml_to_cmos",
              "Xdivider CLK CLK2G CLK1G WCLK VDD 0 rx_divider"]
    if demux:
        lines += ["Xdemux D0 D1 D2 D3 CLK2G CLK1G " + " ".join(f"DOUT{index}" for index in range(lane.WORD)) + " VDD 0 rx_demux",
                  "* LOADS OF THE LOGIC"]
        lines += [f"Cdout{index} DOUT{index} 0 2f" for index in range(lane.WORD)]
    lines += ["Cclk CLK1G 0 5f", "Cwclk WCLK 0 5f",
              "* DEFINED START",
              lane.defined_start(prefix="", comparator=False, demux=demux),
              "* RUN",
              "* Run as the lane, with 10 Gohm on every node, strict pivots for the varactors, trap and KLU.",
              ".options method=trap klu rshunt=1e10 pivrel=0.1",
              ".control",
              f"tran 0.5p {stop:.5g} 0 2p",
              f"wrdata {output} v(BP)-v(BN) v(CKIP)-v(CKIN) v(CKQP)-v(CKQN) v(CLK1G) "
              + " ".join(f"v(DOUT{index})" for index in range(lane.WORD) if demux),
              ".endc"]
    return "\n".join(lines)


def probe(folder, band, spent):
    """Ring period and first CKI falling edge in a short run with data at the nominal rate."""
    name = f"probe_band{band}"
    bits = prbs(7, int(PROBE / lane.UNIT) + 8)
    _, cpu = spice.run_timed(name, deck(band, bits, 0.0, lane.UNIT, PROBE, f"{name}.txt", demux=False), folder,
                             [f"{name}.txt"])
    spent.append(cpu)
    columns = lane.read(folder / f"{name}.txt", CLOCKS)
    return lane.falling_fit(columns["time"], columns["clock_i"], 1.0e-9, PROBE)


def choose(folder, spent):
    """The band nearest 4 GHz at VCTRL 0.35 V, with its period and first CKI falling edge."""
    band, found = 4, {}
    for _ in range(BANDS):
        found[band] = probe(folder, band, spent)
        ghz = 1.0 / found[band][0]
        step = -1 if ghz > TARGET * 1.03 else 1 if ghz < TARGET * 0.97 else 0
        if step == 0 or not 0 <= band + step <= 7 or band + step in found:
            break
        band += step
    band = min(found, key=lambda key: abs(1.0 / found[key][0] - TARGET))
    return band, *found[band]


def errors_by_output(words, first_word, sent, offset):
    """Wrong bits of each DOUT over the compared words, aligned as compare found them."""
    received = numpy.asarray(words)[first_word:]
    expected = numpy.asarray(sent)[offset:offset + received.size].reshape(received.shape)
    return numpy.count_nonzero(received != expected, axis=0)


def main():
    folder = spice.workdir()
    volts = float(os.environ["SIGNOFF_VDD"])

    # RING FREQUENCY AND PHASE
    spent = []
    band, period, edge = choose(folder, spent)
    unit = period / 4
    # The ring starts from the same initial conditions in both runs, so the probe's CKI edges
    # stand for those of the full run and the data needs no phase search.
    delay = lane.centred_delay(period, edge, unit)
    print(f"band = {band}")
    print(f"ring_ghz = {1e-9 / period:.4f}")

    # DATA AT FOUR TIMES THE RING
    stop = SETTLE + (WORDS + 1) * lane.WORD * unit
    bits = prbs(7, int(stop / unit) + 8)
    _, cpu = spice.run_timed("stream", deck(band, bits, delay, unit, stop, "stream.txt"), folder, ["stream.txt"])
    spent.append(cpu)
    columns = lane.read(folder / "stream.txt", NAMES)
    words, times = lane.words(columns, volts)
    result = compare(words, times, bits, delay, unit, SETTLE, least=LEAST_BITS)
    end = columns["time"][-1]
    print(f"bit_errors = {result.bit_errors}")
    print(f"bits_compared = {result.bits_compared}")
    print(f"latency_ui = {result.latency_ui:.2f}")
    print(f"ring_ghz_in_run = {lane.frequency(columns['time'], columns['clock_i'], SETTLE, end) / 1e9:.4f}")
    print(f"mean_phase_error_ui = {lane.phase_error(columns, SETTLE, end, unit):.4f}")
    for index, count in enumerate(errors_by_output(words, result.first_word, bits, result.offset)):
        print(f"dout{index}_errors = {count}")
    print(f"probe_seconds = {sum(spent[:-1]):.1f}")
    print(f"stream_seconds = {spent[-1]:.1f}")
    print(f"cpu_minutes = {sum(spent) / 60:.3f}")
    print(f"decks_retried = {len(spice.RETRIED)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, waveform.MeasurementError, ComparisonError) as failure:
        print(f"stream bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
