"""Lane bench: the ring and detector at the corner, then the whole transistor lane carrying PRBS7."""

import os
import re
import sys

import numpy

from caulix import lane, spice, waveform
from caulix.plots import eye
from caulix.prbs import ComparisonError, compare, prbs

TARGET = 4.0e9
PROBE = 3.0e-9          # short runs that measure the ring with its real load
STOP = 20e-9
SETTLE = 6e-9
LEAST_BITS = 128
SECANT_STEPS = 5
HANDOVER_VOLTS = 0.3e-3
BAND_LOGIC = re.compile(r"xslice\.xring\.(band|select|stack)")


def probe(folder, state, name, operating):
    """A short run of the whole slice in HOLD: the ring's frequency and the sampling phase.

    The first operating point of each band is kept in operating for the later runs
    in that band. A new band starts from an earlier band's analog nodes, leaving out
    the band select logic, which another band's values would pull the wrong way.
    """
    bits = prbs(7, int(PROBE / lane.UNIT) + 8)
    output = f"{name}.txt"
    held = lane.State(state.band, state.trim, state.vctrl, state.delay, "hold")
    start = operating.get(state.band)
    if start is None and operating:
        start = {node: volts for node, volts in next(iter(operating.values())).items() if not BAND_LOGIC.match(node)}
    text = spice.run(name, lane.deck(held, bits, PROBE, output, start=start), folder, [output])
    if state.band not in operating:
        operating[state.band] = {node: volts for node, volts in spice.operating_point(text).items() if node.startswith("xslice.")}
    columns = lane.read(folder / output)
    frequency = lane.frequency(columns["time"], columns["clock_i"], 1.0e-9, PROBE)
    return frequency, lane.phase_error(columns, 1.0e-9, PROBE)


def choose(folder, operating):
    """Band and loop voltage for 4.000 GHz, from the ring as loaded in the slice.

    The band is stepped until 4 GHz lies within 3% of its centre, then VCTRL
    follows secant steps until the hand-over error is below a third of a mV.
    """
    state = lane.State()
    tried = {}
    for _ in range(4):
        frequency, phase = probe(folder, state, f"ring_band{state.band}", operating)
        tried[state.band] = frequency
        print(f"ring_band{state.band}_ghz = {frequency / 1e9:.4f}")
        step = -1 if frequency > TARGET * 1.03 else 1 if frequency < TARGET * 0.97 else 0
        if step == 0 or not 0 <= state.band + step <= 7 or state.band + step in tried:
            break
        state.band += step
    points = [(state.vctrl, frequency, phase)]
    state.vctrl += 0.05 if frequency < TARGET else -0.05
    for attempt in range(SECANT_STEPS):
        frequency, phase = probe(folder, state, f"ring_step{attempt}", operating)
        points.append((state.vctrl, frequency, phase))
        (v_old, f_old, _), (v_new, f_new, _) = points[-2:]
        gain = (f_new - f_old) / (v_new - v_old)
        if gain <= 0:
            raise waveform.MeasurementError(f"the ring does not speed up with VCTRL ({gain / 1e9:.3f} GHz/V)")
        error = (f_new - TARGET) / gain
        if abs(error) < HANDOVER_VOLTS:
            break
        state.vctrl = v_new - error
        if not 0.20 <= state.vctrl <= 0.50:
            raise waveform.MeasurementError(f"4 GHz needs VCTRL {state.vctrl:.3f} V, outside 0.20 to 0.50 V in band {state.band}")
    else:
        raise waveform.MeasurementError(f"VCTRL did not settle within {SECANT_STEPS} steps")
    print(f"ring_gain_ghz_per_v = {gain / 1e9:.4f}")
    return state, gain, error, phase


def main():
    folder = spice.workdir()
    volts = float(os.environ.get("SIGNOFF_VDD", "0.7"))

    # RING AND HAND-OVER
    operating = {}
    state, gain, error, phase = choose(folder, operating)
    print(f"band = {state.band}")
    print(f"trim = {state.trim}")
    print(f"vctrl_start_v = {state.vctrl:.4f}")
    print(f"handover_error_mv = {1e3 * error:.3f}")
    state.delay = (state.delay + phase * lane.UNIT) % lane.UNIT
    state.mode = "pd"

    # WHOLE LANE
    bits = prbs(7, int(STOP / lane.UNIT) + 8)
    spice.run("lane", lane.deck(state, bits, STOP, "lane.txt", start=operating[state.band]), folder, ["lane.txt"])
    columns = lane.read(folder / "lane.txt")
    words, times = lane.words(columns, volts)
    result = compare(words, times, bits, state.delay, lane.UNIT, SETTLE, least=LEAST_BITS)
    start, stop = times[result.first_word] - lane.WORD * lane.UNIT, times[-1]
    time = columns["time"]
    print(f"bit_errors = {result.bit_errors}")
    print(f"bits_compared = {result.bits_compared}")
    print(f"latency_ui = {result.latency_ui:.2f}")
    print(f"mean_phase_error_ui = {lane.phase_error(columns, start, stop):.4f}")
    print(f"ring_ghz = {lane.frequency(time, columns['clock_i'], start, stop) / 1e9:.4f}")
    print(f"vctrl_end_v = {numpy.interp(stop, time, columns['vctrl']):.4f}")
    joules = waveform.energy_per_bit(time, columns["supply"], volts, start, stop, (stop - start) / lane.UNIT)
    print(f"energy_pj_per_bit = {1e12 * joules:.4f}")
    print(f"supply_ma = {1e3 * numpy.mean(waveform.window(time, columns['supply'], start, stop)[1]):.3f}")
    width, _ = waveform.eye_width(time, columns["buffer"], lane.UNIT, start, stop)
    print(f"eye_width_ui = {width:.4f}")
    print(f"pad_mvppd = {1e3 * waveform.swing(time, columns['pad'], start, stop):.2f}")
    print(f"buffer_mvppd = {1e3 * waveform.swing(time, columns['buffer'], start, stop):.2f}")
    eye(time, columns["buffer"], lane.UNIT, start, stop, folder / "eye.png",
        f"Buffer output, lane bench at {os.environ.get('SIGNOFF_CORNER', 'tt')} (transistors, schematic)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, waveform.MeasurementError, ComparisonError) as failure:
        print(f"lane bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
