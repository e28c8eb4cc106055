import math
import pathlib

import numpy
import pytest

from caulix import blocks, model, sampler, spice
from caulix.model import Blocks
from caulix.waveform import MeasurementError

import segments

UNIT = 62.5e-12


def clock(time, hertz, phase=0.3):
    return 0.3 * numpy.sin(2 * numpy.pi * hertz * time + phase)


def test_period_samples_of_four_phases():
    time = numpy.linspace(0, 2e-9, 20001)
    vctrl = 0.35 + 0.01 * numpy.sin(2 * numpy.pi * 8.2e9 * time)
    clocks = [clock(time, 4.1e9, phase) for phase in (0.3, 1.1, 1.9, 2.7)]
    hertz, (volts,) = blocks.period_samples(time, clocks, [vctrl], 0.5e-9, 1.5e-9)
    # eight crossings a period start a whole period each
    assert hertz.size >= 4 * 2 * 2
    assert hertz == pytest.approx(4.1e9, rel=1e-5)
    # whole periods of the ripple average out
    assert volts == pytest.approx(0.35, abs=2e-4)
    hertz, _ = blocks.period_samples(time, [clock(time, 2.6e9)], [vctrl], 0.5e-9, 1.5e-9)
    assert hertz == pytest.approx(2.6e9, rel=1e-5)


def test_period_samples_follow_a_rising_vctrl():
    time = numpy.linspace(0, 2e-9, 20001)
    vctrl = 0.30 + 0.05 * time / 1e-9
    hertz, (volts,) = blocks.period_samples(time, [clock(time, 4e9)], [vctrl], 0.5e-9, 1.5e-9)
    # each sample's VCTRL is the mean over its own period, in the order of the periods
    assert numpy.all(numpy.diff(volts) > 0)
    # the first crossing after 0.5 ns, where 2 pi f t + 0.3 reaches 5 pi, starts the first period
    first = (5 * numpy.pi - 0.3) / (2 * numpy.pi * 4e9)
    assert volts[0] == pytest.approx(0.30 + 0.05 * (first + 125e-12) / 1e-9, abs=1e-5)


def test_period_samples_need_a_whole_period():
    time = numpy.linspace(0, 2e-9, 2001)
    with pytest.raises(MeasurementError):
        blocks.period_samples(time, [clock(time, 1e9)], [numpy.full_like(time, 0.35)], 0.5e-9, 1.0e-9)


def test_period_samples_of_a_garbled_clock_fail():
    time = numpy.linspace(0, 2e-9, 2001)
    value = clock(time, 4e9)
    value[700] = numpy.nan
    with pytest.raises(MeasurementError):
        blocks.period_samples(time, [value], [numpy.full_like(time, 0.35)], 0.5e-9, 1.5e-9)


