"""Model and lane benches: the blocks at the corner, acquisition by the logic on the link model, then the transistor lane."""

import copy
import dataclasses
import os
import pathlib
import resource
import sys

import numpy

from caulix import blocks, cosim, lane, model, plots, sampler, spice, waveform
from caulix.prbs import ComparisonError, compare, prbs

ACQUISITION = pathlib.Path(__file__).resolve().parent / "logic" / "test_acquire.py"
TARGET = 4.0e9
PROBE = 3.0e-9          # short run of the slice in HOLD, for the ring's phase
STOP = 15e-9            # 144 bits after SETTLE, more than one PRBS7 period
SETTLE = 6e-9
LEAST_BITS = 128
LOCK_BITS = 4096
HANDOVER_VOLTS = 1e-3


def children_seconds():
    """CPU seconds of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def show(name, value, form=".4f"):
    print(f"{name} = {value:{form}}")


def acquire(folder, figures):
    """The real logic, in Icarus through cocotb, acquires on the model from RESET to TRACK."""
    result = cosim.run(ACQUISITION, folder / "acquisition", figures, ["acquire"])["acquire"]
    if not result.passed:
        raise waveform.MeasurementError(f"the logic did not lock on the model: {result.message}")
    return result.figures, result.cpu_seconds


def model_rows(figures, found, folder, corner, bench):
    """The model's figures at the band and trim that the logic found, and its plots.

    The lane bench needs only the model's eye. The model bench adds the error rates,
    the jitter tolerance and the plots, which are its own rows.
    """
    conditions = model.Conditions()
    link = model.lock(figures, conditions, band=found["band_found"], trim=found["trim_found"], vfine=found["vfine_v"])
    detector, ring, bandwidth, damping = model.loop_figures(link)
    eye = model.eye_width_ui(figures)
    show("detector_gain_ua_per_ui", 1e6 * detector, ".2f")
    show("ring_gain_ghz_per_v", ring / 1e9, ".3f")
    show("loop_bandwidth_mhz", bandwidth / 1e6, ".2f")
    show("loop_damping", damping, ".3f")
    show("model_lock_phase_ui", link.phase)
    show("model_lock_vctrl_v", link.vctrl)
    show("model_eye_width_ui", eye)
    if bench == "lane":
        return link, eye

    # ERROR RATES AND JITTER TOLERANCE
    margins = copy.copy(link).track(prbs(7, LOCK_BITS))
    tolerance, trials = model.jitter_search(figures, 20e6, conditions, locked=link)
    # Error rates are estimates from the Gaussian tail of the sampled margin, with the random
    # jitter printed here and no device noise. Every line of the output is read as a figure.
    show("random_jitter_ui_rms", conditions.random_jitter)
    show("stat_eye_width_ui", model.stat_eye_width_ui(figures, conditions))
    show("lock_error_rate_estimate", model.error_rate(margins, conditions.random_jitter), ".3g")
    show("lock_least_margin_ui", float(margins.min()))
    show("lock_bits", margins.size, "d")
    show("jtol_20mhz_uipp", tolerance)
    show("jtol_trials", trials, "d")
    phases = numpy.linspace(-0.5, 0.5, 201)
    plots.bathtub_plot(phases, model.bathtub(figures, phases, conditions), folder / "bathtub.png",
                       f"Bathtub at {corner}, model with the corner's block figures")
    # The sweep for the plot, with the 20 MHz point already found
    tolerances = [tolerance if frequency == 20e6 else model.jitter_tolerance(figures, frequency, conditions, locked=link)
                  for frequency in model.JTOL_FREQUENCIES]
    for frequency, value in zip(model.JTOL_FREQUENCIES, tolerances):
        if frequency != 20e6:
            show(f"jtol_{frequency / 1e6:g}mhz_uipp", value)
    plots.jitter_tolerance_plot(model.JTOL_FREQUENCIES, tolerances, folder / "jitter_tolerance.png",
                                f"Jitter tolerance at an estimated 1e-12 at {corner}, model")
    return link, eye


def sampling_rows(figures, timing, folder):
    """First errors of the sliding PRBS7 run on the latches, against the model's prediction of the same decisions."""
    found = sampler.sliding_margin(figures, timing, folder)
    show("sampling_early_error_ui", found.early)
    show("sampling_late_error_ui", found.late)
    show("sampling_window_ui", found.late - found.early)
    show("model_early_error_ui", found.model_early)
    show("model_late_error_ui", found.model_late)
    show("model_window_ui", found.model_late - found.model_early)
    show("margin_difference_ui", found.difference())
    show("sampling_decisions", found.decisions, "d")
    show("sampling_errors", found.errors, "d")
    show("model_sampling_errors", found.model_errors, "d")
    show("sampling_disagreements", found.disagreements, "d")
    show("sampling_edge_error_ps", found.edge_error * 1e12, ".3f")
    show("cpu_sliding_s", found.seconds, ".1f")


