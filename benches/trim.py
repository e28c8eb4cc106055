"""Trim bench: UP/DN charge mismatch after the search of rx_updn_cal, over fixed mismatch seeds."""

import concurrent.futures
import sys

from caulix import blocks, calibration, mismatch, spice
from caulix.calibration import CalibrationError
from caulix.waveform import MeasurementError

# ASAP7 has no mismatch models. Each of the seeds 1 to 10 (calibration.SEEDS) draws delvtrand on
# every device of the gm stage, the loop filter and the comparator, with sigma 20 mV / sqrt(nfin).
# The ring that drives the CAL gates, its load and rx_bias are drawn without mismatch.
# The mismatch after trim is read in PD mode at the code found, from ERR and REF pulses at the
# widths of lock in the pd bench's data pattern, because CAL carries the half-step imbalance and
# pulses of its own gates at its own density.
LEVELS = {"": None, "_020": 0.20, "_050": 0.50}    # OUT at VREF, then the ends of VCTRL


def measure(text, seed, band, vref, hertz, folder, seconds):
    """The code that the search keeps for one seed, and the PD mismatch there and REF's charge per
    pulse at each OUT level."""
    found = calibration.calibrate(text, seed, band, vref, hertz, folder, seconds)
    levels = [vref if volts is None else volts for volts in LEVELS.values()]
    name = f"pd_seed{seed}"
    deck = calibration.pd_deck(levels, found.code, found.gm, f"{name}.txt")
    path, _ = blocks.simulate(name, "\n".join([found.cells, deck]), seconds, folder)
    try:
        return found, calibration.pd_mismatch(path, levels)
    except MeasurementError as failure:
        raise MeasurementError(f"seed {seed} at code {found.code}: {failure}") from None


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

    # SEEDS
    with concurrent.futures.ThreadPoolExecutor(blocks.WORKERS) as pool:
        jobs = {seed: pool.submit(measure, text, seed, band, vref, hertz, folder, seconds) for seed in calibration.SEEDS}
        try:
            results = {seed: job.result() for seed, job in jobs.items()}
        except Exception:
            for job in jobs.values():
                job.cancel()
            raise
    worst = {suffix: {} for suffix in LEVELS}
    readings = {}
    for seed, (found, (fractions, pulls)) in results.items():
        print(f"code_seed{seed} = {found.code}")
        print(f"cal_fail_seed{seed} = {int(found.failed)}")
        print(f"comparator_offset_mv_seed{seed} = {found.offset * 1e3:.4f}")
        for suffix, fraction in zip(LEVELS, fractions):
            worst[suffix][seed] = 100 * fraction
            print(f"mismatch{suffix}_pct_seed{seed} = {100 * fraction:.4f}")
        # CAL's own reading at the found code against the pull of REF alone at VREF. It includes
        # the half-step imbalance that the stage adds in CAL, which the PD figures do not.
        readings[seed] = 100 * calibration.cal_mismatch(found.charges[found.code], dict(zip(LEVELS, pulls))[""])
        print(f"cal_mismatch_pct_seed{seed} = {readings[seed]:.4f}")

    # WORST OVER THE SEEDS
    for suffix in LEVELS:
        print(f"mismatch{suffix}_pct = {abs(mismatch.worst(worst[suffix])[1]):.4f}")
    print(f"cal_mismatch_pct = {abs(mismatch.worst(readings)[1]):.4f}")
    print(f"cal_fail_seeds = {sum(found.failed for found, _ in results.values())}")
    kinds, total = calibration.cpu_minutes(seconds)
    for kind, value in kinds.items():
        print(f"cpu_{kind}_minutes = {value:.3f}")
    print(f"cpu_minutes = {total:.3f}")
    print(f"decks_retried = {len(spice.RETRIED)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, MeasurementError, CalibrationError, mismatch.NetlistError, OSError) as failure:
        print(f"trim bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