def test_mean_between_takes_the_exact_bounds():
    time = numpy.linspace(0, 1e-9, 11)
    ramp = time / 1e-9
    # bounds between samples: the mean of a ramp is its middle
    assert blocks.mean_between(time, ramp, 0.13e-9, 0.58e-9) == pytest.approx(0.355, rel=1e-12)
    with pytest.raises(MeasurementError):
        blocks.mean_between(time, ramp, 0.5e-9, 1.5e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_settling_point_reaches_the_target_along_its_line(rising):
    # 2.1 GHz/V along the settling line, 4.0 GHz at the target; VCTRL 12 to 4 mV short of it
    residual = numpy.array([12, 9, 7, 5.5, 4]) * 1e-3 * (-1 if rising else 1)
    volts = 0.35 + residual
    hertz = 4.0e9 + 2.1e9 * residual
    assert blocks.settling_point(hertz, volts, 0.35) == pytest.approx(4.0e9, rel=1e-9)
    # the samples in either order
    assert blocks.settling_point(hertz[::-1], volts[::-1], 0.35) == pytest.approx(4.0e9, rel=1e-9)
    # the mean moved along a shallower local gain would miss by megahertz
    assert abs(blocks.table_point(hertz.mean(), volts.mean(), 0.35, 1.5e9) - 4.0e9) > 2e6


@pytest.mark.parametrize("case", ["two samples", "flat", "far", "falling", "garbled"])
def test_settling_point_of_unusable_samples_fails(case):
    volts = 0.35 + numpy.array([12, 9, 7, 5.5, 4]) * 1e-3
    hertz = 4.0e9 + 2.1e9 * (volts - 0.35)
    if case == "two samples":
        volts, hertz = volts[:2], hertz[:2]
    elif case == "flat":
        volts = numpy.full_like(volts, 0.36)
    elif case == "far":
        volts = 0.45 + (volts - 0.35) / 10
    elif case == "falling":
        hertz = 4.0e9 - 2.1e9 * (volts - 0.35)
    else:
        hertz[2] = numpy.nan
    with pytest.raises(MeasurementError):
        blocks.settling_point(hertz, volts, 0.35)


def test_table_point_moves_along_the_gain():
    # measured 0.5 mV low at 2 GHz/V, so the point itself lies 1 MHz higher
    assert blocks.table_point(4.0e9, 0.3495, 0.35, 2e9) == pytest.approx(4.001e9, rel=1e-9)
    assert blocks.table_point(4.0e9, 0.3505, 0.35, 2e9) == pytest.approx(3.999e9, rel=1e-9)


def test_local_gain_of_a_quadratic():
    vctrl = numpy.array([0.20, 0.275, 0.35, 0.425, 0.50])
    hertz = 4e9 + 2e9 * (vctrl - 0.35) - 8e9 * (vctrl - 0.35) ** 2
    assert blocks.local_gain(vctrl, hertz) == pytest.approx(2e9 - 16e9 * (vctrl - 0.35), rel=1e-9)


def test_local_gain_needs_rising_points():
    with pytest.raises(MeasurementError):
        blocks.local_gain([0.2, 0.35, 0.3], [3e9, 4e9, 5e9])
    with pytest.raises(MeasurementError):
        blocks.local_gain([0.2, 0.35], [3e9, 4e9])


def test_charge_of_a_constant_current():
    time = numpy.linspace(0, 2e-9, 2001)
    assert blocks.charge(time, numpy.full_like(time, 1e-6), 0.5e-9, 1.5e-9) == pytest.approx(1e-15, rel=1e-9)
    assert blocks.charge(time, numpy.full_like(time, -1e-6), 0.5e-9, 1.0e-9) == pytest.approx(-0.5e-15, rel=1e-9)


def test_charge_counts_the_bounds_between_samples():
    # 25 uA on 2 ps samples, bounds a third of a step inside: cutting at the samples would lose 67 aC
    time = numpy.arange(0, 1e-9, 2e-12)
    current = numpy.full_like(time, 25e-6)
    start, stop = 0.2e-9 + 2e-12 / 3, 0.6e-9 - 2e-12 / 3
    assert blocks.charge(time, current, start, stop) == pytest.approx(25e-6 * (stop - start), rel=1e-9)
    # a current that falls through the window, in both orders of its slope
    for sign in (1, -1):
        ramp = sign * 1e-6 * time / 1e-9
        assert blocks.charge(time, ramp, start, stop) == pytest.approx(sign * 1e-6 * (stop ** 2 - start ** 2) / 2e-9, rel=1e-9)


def test_charge_per_period_of_a_pulse_train():
    time = numpy.linspace(0, 3e-9, 300001)
    rings = [clock(time, 4e9, phase) for phase in (0.3, 1.9)]
    # 10 uA for a quarter of each period, and 2 uA against it all the time
    current = numpy.where((time * 4e9) % 1 < 0.25, 10e-6, 0.0) - 2e-6
    expected = 10e-6 * 62.5e-12 - 2e-6 * 250e-12
    assert blocks.charge_per_period(time, current, rings, 0.3e-9, 2.7e-9) == pytest.approx(expected, rel=2e-3)
    # a window of 1.2 periods: each clock that holds a whole one counts
    assert blocks.charge_per_period(time, current, rings, 1.0e-9, 1.3e-9) == pytest.approx(expected, rel=2e-3)


def test_charge_per_period_in_pairs_of_periods():
    time = numpy.linspace(0, 3e-9, 300001)
    rings = [clock(time, 4e9, phase) for phase in (0.3, 1.9)]
    # 16 and 4 uA in alternate periods, for a quarter of each: an odd count of periods misreads
    cycles = time * 4e9
    current = numpy.where(cycles % 1 < 0.25, numpy.where(numpy.floor(cycles) % 2 == 0, 16e-6, 4e-6), 0.0)
    expected = 10e-6 * 62.5e-12
    # windows that hold two and three whole periods of both clocks
    for stop in (1.65e-9, 1.9e-9):
        assert blocks.charge_per_period(time, current, rings, 1.0e-9, stop, 2) == pytest.approx(expected, rel=3e-3)
    # three periods one at a time weigh one kind twice
    assert abs(blocks.charge_per_period(time, current, rings, 1.0e-9, 1.9e-9) / expected - 1) > 0.1
    # one whole period fails
    with pytest.raises(MeasurementError):
        blocks.charge_per_period(time, current, rings, 1.0e-9, 1.4e-9, 2)


def test_charge_per_period_without_a_whole_period_fails():
    time = numpy.linspace(0, 3e-9, 30001)
    with pytest.raises(MeasurementError):
        blocks.charge_per_period(time, numpy.ones_like(time), [numpy.full_like(time, 0.1)], 0.3e-9, 2.7e-9)


def data_and_clocks(late):
    """Data crossings every UI and four sampling phases, placed late by the given part of a UI."""
    time = numpy.arange(0, 4e-9, 0.1e-12)
    data = numpy.sin(numpy.pi * time / UNIT)
    # every crossing of either clock is a sampling edge, half a UI after a data crossing
    clock_i = numpy.sin(numpy.pi * (time - (0.5 + late) * UNIT) / (2 * UNIT))
    clock_q = numpy.sin(numpy.pi * (time - (1.5 + late) * UNIT) / (2 * UNIT))
    return time, data, (clock_i, clock_q)


@pytest.mark.parametrize("late", [0.2, -0.2, 0.05])
def test_sampling_phase_keeps_its_sign(late):
    time, data, clocks = data_and_clocks(late)
    assert blocks.sampling_phase(time, data, clocks, 0.5e-9, 3.5e-9) == pytest.approx(late, abs=1e-3)


def test_sampling_phase_without_data_fails():
    time, _, clocks = data_and_clocks(0.1)
    with pytest.raises(MeasurementError):
        blocks.sampling_phase(time, numpy.ones_like(time), clocks, 0.5e-9, 3.5e-9)


def test_flip_point_lies_between_the_decisions():
    inputs = numpy.array([-3, -2, -1, 0, 1, 2]) * 1e-3
    assert blocks.flip_point(inputs, [0, 0, 0, 1, 1, 1]) == pytest.approx(-0.5e-3)
    assert blocks.flip_point(inputs, [0, 0, 0, 0, 0, 1]) == pytest.approx(1.5e-3)


@pytest.mark.parametrize("decisions", [[1, 1, 1, 0, 0, 0], [0, 1, 0, 1, 1, 1], [0, 0, 0, 0, 0, 0], [0, 0, 2, 1, 1, 1], [0, 0, 1]])
def test_flip_point_of_bad_decisions_fails(decisions):
    with pytest.raises(MeasurementError):
        blocks.flip_point(numpy.array([-3, -2, -1, 0, 1, 2]) * 1e-3, decisions)


def test_comparator_offset_from_a_run(tmp_path, monkeypatch):
    volts = 0.7
    time = numpy.arange(0, 33e-9, 1e-12)
    edges = 1e-9 + 2e-9 * numpy.arange(16)
    wclk = numpy.where(((time - 1e-9) % 2e-9 < 1e-9) & (time >= 1e-9), volts, 0.0)
    difference = -5e-3 + 0.5e-3 * time / 1e-9
    # CMP takes the sign of CAP less VREF less 2 mV at each rising edge, 50 ps later
    decided = numpy.zeros_like(time)
    for edge in edges:
        decided[time >= edge + 50e-12] = volts * (numpy.interp(edge, time, difference) > 2e-3)
    path = tmp_path / "comparator.txt"
    numpy.savetxt(path, numpy.column_stack([time, difference, time, wclk, time, decided]))
    offset = blocks.comparator_offset(path, volts)
    # the flip lies between the inputs read at the edges on either side of 2 mV
    assert 1.0e-3 < offset < 3.0e-3
    assert abs(offset - 2e-3) <= 0.5e-3


def test_pulse_difference_on_its_grid():
    time = numpy.linspace(0, 2e-9, 2001)
    quiet = 0.01 * numpy.sin(2 * numpy.pi * 4e9 * time)
    pulse = numpy.where((time > 0.5e-9) & (time < 0.6e-9), 0.3, 0.0)
    result = blocks.pulse_difference(time, quiet + pulse, quiet, 0.4e-9, 1e-12, 400)
    assert result[0] == pytest.approx(0.0, abs=1e-9)
    assert result[150] == pytest.approx(0.3, abs=1e-9)
    assert result[300] == pytest.approx(0.0, abs=1e-9)


def test_pulse_difference_beyond_the_run_fails():
    time = numpy.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasurementError):
        blocks.pulse_difference(time, time, time, 0.5e-9, 1e-12, 1000)