def probe(folder, state, starts, name):
    """A short run of the whole slice in HOLD: the ring's frequency, the sampling phase and VFINE."""
    bits = prbs(7, int(PROBE / lane.UNIT) + 8)
    held = dataclasses.replace(state, mode="hold")
    output = f"{name}.txt"
    text = spice.run(name, lane.deck(held, bits, PROBE, output, start=starts.start(held)), folder, [output])
    starts.keep(held, text)
    columns = lane.read(folder / output)
    time = columns["time"]
    vfine = float(numpy.mean(waveform.window(time, columns["vfine"], 1.0e-9, PROBE)[1]))
    return lane.frequency(time, columns["clock_i"], 1.0e-9, PROBE), lane.phase_error(columns, 1.0e-9, PROBE), vfine


def transistor_lane(folder, found, link, corner, volts, model_eye):
    """The whole transistor lane from the logic's codes, the model's VCTRL and VFINE, and its lock phase."""
    state = lane.State(found["band_found"], found["trim_found"], found["capacitor_v"], 0.0, "pd", found["vfine_v"])
    starts = lane.Starts(folder, float(os.environ["SIGNOFF_TEMP"]))

    # HAND-OVER
    # The probe's error is the model table's error at the hand-over. Beyond 1 mV the lane
    # takes one step along the table's local gain and probes again, because a VCTRL error
    # stays as a phase error of 0.05 UI a mV for the whole run.
    gain = model.loop_figures(link)[1]
    frequency, phase, vfine = probe(folder, state, starts, "probe")
    error = (frequency - TARGET) / gain
    show("probe_ring_ghz", frequency / 1e9)
    show("handover_error_mv", 1e3 * error, ".3f")
    show("vfine_handover_mv", 1e3 * (vfine - state.vfine), ".3f")
    if abs(error) > HANDOVER_VOLTS:
        state.vctrl -= error
        frequency, phase, _ = probe(folder, state, starts, "probe_corrected")
        show("corrected_vctrl_v", state.vctrl)
        show("corrected_ring_ghz", frequency / 1e9)
        show("corrected_error_mv", 1e3 * (frequency - TARGET) / gain, ".3f")
    state.delay = (state.delay + (phase - found["phase_ui"]) * lane.UNIT) % lane.UNIT

    # WHOLE LANE
    bits = prbs(7, int(STOP / lane.UNIT) + 8)
    spice.run("lane", lane.deck(state, bits, STOP, "lane.txt", start=starts.start(state)), folder, ["lane.txt"])
    columns = lane.read(folder / "lane.txt")
    words, times = lane.words(columns, volts)
    result = compare(words, times, bits, state.delay, lane.UNIT, SETTLE, least=LEAST_BITS)
    start, stop = times[result.first_word] - lane.WORD * lane.UNIT, times[-1]
    time = columns["time"]
    show("bit_errors", result.bit_errors, "d")
    show("bits_compared", result.bits_compared, "d")
    show("latency_ui", result.latency_ui, ".2f")
    show("mean_phase_error_ui", lane.phase_error(columns, start, stop))
    show("ring_ghz", lane.frequency(time, columns["clock_i"], start, stop) / 1e9)
    show("vctrl_end_v", float(numpy.interp(stop, time, columns["vctrl"])))
    joules = waveform.energy_per_bit(time, columns["supply"], volts, start, stop, (stop - start) / lane.UNIT)
    show("energy_pj_per_bit", 1e12 * joules)
    show("supply_ma", 1e3 * float(numpy.mean(waveform.window(time, columns["supply"], start, stop)[1])), ".3f")
    width, _ = waveform.eye_width(time, columns["buffer"], lane.UNIT, start, stop)
    show("eye_width_ui", width)
    show("eye_error_pct", 100 * abs(model_eye - width) / width, ".2f")
    show("pad_mvppd", 1e3 * waveform.swing(time, columns["pad"], start, stop), ".2f")
    show("buffer_mvppd", 1e3 * waveform.swing(time, columns["buffer"], start, stop), ".2f")
    plots.eye(time, columns["buffer"], lane.UNIT, start, stop, folder / "eye.png",
              f"Buffer output, lane bench at {corner} (transistors, schematic)")


