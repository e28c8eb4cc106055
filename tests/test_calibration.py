import importlib.util
import pathlib
import re
import subprocess

import numpy
import pytest

from caulix import blocks, calibration, mismatch, spice
from caulix.calibration import CalibrationError
from caulix.waveform import MeasurementError

import segments

ROOT = pathlib.Path(__file__).resolve().parent.parent
RESULT = re.compile(r"^reading ([01]{8}) (?:code (\d) failed ([01])|unfinished)$", re.M)


def bits(value):
    return [value >> code & 1 for code in range(calibration.CODES)]


# SEARCH AGAINST THE RTL
def rtl_search(folder, values):
    """Code and CAL_FAIL that rx_updn_cal gives in Icarus for each 8-bit reading."""
    readings = folder / "readings.txt"
    readings.write_text("".join(f"{value:08b}\n" for value in values))
    program = folder / "tb_updn_cal.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "rtl" / "rx_updn_cal.sv"),
                    str(ROOT / "tests" / "cases" / "tb_updn_cal.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(program), f"+readings={readings}", f"+count={len(values)}"],
                         check=True, capture_output=True, text=True)
    found = {}
    for reading, code, failed in RESULT.findall(run.stdout):
        assert code, f"rx_updn_cal did not finish for reading {reading}"
        found[int(reading, 2)] = (int(code), bool(int(failed)))
    return found


def test_search_matches_the_rtl_for_every_reading(tmp_path):
    values = list(range(2 ** calibration.CODES))
    found = rtl_search(tmp_path, values)
    assert sorted(found) == values
    for value in values:
        assert calibration.search(bits(value)) == found[value], f"reading {value:08b}"


# SEARCH RULE
@pytest.mark.parametrize("reading, expected", [
    ([0, 0, 0, 0, 0, 0, 1, 1], (6, False)),      # push loses at 4, wins first at 6
    ([0, 0, 1, 1, 1, 1, 1, 1], (2, False)),      # push wins at 4, loses first at 1
    ([0, 0, 0, 0, 1, 1, 1, 1], (4, False)),      # loses at 3, so 4 is the lowest that wins
    ([0, 0, 0, 0, 0, 1, 1, 1], (5, False)),
    ([1, 1, 1, 1, 1, 1, 1, 1], (0, True)),       # no change down to the end code
    ([0, 0, 0, 0, 0, 0, 0, 0], (7, True)),       # no change up to the end code
    ([1, 0, 0, 0, 0, 0, 0, 1], (7, False)),      # codes behind the start are never read
])
def test_search_keeps_the_lowest_code_at_which_push_wins(reading, expected):
    assert calibration.search(reading) == expected


@pytest.mark.parametrize("reading", [[0] * 7, [0] * 9, [0, 0, 0, 0, 2, 0, 0, 0], [0, 0, 0, 0, None, 0, 0, 0]])
def test_garbled_readings_fail(reading):
    with pytest.raises(CalibrationError):
        calibration.search(reading)