def test_pulse_responses_take_pad_and_buffer_against_quiet(tmp_path):
    time = numpy.linspace(0, 2.5e-9, 2501)
    pulse = numpy.exp(-((time - 0.5e-9) / 40e-12) ** 2)
    quiet = 0.002 * numpy.sin(2 * numpy.pi * 4e9 * time)
    path = tmp_path / "pulse.txt"
    numpy.savetxt(path, numpy.column_stack([time, 0.16 * pulse + quiet, time, quiet,
                                            time, 0.3 * pulse - quiet, time, -quiet]))
    pad, buffer = blocks.pulse_responses(path)
    peak = round((0.5e-9 - blocks.PULSE_START) / blocks.PULSE_STEP)
    assert pad.size == buffer.size == blocks.PULSE_SAMPLES
    assert pad[peak] == pytest.approx(0.16, abs=1e-3) and buffer[peak] == pytest.approx(0.3, abs=1e-3)
    # a run that wrote the buffer alone
    numpy.savetxt(path, numpy.column_stack([time, pulse, time, quiet]))
    with pytest.raises(spice.SimulationError):
        blocks.pulse_responses(path)


def test_transfer_curve_of_a_sweep(tmp_path):
    source = numpy.linspace(-0.5, 0.5, 101)
    pad = source / 2
    path = tmp_path / "transfer.txt"
    numpy.savetxt(path, numpy.column_stack([source, pad, source, 0.3 * numpy.tanh(2.8 * pad / 0.3)]))
    inputs, outputs = blocks.transfer_curve(path)
    assert inputs == pytest.approx(pad)
    assert numpy.gradient(outputs, inputs)[50] == pytest.approx(2.8, rel=1e-3)
    # a pad voltage that does not rise through zero
    for wrong in (-pad, pad + 0.3):
        numpy.savetxt(path, numpy.column_stack([source, wrong, source, pad]))
        with pytest.raises(MeasurementError):
            blocks.transfer_curve(path)


@pytest.mark.parametrize("hertz", [25e9, 80e9])
def test_buffer_pole_is_found_again(hertz):
    step = blocks.PULSE_STEP
    time = numpy.arange(blocks.PULSE_SAMPLES) * step
    pad = 0.16 * numpy.exp(-((time - 200e-12) / 50e-12) ** 2)
    inputs = numpy.linspace(-0.25, 0.25, 51)
    outputs = 0.3 * numpy.tanh(2.8 * inputs / 0.3)
    buffer = model.buffer_waveform(pad, step, inputs, outputs, hertz)
    assert blocks.buffer_pole(pad, buffer, step, inputs, outputs) == pytest.approx(hertz, rel=1e-3)