def main(bench):
    folder = spice.workdir()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    volts = float(os.environ.get("SIGNOFF_VDD", "0.7"))

    # BLOCKS AT THE CORNER
    # The model bench stops after the front end when the sampler sees no pattern, since no eye,
    # lock or jitter tolerance can follow. The lane goes on, and fails below.
    figures, extra = blocks.measure(folder, stop_when_closed=bench == "model")
    if figures is None:
        for name in ("model_eye_width_ui", "stat_eye_width_ui", "jtol_20mhz_uipp"):
            show(name, 0.0)
        show("front_end_closed", 1, "d")
        show("sampling_closed", 1, "d")
        show("cpu_minutes", children_seconds() / 60, ".2f")
        return 0
    (folder / "blocks.json").write_text(figures.to_json())
    for name, value in blocks.figures(figures, extra).items():
        print(f"block_{name} = {value:.6g}")

    # CLOSED FRONT END
    # A buffer output that never crosses the latch's offset carries no data, so the link has no
    # eye, no lock and no jitter tolerance. The model bench prints those as zero, the lane fails.
    if not model.front_end_open(figures):
        if bench == "lane":
            raise waveform.ClosedEye("the model's buffer output never crosses the latch's offset, so no lock is possible")
        for name in ("model_eye_width_ui", "stat_eye_width_ui", "jtol_20mhz_uipp"):
            show(name, 0.0)
        show("front_end_closed", 1, "d")
        return 0

    # ACQUISITION BY THE LOGIC ON THE MODEL
    found, logic_seconds = acquire(folder, figures)
    show("band", found["band_found"], "d")
    show("trim", found["trim_found"], "d")
    show("vctrl_start_v", found["capacitor_v"])
    show("vfine_start_v", found["vfine_v"])
    show("lock_phase_ui", found["phase_ui"])
    show("acquisition_us", 1e6 * found["acquisition_s"], ".1f")
    show("restarts", found["restarts"], "d")
    trace = [model.Sample(**sample) for sample in found["trace"]]
    plots.training_plot(trace, folder / "training.png", f"Acquisition by the logic on the model at {corner}")

    # MODEL ROWS
    link, model_eye = model_rows(figures, found, folder, corner, bench)
    if bench == "lane":
        transistor_lane(folder, found, link, corner, volts, model_eye)
    else:
        sampling_rows(figures, extra["sampler"], folder)
    show("cpu_logic_s", logic_seconds, ".1f")
    show("cpu_children_s", children_seconds(), ".1f")
    show("cpu_minutes", children_seconds() / 60, ".2f")
    show("decks_retried", len(spice.RETRIED), "d")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "lane"):
        print("usage: lane.py model|lane", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1]))
    except (spice.SimulationError, waveform.MeasurementError, ComparisonError, cosim.CosimError,
            model.BlocksError) as failure:
        print(f"{sys.argv[1]} bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
