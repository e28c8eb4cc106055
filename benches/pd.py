"""Pd bench: static phase offset of the detector's lock point at the code that the search keeps, over fixed mismatch seeds,
and the nominal detector's own lock point with ideal 2 : 3 weighting."""

import concurrent.futures
import sys

import numpy

from caulix import blocks, calibration, mismatch, spice
from caulix.calibration import CalibrationError
from caulix.waveform import MeasurementError

# ASAP7 has no mismatch models. Each of the seeds 1 to 10 (calibration.SEEDS) draws delvtrand on
# every device of the gm stage, the loop filter, the comparator, the latches, the retimer, the XOR
# and AND gates and the clock buffer, with sigma 20 mV / sqrt(nfin). The ring that drives the CAL
# gates, its load and rx_bias are drawn without mismatch, and the detector's clocks come from the
# block decks' stand-in for the ring.
ENDS = {"_020": 0.20, "_050": 0.50}    # OUT at the ends of VCTRL


def lock(text, found, volts, folder, seconds, segments=None, suffix=""):
    """Lock point against CKI and against CKQ of one seed's detector and gm stage, OUT held at VOLTS,
    from the first SEGMENTS detector segments (all by default), the detector's gain against CKI and
    the charge of each segment."""
    name = f"detector_seed{found.seed}_{round(volts * 1e3)}mv{suffix}"
    deck = calibration.detector_deck(volts, found.code, found.gm, f"{name}.txt", segments)
    deck, cells = calibration.drawn_detector(text, deck, found.seed)
    path, _ = blocks.simulate(name, "\n".join([found.cells, cells, deck]), seconds, folder)
    try:
        curves = calibration.detector_curves(path, segments)
        locks = {clock: calibration.lock_point(*curves[clock]) for clock in calibration.CLOCK_NAMES}
        return locks, calibration.detector_gain(*curves["cki"]), curves["cki"][1]
    except MeasurementError as failure:
        raise MeasurementError(f"seed {found.seed} at code {found.code} and OUT {volts:g} V: {failure}") from None


def end_lock(text, found, volts, segments, folder, seconds):
    """Lock points at one end of VCTRL from the segments that held the crossing at VREF, and from all
    of them where the crossing has left those."""
    try:
        return lock(text, found, volts, folder, seconds, segments)[0]
    except MeasurementError:
        if segments == len(blocks.detector_segments()):
            raise
    return lock(text, found, volts, folder, seconds, suffix="_all")[0]


def nominal(vref, folder, seconds):
    """Lock point against CKI and against CKQ of the nominal detector with ideal 2 : 3 weighting,
    OUT held at VREF, and the mean REF pulse width (UI) at the lock point of the worse clock."""
    name = "detector_nominal"
    deck = blocks.detector_deck(vref, f"{name}.txt", blocks.WINDOW_OUTPUTS, calibration.DETECTOR_STEP,
                                blocks.NOMINAL_OPTIONS)
    path, _ = blocks.simulate(name, deck, seconds, folder)
    try:
        phases, charges, widths = blocks.ideal_curves(path)
        locks = {clock: calibration.lock_point(found, charges) for clock, found in zip(calibration.CLOCK_NAMES, phases)}
    except MeasurementError as failure:
        raise MeasurementError(f"nominal detector: {failure}") from None
    clock, value = calibration.worst_clock(locks)
    found = numpy.asarray(phases[calibration.CLOCK_NAMES.index(clock)])
    order = numpy.argsort(found)
    return locks, float(numpy.interp(value, found[order], numpy.asarray(widths)[order]))


def measure(text, seed, band, vref, hertz, folder, seconds):
    """The code that the search keeps for one seed, and its lock points at VREF, or the failure
    of a lock point outside the phases swept."""
    found = calibration.calibrate(text, seed, band, vref, hertz, folder, seconds)
    try:
        return found, lock(text, found, vref, folder, seconds), None
    except MeasurementError as failure:
        return found, None, str(failure)


def main():
    folder = spice.workdir()
    seconds = {}
    text = calibration.netlist()

    # REFERENCE AND BAND
    _, log = blocks.simulate("reference", calibration.reference_deck(), seconds, folder)
    vref = calibration.reference(log)
    band, hertz = calibration.choose_band(vref, folder, seconds)
    print(f"vref_v = {vref:.6g}")
    print(f"cal_band = {band}")
    print(f"cal_band_ghz = {hertz / 1e9:.6g}")

    # NOMINAL DETECTOR AND SEEDS AT VREF
    with concurrent.futures.ThreadPoolExecutor(blocks.WORKERS) as pool:
        centring = pool.submit(nominal, vref, folder, seconds)
        jobs = {seed: pool.submit(measure, text, seed, band, vref, hertz, folder, seconds) for seed in calibration.SEEDS}
        try:
            results = {seed: job.result() for seed, job in jobs.items()}
        except Exception:
            for job in [centring, *jobs.values()]:
                job.cancel()
            raise
    worst, gains, charges = {}, {}, {}
    failures = [missed for _, _, missed in results.values() if missed]
    for seed, (found, point, _) in results.items():
        print(f"code_seed{seed} = {found.code}")
        print(f"cal_fail_seed{seed} = {int(found.failed)}")
        if point:
            locks, gains[seed], charges[seed] = point
            for clock, value in locks.items():
                print(f"lock_{clock}_ui_seed{seed} = {value:.4f}")
            worst[seed] = calibration.worst_clock(locks)[1]
    try:
        centred, width = centring.result()
        print(f"detector_centring_ui = {abs(calibration.worst_clock(centred)[1]):.4f}")
        for clock, value in centred.items():
            print(f"detector_centring_{clock}_ui = {value:.4f}")
        print(f"detector_ref_width_ui = {width:.4f}")
    except MeasurementError as failure:
        failures.append(str(failure))

    # WORST SEED AT THE ENDS OF VCTRL
    # Only the seed worst at VREF runs at 0.20 and 0.50 V, as the state before centring, and its
    # runs stop after the segment that held the crossing at VREF.
    if len(worst) == len(calibration.SEEDS):
        label, value = mismatch.worst(worst)
        print(f"lock_offset_ui = {abs(value):.4f}")
        print(f"lock_offset_seed = {label}")
        print(f"gain_ua_per_ui = {min(gains.values()) * 1e6:.3f}")
        found = results[label][0]
        segments = calibration.segments_to_crossing(charges[label])
        with concurrent.futures.ThreadPoolExecutor(blocks.WORKERS) as pool:
            jobs = {suffix: pool.submit(end_lock, text, found, volts, segments, folder, seconds) for suffix, volts in ENDS.items()}
            for suffix, job in jobs.items():
                try:
                    locks = job.result()
                except MeasurementError as failure:
                    failures.append(str(failure))
                    continue
                for clock, value in locks.items():
                    print(f"lock{suffix}_{clock}_ui_seed{label} = {value:.4f}")
                print(f"lock_offset{suffix}_ui = {abs(calibration.worst_clock(locks)[1]):.4f}")
    kinds, total = calibration.cpu_minutes(seconds)
    for kind, value in kinds.items():
        print(f"cpu_{kind}_minutes = {value:.3f}")
    print(f"cpu_minutes = {total:.3f}")
    print(f"decks_retried = {len(spice.RETRIED)}")

    # A lock point outside the phases swept fails the bench, after every other figure is out.
    for failure in failures:
        print(f"pd bench failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError, CalibrationError, mismatch.NetlistError, OSError) as failure:
        print(f"pd bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