def test_buffer_pole_outside_the_search_fails():
    step = blocks.PULSE_STEP
    time = numpy.arange(blocks.PULSE_SAMPLES) * step
    pad = 0.16 * numpy.exp(-((time - 200e-12) / 50e-12) ** 2)
    with pytest.raises(MeasurementError):
        blocks.buffer_pole(pad, numpy.zeros_like(pad), step, [-1.0, 1.0], [-2.0, 2.0])


def test_pattern_eye_of_a_front_end_run(tmp_path):
    # Crossings a UI apart, every third one 0.1 UI late: the eye is 0.9 UI.
    time = numpy.arange(0, blocks.PULSE_START + blocks.PATTERN_BITS * UNIT, 0.25e-12)
    edges = numpy.arange(blocks.PATTERN_BITS + 1) * UNIT + blocks.PULSE_START
    edges[::3] += 0.1 * UNIT
    index = numpy.searchsorted(edges, time)
    value = numpy.where(index % 2, 0.25, -0.25)
    path = tmp_path / "pattern.txt"
    numpy.savetxt(path, numpy.column_stack([time, 0.4 * value, time, value]))
    assert blocks.pattern_eye(path) == pytest.approx(0.9, abs=0.01)


def test_pattern_eye_is_closed_when_the_buffer_never_crosses(tmp_path):
    time = numpy.arange(0, blocks.PULSE_START + blocks.PATTERN_BITS * UNIT, 0.25e-12)
    edges = numpy.arange(blocks.PATTERN_BITS + 1) * UNIT + blocks.PULSE_START
    value = numpy.where(numpy.searchsorted(edges, time) % 2, 0.25, -0.25)
    path = tmp_path / "pattern.txt"
    # the pads carry the pattern, the buffer output stays below zero
    numpy.savetxt(path, numpy.column_stack([time, 0.4 * value, time, value - 0.3]))
    assert blocks.pattern_eye(path) == 0.0
    # with no pattern at the pads the run is unusable
    numpy.savetxt(path, numpy.column_stack([time, 0.4 * value - 0.2, time, value - 0.3]))
    with pytest.raises(MeasurementError):
        blocks.pattern_eye(path)