def test_readings_against_the_comparator_offset():
    farads = 45e-12
    periods = calibration.PULSE_WCLK * calibration.RING_PERIODS_PER_WCLK
    # a net charge that moves the capacitor 10 mV over the window, at each code
    step = 0.010 * farads / periods
    charges = [(code - 4) * step for code in range(calibration.CODES)]
    assert calibration.readings(charges, farads, 0.0) == [0, 0, 0, 0, 0, 1, 1, 1]
    assert calibration.readings(charges, farads, 0.015) == [0, 0, 0, 0, 0, 0, 1, 1]
    assert calibration.readings(charges, farads, -0.015) == [0, 0, 0, 1, 1, 1, 1, 1]
    # twice the capacitance halves the step
    assert calibration.readings(charges, 2 * farads, 0.015) == [0, 0, 0, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("charges, farads, offset", [([0.0] * 7, 45e-12, 0.0), ([0.0] * 7 + [numpy.nan], 45e-12, 0.0),
                                                     ([0.0] * 8, 0.0, 0.0), ([0.0] * 8, 45e-12, numpy.nan)])
def test_garbled_charges_fail(charges, farads, offset):
    with pytest.raises(CalibrationError):
        calibration.readings(charges, farads, offset)


# DECK SURGERY
DECK = """* DECK
Xone A B VDD 0 rx_latch
Xtwo B C VDD 0 rx_latch
+ 
Xgm C D
+ VDD 0 rx_gm_stage
CB B 0 {1f*cscale}
* a comment that ends in rx_latch
"""

CELLS = """.subckt rx_latch IN OUT VDD VSS
N1 OUT IN VSS VSS nmos_lvt nfin=4
.ends
"""


def test_renamed_turns_only_instances_of_the_cell():
    deck = calibration.renamed(DECK, {"rx_gm_stage": "rx_gm_stage_seed3"})
    assert "+ VDD 0 rx_gm_stage_seed3" in deck.splitlines()
    assert "Xone A B VDD 0 rx_latch" in deck.splitlines()
    assert deck.splitlines()[-1] == "* a comment that ends in rx_latch"


def test_grouped_moves_every_instance_into_one_cell():
    deck, group = calibration.grouped(DECK, ("rx_latch",), "detector")
    lines = deck.splitlines()
    assert lines[1] == "Xdetector A B VDD C detector"
    assert not any(line.startswith(("Xone", "Xtwo")) for line in lines)
    assert "CB B 0 {1f*cscale}" in lines and "+ VDD 0 rx_gm_stage" in lines
    assert group.splitlines() == [".subckt detector A B VDD C", "Xone A B VDD 0 rx_latch",
                                  "Xtwo B C VDD 0 rx_latch", ".ends detector"]
    # each moved instance draws its own shift
    flat, count = mismatch.flatten(CELLS + group, "detector", 5)
    shifts = mismatch.shifts(flat)
    assert count == 2 and shifts["NXone_N1"] != shifts["NXtwo_N1"]


def test_grouped_without_the_cells_fails():
    with pytest.raises(mismatch.NetlistError):
        calibration.grouped(DECK, ("rx_xor",), "detector")


# BAND
def test_nearest_band_in_either_order():
    assert calibration.nearest_band({3: 3.90e9, 4: 4.05e9, 5: 4.20e9}) == 4
    assert calibration.nearest_band({5: 4.20e9, 4: 4.05e9, 3: 3.90e9}) == 4
    assert calibration.nearest_band({2: 3.70e9, 1: 3.96e9, 0: 4.30e9}) == 1
    assert calibration.nearest_band({0: 4.30e9, 1: 3.96e9, 2: 3.70e9}) == 1


@pytest.mark.parametrize("hertz", [{}, {4: numpy.nan}, {4: 4e9, 5: -1.0}])
def test_nearest_band_of_garbled_frequencies_fails(hertz):
    with pytest.raises(MeasurementError):
        calibration.nearest_band(hertz)


def test_band_schedule_visits_every_band_once():
    schedule = calibration.band_schedule()
    assert sorted(band for band, _, _, _ in schedule) == list(range(8))
    for (band, _, _, stop), (following, change, start, _) in zip(schedule, schedule[1:]):
        assert bin(band ^ following).count("1") == 1
        assert change == pytest.approx(stop, abs=1e-18) and start > change


def band_run(path, hertz, stop=None):
    """A band run whose clock holds each band's frequency from its change on."""
    schedule = calibration.band_schedule()
    time = numpy.arange(0, stop or schedule[-1][3] + 20e-12, 0.5e-12)
    frequency = numpy.zeros_like(time)
    for band, change, _, _ in schedule:
        frequency[time >= change] = hertz[band]
    phase = numpy.concatenate([[0.0], numpy.cumsum(frequency[1:] * numpy.diff(time))])
    numpy.savetxt(path, numpy.column_stack([time, 0.3 * numpy.sin(2 * numpy.pi * phase + 0.3)]))


def test_band_frequencies_of_a_known_run(tmp_path):
    hertz = {band: 3.7e9 + 0.08e9 * band + (0.01e9 if band % 2 else 0.0) for band in range(8)}
    band_run(tmp_path / "band.txt", hertz)
    found = calibration.band_frequencies(tmp_path / "band.txt")
    assert sorted(found) == list(range(8))
    for band in range(8):
        assert found[band] == pytest.approx(hertz[band], rel=1e-4)
    assert calibration.nearest_band(found) == 4


def test_band_frequencies_of_a_short_run_fail(tmp_path):
    hertz = {band: 4e9 for band in range(8)}
    band_run(tmp_path / "band.txt", hertz, stop=calibration.band_schedule()[-1][2] - 0.1e-9)
    with pytest.raises(MeasurementError):
        calibration.band_frequencies(tmp_path / "band.txt")


# CAL CHARGE
def cal_run(path, period, slower, phase):
    """A CAL run from a ring SLOWER times the period given: 48 and 32 uA in alternate ring periods,
    on for a quarter of each, against a pull that leaves a net of (code - 3) x 0.2 fC a period."""
    hertz = 1 / (period * slower)
    time = numpy.arange(0, calibration.cal_schedule(period)[-1][3] + 20e-12, 0.1e-12)
    clock = 0.3 * numpy.sin(2 * numpy.pi * hertz * time + phase)
    code = numpy.zeros_like(time)
    for step, change, _, _ in calibration.cal_schedule(period):
        code[time >= change] = step
    steady = 40e-6 / 4 - (code - 3) * 0.2e-15 * hertz
    cycles = time * hertz + phase / (2 * numpy.pi)
    push = numpy.where(numpy.floor(cycles) % 2 == 0, 48e-6, 32e-6)
    current = numpy.where(cycles % 1 < 0.25, push, 0.0) - steady
    numpy.savetxt(path, numpy.column_stack([time, current, time, clock]))


@pytest.mark.parametrize("slower", [1.0, 1.03])
@pytest.mark.parametrize("phase", [0.4, 2.0])
def test_cal_charges_of_a_known_run(tmp_path, slower, phase):
    # a window of the band deck's period would cut 3% of a period of pulses from the slower ring
    period = 1 / 4.1e9
    cal_run(tmp_path / "cal.txt", period, slower, phase)
    charges = calibration.cal_charges(tmp_path / "cal.txt", period)
    assert charges == pytest.approx([(code - 3) * 0.2e-15 for code in range(8)], abs=0.005e-15)


def test_cal_charges_of_a_ring_that_outruns_its_slots_fail(tmp_path):
    period = 1 / 4.1e9
    cal_run(tmp_path / "cal.txt", period, 1.1, 0.4)
    with pytest.raises(MeasurementError):
        calibration.cal_charges(tmp_path / "cal.txt", period)


def test_cal_schedule_leaves_each_window_inside_its_slot():
    period = 1 / 4.1e9
    schedule = calibration.cal_schedule(period)
    assert [code for code, _, _, _ in schedule] == list(range(8))
    assert schedule[0][2] == pytest.approx(calibration.CAL_START, abs=1e-18)
    for (_, _, _, stop), (_, change, start, end) in zip(schedule, schedule[1:]):
        assert change == pytest.approx(stop, abs=1e-18)
        assert start - change == pytest.approx(calibration.CAL_SETTLE, abs=1e-18)
        assert end - start == pytest.approx(calibration.CAL_PERIODS * period + calibration.CAL_GUARD, abs=1e-18)


def test_cal_charges_of_a_short_run_fail(tmp_path):
    period = 250e-12
    time = numpy.arange(0, 3e-9, 1e-12)
    path = tmp_path / "cal.txt"
    numpy.savetxt(path, numpy.column_stack([time, 0 * time, time, numpy.sin(2 * numpy.pi * time / period)]))
    with pytest.raises(MeasurementError):
        calibration.cal_charges(path, period)


# COMPARATOR
def comparator_runs(monkeypatch, failing):
    """Decks that comparator_run hands to the simulator, which fails every run whose step is in failing."""
    monkeypatch.setenv("SIGNOFF_RSCALE", "1.0")
    monkeypatch.setenv("SIGNOFF_CSCALE", "1.0")
    decks = []

    def simulate(name, body, seconds, folder):
        step = re.search(r"^tran \S+ \S+ 0 (\S+)$", body, re.M).group(1)
        decks.append((name, step))
        if step in failing:
            failure = spice.SimulationError(f"{name}: timestep too small")
            failure.cpu = 3.0
            raise failure
        seconds[name] = 5.0
        return folder / f"{name}.txt", ""

    monkeypatch.setattr(blocks, "simulate", simulate)
    return decks


def test_comparator_runs_at_4ps_first(monkeypatch, tmp_path):
    decks = comparator_runs(monkeypatch, ())
    seconds = {}
    path = calibration.comparator_run(3, 0.35, "filter", "", "comparator", tmp_path, seconds)
    assert decks == [("comparator_seed3", "4p")]
    assert path == tmp_path / "comparator_seed3.txt" and seconds == {"comparator_seed3": 5.0}


def test_comparator_runs_again_at_2ps_and_counts_both_runs(monkeypatch, tmp_path):
    decks = comparator_runs(monkeypatch, ("4p",))
    seconds = {}
    path = calibration.comparator_run(3, 0.35, "filter", "", "comparator", tmp_path, seconds)
    assert decks == [("comparator_seed3", "4p"), ("comparator_seed3_2p", "2p")]
    assert path == tmp_path / "comparator_seed3_2p.txt"
    assert seconds == {"comparator_seed3": 3.0, "comparator_seed3_2p": 5.0}
    assert calibration.cpu_minutes(seconds) == ({"comparator": pytest.approx(8 / 60)}, pytest.approx(8 / 60))


def test_comparator_that_fails_at_every_step_fails(monkeypatch, tmp_path):
    decks = comparator_runs(monkeypatch, ("4p", "2p"))
    seconds = {}
    with pytest.raises(spice.SimulationError):
        calibration.comparator_run(3, 0.35, "filter", "", "comparator", tmp_path, seconds)
    assert [step for _, step in decks] == ["4p", "2p"] and sum(seconds.values()) == 6.0


# PD CHARGE
def test_transitions_of_the_pd_pattern():
    # bits 0 0 0 1 1 1 0 0 1 0 1 1 0 1 1 0 change after bits 2, 5, 7, 8, 9, 11, 12 and 14
    assert calibration.transitions(blocks.PATTERN) == [2, 5, 7, 8, 9, 11, 12, 14]
    # a change where the repeats join counts on the last boundary
    assert calibration.transitions((0, 1, 1, 1)) == [0, 3]


@pytest.mark.parametrize("pattern", [(), (0, 0, 0, 0), (0, 1, 2, 1), (0, 1, 1, 0, 1, 0), (0, 1, None, 1)])
def test_transitions_of_a_garbled_pattern_fail(pattern):
    with pytest.raises(MeasurementError):
        calibration.transitions(pattern)


def test_pd_schedule_settles_a_repeat_and_measures_the_next():
    nanosecond = 1e-9
    expected = [(0.35, "pull", 0, 1, 2), (0.35, "both", 2, 3, 4), (0.2, "pull", 4, 5, 6), (0.2, "both", 6, 7, 8)]
    assert calibration.REPEAT == pytest.approx(16 * 62.5e-12, abs=1e-21)
    for found, (volts, slot, start, settled, stop) in zip(calibration.pd_schedule((0.35, 0.2)), expected, strict=True):
        assert found[:2] == (volts, slot)
        assert found[2:] == pytest.approx([start * nanosecond, settled * nanosecond, stop * nanosecond], abs=1e-21)


def test_pulse_train_of_path_0_in_the_slots_with_both_trains():
    schedule = calibration.pd_schedule((0.35, 0.2))
    train = calibration.pulse_train(schedule, 0, 5e-12, 93.75e-12, ("both",))
    assert train[0] == (0.0, 0)
    assert [level for _, level in train[1:]] == [0, 1, 1, 0] * 8
    times = numpy.array([moment for moment, _ in train[1:]]).reshape(-1, 4)
    # path 0 changes after bits 8 and 12 of each repeat, two repeats in each of the slots at 2 and 6 ns
    rises = [slot + repeat + bit * 62.5e-3 + 15.625e-3 + 5e-3 for slot in (2, 6) for repeat in (0, 1) for bit in (8, 12)]
    assert times[:, 0] == pytest.approx(numpy.array(rises) * 1e-9, abs=1e-18)
    assert times[:, 1] - times[:, 0] == pytest.approx(numpy.full(8, blocks.EDGE), abs=1e-18)
    assert times[:, 2] - times[:, 0] == pytest.approx(numpy.full(8, 93.75e-12), abs=1e-18)
    assert times[:, 3] - times[:, 2] == pytest.approx(numpy.full(8, blocks.EDGE), abs=1e-18)


def deck_pulses(deck, source):
    """Times at half swing of the rising and falling edges of one PWL source of a deck."""
    line = next(line for line in deck.splitlines() if line.startswith(f"{source} "))
    values = numpy.array(line[line.index("PWL(") + 4:line.rindex(")")].split(), dtype=float).reshape(-1, 2)
    middle = (values[:, 1].max() + values[:, 1].min()) / 2
    above = values[:, 1] > middle
    moments = []
    for index in numpy.flatnonzero(above[1:] != above[:-1]):
        (first, low), (second, high) = values[index], values[index + 1]
        moments.append(first + (middle - low) / (high - low) * (second - first))
    return numpy.array(moments).reshape(-1, 2)


def test_pd_deck_gives_one_err_and_one_ref_pulse_a_transition(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    deck = calibration.pd_deck((0.35,), 4, "rx_gm_stage_seed1", "pd.txt")
    unit = blocks.UNIT
    count = 0
    for path in range(calibration.PATHS):
        bits = [bit for bit in calibration.transitions(blocks.PATTERN) if bit % 4 == path]
        ends = [start + bit * unit + 1.75 * unit for start in (0.0, 1e-9, 2e-9, 3e-9) for bit in bits]
        for side in "PN":
            reference = deck_pulses(deck, f"VF{path}{side}")
            error = deck_pulses(deck, f"VE{path}{side}")
            # REF in both slots, 1 UI wide, ERR in the second slot only, 1.5 UI wide, ending together
            assert reference[:, 1] == pytest.approx(ends, abs=1e-15)
            assert reference[:, 1] - reference[:, 0] == pytest.approx(numpy.full(len(ends), unit), abs=1e-15)
            assert error[:, 1] == pytest.approx(ends[len(ends) // 2:], abs=1e-15)
            assert error[:, 1] - error[:, 0] == pytest.approx(numpy.full(len(ends) // 2, 1.5 * unit), abs=1e-15)
        count += len(bits)
    assert count == 8


def pd_run(path, levels, pull, net):
    """A PD run with steady currents: the pull alone, then the net of both trains, at each level,
    each changing while its slot settles."""
    schedule = calibration.pd_schedule(levels)
    time = numpy.arange(0, schedule[-1][4] + 20e-12, 1e-12)
    current = numpy.zeros_like(time)
    for (volts, slot, start, settled, _), amperes in zip(schedule, [value for pair in zip(pull, net) for value in pair]):
        current[time >= (start + settled) / 2] = -amperes if slot == "pull" else amperes
    numpy.savetxt(path, numpy.column_stack([time, current]))


def test_pd_mismatch_of_a_known_run(tmp_path):
    levels = (0.35, 0.2, 0.5)
    path = tmp_path / "pd.txt"
    pd_run(path, levels, [60e-6, 58e-6, 61e-6], [1.2e-6, -2.9e-6, 0.0])
    fractions, pulls = calibration.pd_mismatch(path, levels)
    assert fractions == pytest.approx([0.02, -0.05, 0.0], abs=1e-4)
    # 60 uA for the 1 ns of a repeat is 60 fC over its 8 REF pulses
    assert pulls == pytest.approx([7.5e-15, 7.25e-15, 7.625e-15], rel=1e-3, abs=0)


def test_pd_mismatch_without_a_pull_fails(tmp_path):
    levels = (0.35,)
    path = tmp_path / "pd.txt"
    pd_run(path, levels, [-1e-6], [1e-6])
    with pytest.raises(MeasurementError):
        calibration.pd_mismatch(path, levels)


def test_pd_mismatch_of_a_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        calibration.pd_mismatch(tmp_path / "pd.txt", (0.35,))


def test_pd_mismatch_of_a_run_cut_short_fails(tmp_path):
    path = tmp_path / "pd.txt"
    pd_run(path, (0.35, 0.2), [60e-6, 58e-6], [1.2e-6, -2.9e-6])
    with pytest.raises(MeasurementError):
        calibration.pd_mismatch(path, (0.35, 0.2, 0.5))


# CAL READING
def test_cal_mismatch_against_two_ref_pulses_a_period():
    # CAL moves 0.3 fC a ring period net against two REF pulses of 5 fC
    assert calibration.CAL_REF_PULSES == 2
    assert calibration.cal_mismatch(0.3e-15, 5e-15) == pytest.approx(0.03, rel=1e-9, abs=0)
    assert calibration.cal_mismatch(-0.3e-15, 5e-15) == pytest.approx(-0.03, rel=1e-9, abs=0)


@pytest.mark.parametrize("net, pull", [(0.3e-15, 0.0), (0.3e-15, -5e-15), (numpy.nan, 5e-15), (0.3e-15, numpy.inf)])
def test_cal_mismatch_of_garbled_charges_fails(net, pull):
    with pytest.raises(CalibrationError):
        calibration.cal_mismatch(net, pull)


# TRIM BENCH
def trim_bench(monkeypatch, capsys, tmp_path, pulls):
    """What the trim bench prints for two seeds with fixed CAL charges and PD figures."""
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    seeds = {1: ([0.01, 0.02, 0.03], 0.2e-15), 2: ([-0.04, 0.01, -0.02], -0.5e-15)}

    def measure(text, seed, band, vref, hertz, folder, seconds):
        fractions, net = seeds[seed]
        charges = [0.0] * calibration.CODES
        charges[seed + 2] = net
        found = calibration.Calibration(seed, "gm", "", charges, 1e-3, seed + 2, False)
        return found, (fractions, pulls)

    monkeypatch.setattr(module, "measure", measure)
    monkeypatch.setattr(calibration, "SEEDS", (1, 2))
    monkeypatch.setattr(calibration, "netlist", lambda: "")
    monkeypatch.setattr(calibration, "reference", lambda log: 0.35)
    monkeypatch.setattr(calibration, "choose_band", lambda vref, folder, seconds: (3, 4e9))
    monkeypatch.setattr(blocks, "simulate", lambda name, body, seconds, folder: (None, ""))
    monkeypatch.setattr(calibration, "reference_deck", lambda: "")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert module.main() == 0
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_trim_bench_prints_cal_reading_against_the_pull_at_vref(monkeypatch, capsys, tmp_path):
    # the pull at VREF comes first, 5 fC a pulse, so seed 2 reads -0.5 fC against 10 fC a period
    figures = trim_bench(monkeypatch, capsys, tmp_path, [5e-15, 4e-15, 6e-15])
    assert figures["cal_mismatch_pct_seed1"] == "2.0000"
    assert figures["cal_mismatch_pct_seed2"] == "-5.0000"
    assert figures["cal_mismatch_pct"] == "5.0000"
    assert figures["mismatch_pct"] == "4.0000"
    assert figures["mismatch_020_pct"] == "2.0000"
    assert figures["mismatch_050_pct"] == "3.0000"


def test_trim_bench_without_a_pull_at_vref_fails(monkeypatch, capsys, tmp_path):
    with pytest.raises(CalibrationError):
        trim_bench(monkeypatch, capsys, tmp_path, [0.0, 4e-15, 6e-15])


# LOCK POINT
def test_lock_point_between_two_phases_in_either_order():
    phases, charges = [-0.3, 0.0, 0.3], [-0.4e-15, 0.2e-15, 0.9e-15]
    assert calibration.lock_point(phases, charges) == pytest.approx(-0.1)
    assert calibration.lock_point(phases[::-1], charges[::-1]) == pytest.approx(-0.1)
    # a falling charge crosses at the same place
    assert calibration.lock_point(phases, [-value for value in charges]) == pytest.approx(-0.1)
    assert calibration.lock_point([-0.3, 0.0, 0.3], [-0.4e-15, 0.0, 0.9e-15]) == 0.0


@pytest.mark.parametrize("phases, charges", [
    ([-0.3, 0.0, 0.3], [0.1e-15, 0.2e-15, 0.9e-15]),      # crossing below the phases swept
    ([-0.3, 0.0, 0.3], [-0.4e-15, 0.2e-15, -0.9e-15]),    # two crossings
    ([-0.3, 0.0, 0.0], [-0.4e-15, 0.2e-15, 0.9e-15]),     # two segments at one phase
    ([-0.3, 0.0], [-0.4e-15, 0.2e-15, 0.9e-15]),
    ([-0.3, numpy.nan, 0.3], [-0.4e-15, 0.2e-15, 0.9e-15]),
    ([0.0], [0.0]),
])
def test_lock_point_of_garbled_curves_fails(phases, charges):
    with pytest.raises(MeasurementError):
        calibration.lock_point(phases, charges)


def test_worst_clock_in_either_order():
    assert calibration.worst_clock({"cki": -0.08, "ckq": 0.05}) == ("cki", -0.08)
    assert calibration.worst_clock({"cki": 0.05, "ckq": -0.08}) == ("ckq", -0.08)


@pytest.mark.parametrize("locks", [{"cki": 0.05}, {"cki": 0.05, "ckq": numpy.nan}, {"cki": 0.0, "ckq": 0.0, "ckx": 0.1}])
def test_worst_clock_of_garbled_locks_fails(locks):
    with pytest.raises(MeasurementError):
        calibration.worst_clock(locks)


def detector_run(path, early_q, lock, gain):
    """A detector run: data as the block decks' segments, CKI edges 0.3 UI late in the first
    segment, CKQ edges early_q UI earlier, and a net charge a transition of gain x (CKI phase - lock)."""
    unit = blocks.UNIT
    stop = blocks.detector_segments()[-1][3] + 2 * unit
    time = numpy.arange(0, stop, 0.2e-12)
    data, clock_i, clock_q = segments.signals(time, early_q)
    current = numpy.zeros_like(time)
    for shift, _, start, end in blocks.detector_segments():
        phase = 0.3 + (blocks.SHIFTS[0] - shift) / unit
        inside = (time >= start) & (time <= end)
        current[inside] = gain * (phase - lock) * blocks.TRANSITIONS / (end - start)
    numpy.savetxt(path, numpy.column_stack([time, current, time, data, time, clock_i, time, clock_q]))


def test_detector_curves_read_each_clock_on_its_own(tmp_path):
    path = tmp_path / "detector.txt"
    detector_run(path, 0.04, -0.1, 2e-15)
    curves = calibration.detector_curves(path)
    locks = {clock: calibration.lock_point(*curves[clock]) for clock in calibration.CLOCK_NAMES}
    assert locks["cki"] == pytest.approx(-0.1, abs=0.002)
    assert locks["ckq"] == pytest.approx(-0.14, abs=0.002)
    assert calibration.worst_clock(locks)[0] == "ckq"


def test_detector_curves_of_a_run_without_clocks_fail(tmp_path):
    path = tmp_path / "detector.txt"
    time = numpy.arange(0, 5e-9, 1e-12)
    numpy.savetxt(path, numpy.column_stack([time, 0 * time, time, numpy.sin(time / 62.5e-12), time, 0 * time + 0.1,
                                            time, 0 * time + 0.1]))
    with pytest.raises(MeasurementError):
        calibration.detector_curves(path)


def test_detector_curves_of_the_first_two_segments(tmp_path):
    path = tmp_path / "detector.txt"
    detector_run(path, 0.04, 0.1, 2e-15)
    curves = calibration.detector_curves(path, 2)
    assert all(len(phases) == len(charges) == 2 for phases, charges in curves.values())
    assert calibration.lock_point(*curves["cki"]) == pytest.approx(0.1, abs=0.002)
    assert calibration.segments_to_crossing(curves["cki"][1]) == 2
    # a crossing below the second segment's phase lies outside the first two
    detector_run(path, 0.04, -0.1, 2e-15)
    curves = calibration.detector_curves(path, 2)
    with pytest.raises(MeasurementError):
        calibration.lock_point(*curves["cki"])
    assert calibration.segments_to_crossing(calibration.detector_curves(path)["cki"][1]) == 3


def test_detector_deck_stops_after_the_segments_asked():
    def stop(deck):
        return float(re.search(r"^tran \S+ (\S+) 0 ", deck, re.M).group(1))
    segments = blocks.detector_segments()
    assert stop(calibration.detector_deck(0.35, 4, "gm", "out.txt", 2)) == pytest.approx(segments[1][3] + 2 * blocks.UNIT, rel=1e-5)
    assert stop(calibration.detector_deck(0.35, 4, "gm", "out.txt")) == pytest.approx(segments[-1][3] + 2 * blocks.UNIT, rel=1e-5)


@pytest.mark.parametrize("charges, count", [
    ([0.6e-15, -0.2e-15, -1.0e-15], 2),
    ([-0.6e-15, 0.2e-15, 1.0e-15], 2),      # the other sense
    ([0.8e-15, 0.1e-15, -0.7e-15], 3),
    ([0.5e-15, 0.0, -0.3e-15], 2),          # a charge of zero at the second segment
    ([0.5e-15, 0.3e-15, 0.1e-15], 3),       # no crossing keeps every segment
])
def test_segments_to_crossing(charges, count):
    assert calibration.segments_to_crossing(charges) == count


@pytest.mark.parametrize("charges", [[0.5e-15], [numpy.nan, 0.2e-15, -0.1e-15]])
def test_segments_to_crossing_of_garbled_charges_fails(charges):
    with pytest.raises(MeasurementError):
        calibration.segments_to_crossing(charges)


# PD BENCH AT THE ENDS OF VCTRL
def pd_bench(monkeypatch, failing):
    """The pd bench with a lock that fails for the segment counts in failing, and its calls."""
    spec = importlib.util.spec_from_file_location("pd_bench", ROOT / "benches" / "pd.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    calls = []

    def lock(text, found, volts, folder, seconds, segments=None, suffix=""):
        calls.append((segments, suffix))
        if segments in failing:
            raise MeasurementError("the net charge keeps its sign")
        return {"cki": 0.08, "ckq": 0.09}, 18e-6, [0.5e-15, -0.2e-15]

    monkeypatch.setattr(module, "lock", lock)
    return module, calls


def test_end_lock_keeps_the_segments_that_hold_the_crossing(monkeypatch):
    module, calls = pd_bench(monkeypatch, ())
    assert module.end_lock("", None, 0.2, 2, None, {}) == {"cki": 0.08, "ckq": 0.09}
    assert calls == [(2, "")]


def test_end_lock_runs_every_segment_where_the_crossing_has_left(monkeypatch):
    module, calls = pd_bench(monkeypatch, (2,))
    assert module.end_lock("", None, 0.2, 2, None, {}) == {"cki": 0.08, "ckq": 0.09}
    assert calls == [(2, ""), (None, "_all")]


def test_end_lock_that_fails_with_every_segment_fails(monkeypatch):
    module, calls = pd_bench(monkeypatch, (len(blocks.detector_segments()),))
    with pytest.raises(MeasurementError):
        module.end_lock("", None, 0.2, len(blocks.detector_segments()), None, {})
    assert calls == [(len(blocks.detector_segments()), "")]


def test_cpu_minutes_by_kind():
    kinds, total = calibration.cpu_minutes({"band": 60.0, "cal_seed1": 30.0, "cal_seed2": 90.0, "pd_seed1": 12.0})
    assert kinds == {"band": 1.0, "cal": 2.0, "pd": 0.2}
    assert total == pytest.approx(3.2)


# CHARGE
def test_charge_takes_the_window_between_samples():
    time = numpy.array([0.0, 2e-12, 4e-12, 6e-12, 8e-12])
    current = numpy.array([0.0, 20e-6, 20e-6, -20e-6, 0.0])
    # 1 ps of the ramp from 10 to 20 uA, 20 uA to 4 ps, then down to 0 A at 5 ps
    assert calibration.charge(time, current, 1e-12, 5e-12) == pytest.approx(15e-18 + 40e-18 + 10e-18, rel=1e-9, abs=0)
    assert calibration.charge(time, -current, 1e-12, 5e-12) == pytest.approx(-65e-18, rel=1e-9, abs=0)


def test_charge_outside_the_run_fails():
    with pytest.raises(MeasurementError):
        calibration.charge(numpy.array([0.0, 1e-12]), numpy.array([1.0, 1.0]), 0.0, 2e-12)


def test_detector_gain_of_a_line():
    # 2 fC a transition per UI is 16 uA/UI at half the transitions
    phases = [-0.3, 0.0, 0.3]
    assert calibration.detector_gain(phases, [-0.4e-15, 0.2e-15, 0.8e-15]) == pytest.approx(16e-6, rel=1e-9, abs=0)
    assert calibration.detector_gain(phases[::-1], [0.8e-15, 0.2e-15, -0.4e-15]) == pytest.approx(16e-6, rel=1e-9, abs=0)
    assert calibration.detector_gain(phases, [0.4e-15, -0.2e-15, -0.8e-15]) == pytest.approx(-16e-6, rel=1e-9, abs=0)


@pytest.mark.parametrize("phases, charges", [([0.1, 0.1], [0.0, 1e-15]), ([0.1], [0.0]), ([0.0, 0.3], [numpy.nan, 1e-15])])
def test_detector_gain_of_garbled_curves_fails(phases, charges):
    with pytest.raises(MeasurementError):
        calibration.detector_gain(phases, charges)