def test_front_end_decks_carry_the_latch_loads(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    transfer = blocks.transfer_deck("transfer.txt")
    assert transfer.count("rx_latch") == 4 and transfer.count("rx_termination") == 1
    assert f"dc VIN -{blocks.TRANSFER_VOLTS:g} {blocks.TRANSFER_VOLTS:g}" in transfer
    pattern = blocks.pattern_deck("pattern.txt")
    assert pattern.count("rx_latch") == 4 and pattern.count("host_channel") == 3
    assert pattern.count("Vtxp txp 0 PWL(") == 1
    pulse = blocks.pulse_deck("pulse.txt")
    assert pulse.count("rx_latch") == 8 and "v(PADpulsep)-v(PADpulsen)" in pulse


def test_thevenin_of_the_reference():
    assert blocks.thevenin((0.35, 0.375), (0.0, 1e-6)) == pytest.approx(25e3)
    with pytest.raises(MeasurementError):
        blocks.thevenin((0.35, 0.375), (1e-6, 1e-6))


def test_results_of_a_log():
    text = "op\nresult vref 0.35\nresult pull -6.2e-05\nNote: done\n"
    assert blocks.results(text, ["vref", "pull"]) == {"vref": 0.35, "pull": -6.2e-05}


@pytest.mark.parametrize("text", ["result vref 0.35\n", "result vref 0.35\nresult pull nan\n",
                                  "result vref 0.35\nresult pull x\n", "result vref 0.35\nresult vref 0.36\nresult pull 1\n"])
def test_results_missing_or_garbled_fail(text):
    with pytest.raises(MeasurementError):
        blocks.results(text, ["vref", "pull"])


def test_columns_keep_one_of_a_doubled_point(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1 0 2\n1e-12 3 1e-12 4\n1e-12 5 1e-12 6\n2e-12 7 2e-12 8\n")
    time, (first, second) = blocks.columns(path, 2)
    assert list(time) == [0, 1e-12, 2e-12]
    assert list(first) == [1, 5, 7] and list(second) == [2, 6, 8]
    with pytest.raises(spice.SimulationError):
        blocks.columns(path, 3)


def test_missing_run_fails(tmp_path):
    with pytest.raises(OSError):
        blocks.columns(tmp_path / "absent.txt", 2)


def test_cal_band_is_the_nearest_to_4_ghz_in_either_order():
    def table(third, fourth):
        rows = {band: numpy.full(len(blocks.RING_VCTRL), 3.0e9 + 0.3e9 * band) for band in range(8)}
        rows[3], rows[4] = numpy.full(5, third), numpy.full(5, fourth)
        return rows

    assert blocks.cal_band(table(3.95e9, 4.10e9), 0.35) == 3
    assert blocks.cal_band(table(3.90e9, 4.05e9), 0.35) == 4


@pytest.mark.parametrize("bands", blocks.RING_DECKS)
def test_ring_schedule_steps_bands_at_fixed_vctrl(bands):
    schedule = blocks.ring_schedule(bands)
    assert len(schedule) == 4 * len(blocks.RING_VCTRL)
    selects = 0
    for before, after in zip(schedule, schedule[1:]):
        assert after[2] == pytest.approx(before[4])
        assert after[4] - after[3] == pytest.approx(blocks.RING_WINDOW)
        if after[0] != before[0]:
            assert after[1] == before[1]
            # a step of BAND1 or BAND2 waits for the select inverters
            wait = blocks.BAND_SETTLE if after[0] ^ before[0] == 1 else blocks.SELECT_SETTLE
            assert after[3] - after[2] == pytest.approx(wait)
            selects += wait == blocks.SELECT_SETTLE
        else:
            assert after[3] - after[2] == pytest.approx(blocks.RING_SETTLE)
    # one band step of the three moves BAND1 or BAND2
    assert selects == 1
    assert [volts for band, volts, *_ in schedule if band == bands[1]] == list(blocks.RING_VCTRL[::-1])


def test_ring_decks_cover_every_band_once():
    assert sorted(sum(blocks.RING_DECKS, ())) == list(range(blocks.BANDS))
    assert sum(blocks.FINE_BAND in bands for bands in blocks.RING_DECKS) == 1


def test_fine_slope_takes_vctrl_back_along_the_gain():
    # 1.6 GHz/V of VFINE and 1.5 GHz/V of VCTRL; the reference read 1 mV low, the raised point
    # 2 mV high and 25 mV up in VFINE
    middle, gain, fine = 4.0e9, 1.5e9, 1.6e9
    reference = (middle - gain * 0.001, 0.349, 0.35)
    raised = (middle + gain * 0.002 + fine * 0.025, 0.352, 0.375)
    assert blocks.fine_slope(reference, raised, gain) == pytest.approx(fine)
    # a ring that slows as VFINE rises reads negative, which Blocks.check rejects
    assert blocks.fine_slope((middle, 0.35, 0.35), (middle - fine * 0.025, 0.35, 0.375), gain) == pytest.approx(-fine)


def test_fine_slope_needs_vfine_raised():
    with pytest.raises(MeasurementError):
        blocks.fine_slope((4.0e9, 0.35, 0.35), (4.0e9, 0.35, 0.351), 1.5e9)
    with pytest.raises(MeasurementError):
        blocks.fine_slope((4.0e9, 0.35, 0.375), (4.0e9, 0.35, 0.35), 1.5e9)


def test_fine_points_follow_the_last_band():
    schedule = blocks.ring_schedule(blocks.RING_DECKS[1])
    reference, raised = blocks.fine_points(schedule)
    assert reference[:3] == (blocks.FINE_BAND, blocks.RING_VCTRL[2], model.FINE_MIDPOINT)
    assert raised[:3] == (blocks.FINE_BAND, blocks.RING_VCTRL[2], model.FINE_MIDPOINT + blocks.FINE_STEP)
    assert reference[3] == pytest.approx(schedule[-1][4])
    # the last band to FINE_BAND may step BAND1 or BAND2
    assert reference[4] - reference[3] >= blocks.SELECT_SETTLE
    assert reference[5] - reference[4] == pytest.approx(blocks.RING_WINDOW)
    assert raised[3] == pytest.approx(reference[5])
    assert raised[4] - raised[3] == pytest.approx(blocks.FINE_SETTLE)


def test_ring_deck_raises_vfine_at_the_fine_point_only(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    for bands, levels in ((blocks.RING_DECKS[0], ["0.35"]), (blocks.RING_DECKS[1], ["0.35", "0.35", "0.375"])):
        source = next(line for line in blocks.ring_deck(bands, "ring.txt").splitlines() if line.startswith("VVFINE"))
        points = source[source.index("PWL(") + 4:-1].split()
        assert points[1::2] == levels


def band_hertz(band, vctrl):
    """A ring 60 MHz faster a band, with 1.3 to 1.9 GHz/V over the VCTRL range."""
    return 3.6e9 + 60e6 * band + 1.3e9 * (vctrl - 0.2) + 1.0e9 * (vctrl - 0.2) ** 2


def write_ring_run(path, bands, fine_gain=1.6e9, vctrl_tau=0.28e-9, lag=40e-12):
    """A ring deck's run: four phases whose frequency follows VCTRL late by lag, and VFINE at once,
    while VCTRL and VFINE settle through 1 kohm onto their staircases."""
    schedule = blocks.ring_schedule(bands)
    steps = [(change, band, volts, model.FINE_MIDPOINT) for band, volts, change, _, _ in schedule]
    stop = schedule[-1][4]
    if blocks.FINE_BAND in bands:
        for band, volts, fine, change, _, stop in blocks.fine_points(schedule):
            steps.append((change, band, volts, fine))
    step = 1e-12
    time = numpy.arange(0, stop + 0.2e-9, step)
    index = numpy.searchsorted([change for change, *_ in steps], time, side="right") - 1
    band = numpy.array([steps[item][1] for item in index])
    target = numpy.array([steps[item][2] for item in index])
    fine_target = numpy.array([steps[item][3] for item in index])
    vctrl, vfine, late = (numpy.empty_like(time) for _ in range(3))
    vctrl[0] = late[0] = target[0]
    vfine[0] = fine_target[0]
    for item in range(1, time.size):
        vctrl[item] = vctrl[item - 1] + (target[item] - vctrl[item - 1]) * step / vctrl_tau
        vfine[item] = vfine[item - 1] + (fine_target[item] - vfine[item - 1]) * step / 0.2e-9
        late[item] = late[item - 1] + (vctrl[item] - late[item - 1]) * step / lag
    hertz = band_hertz(band, late) + fine_gain * (vfine - model.FINE_MIDPOINT)
    cycles = numpy.cumsum(hertz) * step
    phases = [0.3 * numpy.sin(2 * numpy.pi * cycles - shift * numpy.pi / 4) for shift in range(4)]
    numpy.savetxt(path, numpy.column_stack([column for vector in phases + [vctrl, vfine] for column in (time, vector)]))


@pytest.mark.parametrize("bands", blocks.RING_DECKS)
def test_ring_table_of_a_lagging_ring(tmp_path, bands):
    path = tmp_path / "ring.txt"
    write_ring_run(path, bands)
    table, gains = blocks.ring_table(path, bands)
    assert sorted(table) == sorted(bands)
    for band in bands:
        expected = band_hertz(band, numpy.array(blocks.RING_VCTRL))
        # 0.02%, five times finer than the table must be
        assert table[band] == pytest.approx(expected, rel=2e-4)
        slope = 1.3e9 + 2.0e9 * (numpy.array(blocks.RING_VCTRL) - 0.2)
        assert gains[band] == pytest.approx(slope, rel=0.02)
    if blocks.FINE_BAND in bands:
        assert blocks.fine_gain(path, bands, gains) == pytest.approx(1.6e9, rel=0.01)


def test_ring_table_of_a_run_without_vfine_fails(tmp_path):
    path = tmp_path / "ring.txt"
    write_ring_run(path, blocks.RING_DECKS[0])
    data = numpy.loadtxt(path)
    numpy.savetxt(path, data[:, :-2])
    with pytest.raises(spice.SimulationError):
        blocks.ring_table(path, blocks.RING_DECKS[0])


PHASES = [(f"C{phase}P", f"C{phase}N") for phase in (0, 45, 90, 135)]


def phase_loads(text):
    """Ring phase pins of each CAL phase slicer in a netlist, in a sorted list."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx" and words[-1] == "rx_gm_phase_slicer":
            found.append(tuple(words[1:3]))
    return sorted(found)


def test_ring_load_carries_the_gm_stage_cal_inputs():
    stage = (pathlib.Path(__file__).resolve().parents[1] / "circuits" / "rx_gm_stage.sp").read_text()
    expected = phase_loads(stage)
    # one slicer on each phase, whose 12-fin input pair is the ring's load
    assert expected == sorted(PHASES)
    slicer = stage[stage.index(".subckt rx_gm_phase_slicer"):]
    slicer = slicer[:slicer.index(".ends")]
    inputs = [line.split() for line in slicer.splitlines() if line[:1] == "N" and line.split()[2] in ("INP", "INN")]
    assert sorted((words[2], words[6]) for words in inputs) == [("INN", "nfin=12"), ("INP", "nfin=12")]
    assert phase_loads(blocks.ring_load()) == expected
    # the CAL deck brings the whole gm stage instead
    assert phase_loads(blocks.ring_load(cal_inputs=False)) == []


def test_ring_deck_loads_the_ring_once(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    deck = blocks.ring_deck(range(4), "ring.txt")
    assert deck.count("rx_ring") == 1
    assert deck.count("rx_clock_buffer") == 1
    assert len(phase_loads(deck)) == 4
    assert "CCAL" not in deck

def test_detector_windows_hold_one_pattern():
    segments = blocks.detector_segments()
    assert len(segments) == len(blocks.SHIFTS)
    for (_, _, start, stop), (_, _, later, _) in zip(segments, segments[1:]):
        assert stop - start == pytest.approx(len(blocks.PATTERN) * UNIT)
        assert later > stop
    pattern = numpy.array(blocks.PATTERN)
    changes = pattern != numpy.roll(pattern, -1)
    assert changes.sum() == blocks.TRANSITIONS


def trapezoid(time, rise, width, edge=10e-12):
    """A differential pulse of 0.3 V swing, its zero crossings width apart from rise."""
    points = [(0.0, -0.15), (rise - edge / 2, -0.15), (rise + edge / 2, 0.15),
              (rise + width - edge / 2, 0.15), (rise + width + edge / 2, -0.15), (1.0, -0.15)]
    return numpy.interp(time, *zip(*points))


def test_time_above_counts_from_crossing_to_crossing():
    # coarse samples, crossings and bounds between them
    time = numpy.arange(0, 1e-9, 3.7e-12)
    pulse = trapezoid(time, 0.2e-9, 1.5 * UNIT)
    assert blocks.time_above(time, pulse, 0.1e-9, 0.5e-9) == pytest.approx(1.5 * UNIT, abs=1e-15)
    # a window that cuts the pulse keeps its part
    assert blocks.time_above(time, pulse, 0.25e-9, 0.5e-9) == pytest.approx(0.2e-9 + 1.5 * UNIT - 0.25e-9, abs=1e-15)
    assert blocks.time_above(time, -pulse, 0.1e-9, 0.5e-9) == pytest.approx(0.4e-9 - 1.5 * UNIT, abs=1e-15)


def window_outputs(time, start, error_width, reference_width):
    """Four ERR and four REF outputs, each pulsing twice from start on, 8 UI apart, paths 1 UI apart."""
    def train(width, index):
        return numpy.maximum(trapezoid(time, start + (1 + index) * UNIT, width),
                             trapezoid(time, start + (9 + index) * UNIT, width))
    return ([train(error_width, index) for index in range(4)],
            [train(reference_width, index) for index in range(4)])


def test_ideal_charge_weighs_err_against_ref():
    time = numpy.arange(0, 1.5e-9, 0.5e-12)
    stop = 16 * UNIT
    errors, references = window_outputs(time, 0.0, 1.6 * UNIT, 0.9 * UNIT)
    # eight pulses of each: 40 uA x 1.6 UI against 60 uA x 0.9 UI, 5 fC in all
    assert blocks.ideal_charge(time, errors, references, 0.0, stop) * 1e15 == pytest.approx(5.0, rel=1e-3)
    errors, references = window_outputs(time, 0.0, 1.5 * UNIT, 1.0 * UNIT)
    assert blocks.ideal_charge(time, errors, references, 0.0, stop) * 1e15 == pytest.approx(0.0, abs=0.03)
    errors, references = window_outputs(time, 0.0, 1.3 * UNIT, 1.0 * UNIT)
    assert blocks.ideal_charge(time, errors, references, 0.0, stop) * 1e15 == pytest.approx(-4.0, rel=1e-3)


def test_ideal_charge_of_missing_or_stuck_outputs_fails():
    time = numpy.arange(0, 1.5e-9, 0.5e-12)
    errors, references = window_outputs(time, 0.0, 1.5 * UNIT, 1.0 * UNIT)
    with pytest.raises(MeasurementError):
        blocks.ideal_charge(time, errors[:3], references, 0.0, 16 * UNIT)
    with pytest.raises(MeasurementError):
        blocks.ideal_charge(time, errors, [*references[:3], numpy.full_like(time, -0.15)], 0.0, 16 * UNIT)
    with pytest.raises(MeasurementError):
        blocks.ideal_charge(time, [numpy.full_like(time, 0.15), *errors[1:]], references, 0.0, 16 * UNIT)
    garbled = errors[2].copy()
    garbled[100] = numpy.nan
    with pytest.raises(MeasurementError):
        blocks.ideal_charge(time, [*errors[:2], garbled, errors[3]], references, 0.0, 16 * UNIT)
    # a window past the run
    with pytest.raises(MeasurementError):
        blocks.ideal_charge(time, errors, references, 1.0e-9, 2.0e-9)


def ideal_run(path, lock, early_q):
    """A nominal detector run: data as the segments, CKI 0.3 UI late in the first segment and CKQ
    early_q UI earlier, ERR pulses 1.5 UI wide plus the CKI phase less lock, REF pulses 1 UI."""
    stop = blocks.detector_segments()[-1][3] + 2 * UNIT
    time = numpy.arange(0, stop, 0.5e-12)
    data, clock_i, clock_q = segments.signals(time, early_q)
    outputs = [numpy.full_like(time, -0.15) for _ in range(8)]
    phases = []
    for shift, _, start, _ in blocks.detector_segments():
        phases.append(0.3 + (blocks.SHIFTS[0] - shift) / UNIT)
        errors, references = window_outputs(time, start, (1.5 + phases[-1] - lock) * UNIT, UNIT)
        outputs = [numpy.maximum(old, new) for old, new in zip(outputs, errors + references)]
    vectors = [numpy.zeros_like(time), data, clock_i, clock_q, *outputs]
    numpy.savetxt(path, numpy.column_stack([column for vector in vectors for column in (time, vector)]))
    return phases


def test_ideal_curves_of_a_nominal_run(tmp_path):
    path = tmp_path / "detector_nominal.txt"
    late = ideal_run(path, -0.03, 0.01)
    (cki, ckq), charges, widths = blocks.ideal_curves(path)
    assert cki == pytest.approx(late, abs=2e-3)
    assert ckq == pytest.approx([phase - 0.01 for phase in late], abs=2e-3)
    # a transition's charge is 40 uA x (phase - lock) UI, positive when the clock is late
    assert numpy.array(charges) * 1e15 == pytest.approx([2.5 * (phase + 0.03) for phase in late], abs=0.003)
    assert widths == pytest.approx([1.0] * len(late), abs=1e-3)


def test_ideal_curves_of_a_run_without_window_outputs_fail(tmp_path):
    path = tmp_path / "detector.txt"
    time = numpy.arange(0, 5e-9, 1e-12)
    numpy.savetxt(path, numpy.column_stack([time, 0 * time, time, numpy.sin(time / UNIT), time, 0 * time + 0.1,
                                            time, 0 * time + 0.1]))
    with pytest.raises(spice.SimulationError):
        blocks.ideal_curves(path)


def test_detector_deck_writes_the_window_outputs():
    deck = blocks.detector_deck(0.35, "detector.txt", blocks.WINDOW_OUTPUTS, "4p", blocks.TRANSIENT_WITHOUT_RING)
    written = deck.splitlines()[-2].split()
    assert written[:2] == ["wrdata", "detector.txt"]
    assert written[2:] == blocks.DETECTOR_VECTORS + [f"v({gate}{index}P)-v({gate}{index}N)" for gate in "EF" for index in range(4)]
    assert "tran 0.5p" in deck and " 0 4p" in deck


def test_staircase_holds_each_level():
    assert blocks.staircase([(0.0, 0.2), (1e-9, 0.275), (2e-9, 0.275)]) == "PWL(0 0.2 1e-09 0.2 1.02e-09 0.275)"
    with pytest.raises(ValueError):
        blocks.staircase([(1e-9, 0.2)])


def test_corner_comes_from_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(spice.SimulationError):
        blocks.corner_volts()
    monkeypatch.setenv("SIGNOFF_RSCALE", "1.15")
    assert blocks.corner_scale("rscale") == 1.15


def test_figures_flatten_the_tables():
    design = Blocks.design()
    extra = {"gains": {band: [1.5e9] * 5 for band in range(8)}, "cal_band": 4, "pd_idle": 0.0,
             "buffer_pulse": [0.0, 0.1, 0.3, 0.2], "front_end_eye": 0.8,
             "seconds": {"ring_low": 60.0, "operating": 20.0}, "wall": 50.0,
             "sampler": sampler.Sampler(setup=0.09, hold=-0.07, phases=[-0.004, 0.003, -0.004, 0.005], delay=7e-12,
                                        period=250e-12, first_edge=281.25e-12, decisions=70, buffer_delay=0.3e-12)}
    found = blocks.figures(design, extra)
    assert found["buffer_gain"] == pytest.approx(2.8, rel=0.01)
    assert found["buffer_high_mv"] == pytest.approx(-found["buffer_low_mv"]) and 280 < found["buffer_high_mv"] < 300
    assert found["pulse_peak_mv"] == pytest.approx(300.0)
    assert found["pulse_peak_ui"] == pytest.approx(2 * design.pulse_step / UNIT)
    assert found["eye_width_ui"] == pytest.approx(model.eye_width_ui(design))
    # the model's eye against the transistors' on the same bits
    assert found["front_end_eye_error_pct"] == pytest.approx(100 * abs(found["front_end_model_eye_width_ui"] / 0.8 - 1))
    assert found["front_end_eye_closed"] == 0.0
    # a closed transistor eye is flagged, with no error against it
    closed = blocks.figures(design, dict(extra, front_end_eye=0.0))
    assert closed["front_end_eye_closed"] == 1.0 and "front_end_eye_error_pct" not in closed
    assert found["ring_band4_vctrl350_ghz"] == pytest.approx(4.225)
    assert found["ring_band0_vctrl275_gain_ghz_per_v"] == pytest.approx(1.5)
    assert found["detector_gain_ua_per_ui"] == pytest.approx(20.0)
    assert found["detector_lock_ui"] == pytest.approx(0.0, abs=1e-9)
    assert found["push_code4_ua"] == pytest.approx(40.0)
    assert found["cpu_s"] == pytest.approx(80.0)
    assert found["latch_clock_delay_ps"] == pytest.approx(7.0)
    assert found["sampler_decisions"] == 70 and found["sampler_closed"] == 0.0


def operating_log(**changed):
    values = {"hold0": 1e-10, "hold1": -2e-10, "hold2": -5e-10, "fll0": 1.1e-10, "fll1": -2.1e-10, "fll2": -5.1e-10,
              "vref": 0.35, "vref_probed": 0.375, "pump_up": 4.8e-6, "pump_down": -4.9e-6, "pd_idle": -1e-7,
              "pull": -6.01e-5} | {f"push{code}": 3.59e-5 + 1.6e-6 * code for code in range(8)}
    values |= changed
    return "\n".join(f"result {name} {value:.6g}" for name, value in values.items())


def test_operating_figures_keep_their_signs():
    found = blocks.operating_figures(operating_log())
    assert found["vref_ohms"] == pytest.approx(25e3)
    assert found["leakage_hold"] == pytest.approx([1e-10, -2e-10, -5e-10])
    assert found["leakage_fll"] == pytest.approx([1.1e-10, -2.1e-10, -5.1e-10])
    assert found["pump_up"] == pytest.approx(4.8e-6) and found["pump_down"] == pytest.approx(4.9e-6)
    # push and pull are the currents that the inputs add to the idle one, pull as a magnitude
    assert found["push_amperes"][4] == pytest.approx(3.59e-5 + 6.4e-6 + 1e-7)
    assert found["pull_amperes"] == pytest.approx(6.0e-5)


def test_operating_figures_of_a_wrong_state_fail():
    with pytest.raises(MeasurementError):
        blocks.operating_figures(operating_log(fll1=-2.98e-6))
    with pytest.raises(MeasurementError):
        blocks.operating_figures(operating_log().replace("result pull", "result pulled"))


def write_vfine(path, up, down):
    """A wrdata file of VFINE stepped up at FINE_UP and down at FINE_DOWN from 0.35 V."""
    time = numpy.linspace(0, blocks.FINE_STOP, 701)
    vfine = 0.35 + up * (time > blocks.FINE_UP + 1e-9) - down * (time > blocks.FINE_DOWN + 1e-9)
    numpy.savetxt(path, numpy.column_stack([time, vfine]))
    return path


def test_fine_step_is_the_mean_of_up_and_down(tmp_path):
    assert blocks.fine_step(write_vfine(tmp_path / "a.txt", 0.14e-3, 0.12e-3)) == pytest.approx(0.13e-3, rel=1e-6)
    assert blocks.fine_step(write_vfine(tmp_path / "b.txt", 0.12e-3, 0.14e-3)) == pytest.approx(0.13e-3, rel=1e-6)


def test_fine_step_the_wrong_way_fails(tmp_path):
    with pytest.raises(MeasurementError):
        blocks.fine_step(write_vfine(tmp_path / "a.txt", -0.14e-3, -0.14e-3))
    with pytest.raises(MeasurementError):
        blocks.fine_step(write_vfine(tmp_path / "b.txt", 0.14e-3, 0.0))


def test_fine_step_of_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        blocks.fine_step(tmp_path / "absent.txt")
