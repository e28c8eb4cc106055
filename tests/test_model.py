import copy
import dataclasses
import json
import math

import numpy
import pytest
from scipy.special import ndtri

from caulix import model, plots, waveform
from caulix.model import Blocks, BlocksError, Conditions, Link
from caulix.prbs import prbs
from caulix.waveform import MeasurementError

UNIT = 1 / 16e9
TAIL = 7.0345        # Gaussian tail of 1e-12, in sigma


@pytest.fixture(scope="module")
def design():
    return Blocks.design()


def shifted(blocks, lock_point):
    """Blocks whose detector crosses zero `lock_point` UI late."""
    slope = 20e-6 / (0.5 * 16e9)
    return dataclasses.replace(blocks, detector_charge=[slope * (phase - lock_point) for phase in blocks.detector_phase])


def clean_pulse(blocks, edge=0.2, delay=3.3):
    """Blocks whose pad response is a trapezoid with no ISI and whose buffer has no pole to speak of:
    every crossing lies at the same phase."""
    step = UNIT / 50
    time = numpy.arange(0, 20 * UNIT, step) / UNIT - delay
    pulse = 0.2 * numpy.clip(numpy.minimum(time / edge, (1 + edge - time) / edge), 0, 1)
    return dataclasses.replace(blocks, pulse_step=step, pad_response=list(pulse), buffer_hertz=1e15)


def linear(blocks, gain=2.0):
    """Blocks whose buffer is linear with the given gain."""
    return dataclasses.replace(blocks, buffer_input=[-1.0, 1.0], buffer_output=[-gain, gain])


def held(blocks, cycles, mode="hold", band=3, start=None, **controls):
    link = Link(blocks)
    if start is not None:
        link.capacitor = link.vctrl = start
    begin = link.time
    link.run(cycles, mode, band, 4, **controls)
    return link, link.time - begin


# LOCK POINT

@pytest.mark.parametrize("lock_point", [0.1, -0.15])
def test_loop_locks_at_the_detector_zero(design, lock_point):
    link = model.lock(shifted(design, lock_point), cycles=1000)
    assert link.phase == pytest.approx(lock_point, abs=2e-3)
    assert link.true_error_ppm() == pytest.approx(0, abs=1)


def test_trim_moves_the_lock_point_by_the_push_charge(design):
    # Code 5 pushes 4% more: 2.5 fC/UI x phase + 0.04 x 40 uA x (1.5 + phase) UI = 0
    push = 0.04 * 40e-6 * UNIT
    expected = -1.5 * push / (2.5e-15 + push)
    assert model.lock(design, trim=5, cycles=1000).phase == pytest.approx(expected, abs=2e-3)
    assert model.lock(design, trim=3, cycles=1000).phase == pytest.approx(1.5 * push / (2.5e-15 - push), abs=2e-3)


def test_bit_by_bit_loop_holds_the_lock_point(design):
    bits = prbs(7, 3000)
    centred = model.lock(design).track(bits)
    link = model.lock(shifted(design, 0.1), cycles=1000)
    late = link.track(bits)
    assert link.phase == pytest.approx(0.1, abs=0.02)
    # sampling 0.1 UI late leaves the later crossing 0.1 UI nearer
    assert late.min() == pytest.approx(centred.min() - 0.1, abs=0.02)


# RING

def test_vctrl_step_gives_the_table_frequency(design):
    for volts, band in ((0.425, 2), (0.20, 6), (0.50, 0)):
        link, _ = held(design, 1, band=band, start=volts)
        assert link.ring_frequency() == pytest.approx(design.ring_hertz[band][design.ring_vctrl.index(volts)], rel=1e-9)
        assert link.wclk_period() == pytest.approx(8 / link.ring_frequency(), rel=1e-12)


def test_ring_between_and_beyond_the_table(design):
    bent = [[3e9, 3.5e9, 3.8e9, 3.95e9, 4.0e9]] * 8
    link = Link(dataclasses.replace(design, ring_hertz=bent))
    link.band = 1
    link.vctrl = 0.3125
    assert 3.5e9 < link.ring_frequency() < 3.8e9
    link.vctrl = 0.55
    slope = 0.05e9 / 0.075
    assert link.ring_frequency() == pytest.approx(4.0e9 + 0.05 * slope, rel=1e-9)


def test_ring_conditions_scale_about_vref(design):
    link = Link(design, Conditions(ring_scale=1.1, ring_gain_scale=2.0))
    link.band, link.vctrl = 3, 0.40
    assert link.ring_frequency() == pytest.approx(1.1 * (3.925e9 + 2.0 * 1.5e9 * 0.05), rel=1e-9)
    assert link.true_error_ppm() == pytest.approx(1e6 * (link.ring_frequency() / 4e9 - 1), rel=1e-9)


# FILTER

@pytest.mark.parametrize("flag, sign", [({"fup": 1}, 1), ({"fdn": 1}, -1)])
def test_pump_moves_the_capacitor_by_current_times_time(design, flag, sign):
    link, seconds = held(design, 1000, mode="fll", **flag)
    assert link.capacitor - design.vref == pytest.approx(sign * 5e-6 * seconds / 45e-12, rel=1e-9)
    assert link.vctrl - link.capacitor == pytest.approx(sign * 5e-6 * 1e3, rel=1e-9)


def test_leakage_moves_vctrl_its_way(design):
    leaking = dataclasses.replace(design, leakage_hold=[2e-9, 0.0, -2e-9])
    link, seconds = held(leaking, 2000, start=0.425)
    assert link.capacitor - 0.425 == pytest.approx(-1e-9 * seconds / 45e-12, rel=0.02)
    link, seconds = held(leaking, 2000, start=0.275)
    assert link.capacitor - 0.275 == pytest.approx(1e-9 * seconds / 45e-12, rel=0.02)
    link, seconds = held(design, 2000, mode="fll", start=0.275)
    assert link.capacitor == 0.275
    forced = Link(design, Conditions(leakage=-3e-9))
    forced.run(2000, "fll", 3, 4)
    assert forced.capacitor - design.vref == pytest.approx(-3e-9 * forced.time / 45e-12, rel=1e-9)


def test_reset_pulls_to_vref_with_the_rc_time_constant(design):
    tau = 25e3 * 45e-12
    link, seconds = held(design, 560, start=0.45, lfrst=1)
    assert link.capacitor - design.vref == pytest.approx(0.1 * math.exp(-seconds / tau), rel=1e-6)
    assert link.capacitor - design.vref == pytest.approx(0.1 / math.e, rel=0.02)


def test_calibration_charge_and_comparator(design):
    link, _ = held(design, 2048, mode="cal")
    expected = 2048 * 8 * design.cal_charge[4] / 45e-12
    assert link.capacitor - design.vref == pytest.approx(expected, rel=0.01)
    assert link.comparator() == 1
    assert Link(design, Conditions(comparator_offset=2 * expected)).run(2048, "cal", 3, 4).comparator() == 0
    low = Link(design).run(2048, "cal", 3, 3)
    assert low.capacitor < design.vref and low.comparator() == 0
    # a push mismatch of +20% leaves code 0 above balance: 1.2 x 1.02 x 33.6 uA x 1.5 > 60 uA
    assert Link(design, Conditions(push_mismatch=0.20)).run(2048, "cal", 3, 0).comparator() == 1
    assert Link(design, Conditions(push_mismatch=0.10)).run(2048, "cal", 3, 0).comparator() == 0


def test_run_rejects_bad_controls(design):
    link = Link(design)
    for arguments in ((1, "track", 3, 4), (1, "pd", 8, 4), (1, "pd", 3, -1), (-1, "pd", 3, 4)):
        with pytest.raises(ValueError):
            link.run(*arguments)
    with pytest.raises(ValueError):
        link.run(1, "fll", 3, 4, fup=2)
    with pytest.raises(ValueError):
        link.run(1, "pd", 3, 4, cup=-1)


# CENTRING AND TEMPERATURE

def test_vfine_and_drift_add_to_the_table(design):
    link = Link(design, Conditions(temperature=-40.0, drift=-229e6 / 145))
    link.band, link.vctrl = 4, 0.35
    assert link.ring_frequency() == pytest.approx(4.225e9, rel=1e-12)
    link.vfine = 0.45
    assert link.ring_frequency() == pytest.approx(4.225e9 + 100e6, rel=1e-12)
    link.vfine, link.temperature = 0.30, 105.0
    assert link.ring_frequency() == pytest.approx(4.225e9 - 50e6 - 229e6, rel=1e-12)


@pytest.mark.parametrize("pulse, sign", [({"cup": 1}, 1), ({"cdn": 1}, -1)])
def test_each_pulse_moves_vfine_one_step(design, pulse, sign):
    link, _ = held(design, 40, **pulse)
    assert link.vfine - design.vref == pytest.approx(sign * 40 * 0.3e-3, rel=1e-9)
    link.run(3, "hold", 3, 4, crst=1)
    assert link.vfine == design.vref
    link.run(5000, "hold", 3, 4, **pulse)
    assert link.vfine == (design.vdd if sign > 0 else 0.0)


def test_temperature_ramp_holds_at_both_ends(design):
    heating = Link(design, Conditions(temperature=-40.0, ramp_start=1e-6, ramp_rate=1e8, ramp_end=105.0))
    assert heating.temperature_at(0.5e-6) == -40.0
    assert heating.temperature_at(1.5e-6) == pytest.approx(10.0, rel=1e-9)
    assert heating.temperature_at(3e-6) == 105.0
    cooling = Link(design, Conditions(temperature=105.0, ramp_start=0.0, ramp_rate=-1e8, ramp_end=-40.0))
    assert cooling.temperature_at(1e-6) == pytest.approx(5.0, rel=1e-9)
    assert cooling.temperature_at(2e-6) == -40.0
    held_link = Link(design, Conditions(temperature=70.0))
    assert held_link.temperature_at(1.0) == 70.0


def test_ramp_moves_the_ring_at_the_drift(design):
    conditions = Conditions(temperature=-40.0, drift=-1e6, ramp_start=0.0, ramp_rate=10e6, ramp_end=105.0)
    link = Link(design, conditions)
    link.run(5000, "hold", 3, 4)
    # the temperature of the last cycle, taken at its start
    assert link.temperature == pytest.approx(-40.0 + 10e6 * (link.time - link.wclk_period()), rel=1e-3)
    assert link.ring_frequency() == pytest.approx(3.925e9 - 1e6 * (link.temperature + 40.0), rel=1e-12)


def test_lock_takes_up_vfine_on_vctrl(design):
    centred = model.lock(design, cycles=1000)
    raised = model.lock(design, cycles=1000, vfine=0.38)
    # 30 mV of VFINE at 1 GHz/V is 30 MHz, which 1.5 GHz/V of VCTRL gives back with 20 mV
    assert centred.vctrl - raised.vctrl == pytest.approx(0.02, rel=1e-3)
    assert raised.true_error_ppm() == pytest.approx(0, abs=1)


def test_fast_detector_loop_follows_the_general_step(design):
    bent = [[3e9, 3.5e9, 3.8e9, 3.95e9, 4.0e9]] + design.ring_hertz[1:]
    blocks = dataclasses.replace(design, ring_hertz=bent,
                                 detector_charge=[charge * (1 + 0.3 * phase) for charge, phase in
                                                  zip(design.detector_charge, design.detector_phase)])
    conditions = Conditions(ring_scale=1.05, ring_gain_scale=0.7, drift=2e6, temperature=30.0, ramp_start=0.0,
                            ramp_rate=1e7, ramp_end=80.0)
    fast, general = Link(blocks, conditions), Link(blocks, conditions)
    for link in (fast, general):
        link.capacitor = link.vctrl = 0.33
        link.phase, link.vfine = 0.23, 0.31
    fast.run(300, "pd", 0, 5)
    general.band, general.trim = 0, 5
    for _ in range(300):
        general.temperature = general.temperature_at(general.time)
        for _ in range(model.RING_PERIODS_PER_WCLK):
            current = model.TRANSITION_DENSITY * 16e9 * general.detector_charge(general.phase)
            general._step(current, 1 / general._ring(0, general.capacitor + current * 1e3))
    assert fast.temperature > 30.0
    for name in ("capacitor", "vctrl", "phase", "time"):
        assert getattr(fast, name) == pytest.approx(getattr(general, name), rel=1e-9, abs=1e-12), name


def test_pchip_slopes_against_known_curves():
    # a straight line keeps its slope, and a peak is flat at its top
    assert model.pchip_slopes([0.0, 1.0, 3.0], [1.0, 3.0, 7.0]) == pytest.approx([2.0, 2.0, 2.0])
    assert model.pchip_slopes([0.0, 1.0, 2.0], [0.0, 1.0, 0.0]) == pytest.approx([2.0, 0.0, -2.0])
    # interior: weighted harmonic mean of secants 2 and 0.5 over widths 1 and 2
    slopes = model.pchip_slopes([0.0, 1.0, 3.0, 4.0], [0.0, 2.0, 3.0, 5.0])
    assert slopes[1] == pytest.approx(9 / (5 / 2 + 4 / 0.5))


# EYE AND ERROR RATE

def crossings(times):
    times = numpy.array(times)
    return model.Pattern(times, 0.5, 0, times.size, numpy.ones(times.size, bool), numpy.zeros(times.size))


def test_margin_is_to_the_nearer_crossing():
    # the later crossing nearer, then the earlier one
    assert model.margins_at(crossings([0.0, 0.8, 2.0]), [0], [0.0], 0.05, 0.05) == pytest.approx([0.25])
    assert model.margins_at(crossings([-1.0, 0.2, 1.0]), [0], [0.0], 0.05, 0.05) == pytest.approx([0.25])
    assert model.margins_at(crossings([0.0, 1.0, 2.0]), [0, 1], [0.2, -0.1], 0.0, 0.0) == pytest.approx([0.3, 0.4])
    with pytest.raises(MeasurementError):
        model.margins_at(crossings([0.0, 1.0]), [1], [0.0], 0.05, 0.05)


@pytest.mark.parametrize("setup, hold, margin", [(0.1, 0.3, 0.1), (0.3, 0.1, 0.3)])
def test_margin_takes_setup_before_and_hold_after(setup, hold, margin):
    # sampled 0.6 UI after the crossing before and 0.4 UI ahead of the crossing after
    assert model.margins_at(crossings([0.0, 1.0, 2.0]), [0], [0.1], setup, hold) == pytest.approx([margin])


def test_negative_hold_keeps_a_bit_past_the_crossing_after():
    # The edge lies 0.05 UI past the crossing after, and the latch decides 0.06 UI before its edge.
    assert model.margins_at(crossings([0.0, 1.0, 2.0]), [0], [0.55], 0.07, -0.06) == pytest.approx([0.01])
    assert model.margins_at(crossings([0.0, 1.0, 2.0]), [0], [0.55], 0.07, -0.04) == pytest.approx([-0.01])
    # A negative setup lets the edge come before the crossing before.
    assert model.margins_at(crossings([0.0, 1.0, 2.0]), [1], [-0.55], -0.06, 0.07) == pytest.approx([0.01])


def test_bit_n_is_sampled_by_latch_n_modulo_four(design):
    blocks = dataclasses.replace(design, latch_phase=[0.1, -0.1, 0.02, -0.02])
    found = model.sampling_phases(blocks, [0, 1, 2, 3, 4, 9, 14, 19], [0.0, 0.0, 0.0, 0.0, 0.5, 0.5, 0.5, 0.5])
    assert found == pytest.approx([0.1, -0.1, 0.02, -0.02, 0.6, 0.4, 0.52, 0.48])


def test_late_latch_moves_the_bathtub_early(design):
    blocks = clean_pulse(design)
    late = dataclasses.replace(blocks, latch_phase=[0.1] * 4)
    phases = [-0.34, 0.24, 0.34]
    # Every edge 0.1 UI late moves the bathtub 0.1 UI early.
    assert model.bathtub(late, phases, bits=2048) == pytest.approx(
        model.bathtub(blocks, [phase + 0.1 for phase in phases], bits=2048), rel=1e-9)
    # One late latch of four gives a quarter of the bits its rate, near the late edge.
    one = dataclasses.replace(blocks, latch_phase=[0.1, 0.0, 0.0, 0.0])
    edge = model.bathtub(one, [0.34], bits=2048)[0]
    assert model.bathtub(blocks, [0.44], bits=2048)[0] / 8 < edge < model.bathtub(blocks, [0.44], bits=2048)[0] / 2


def test_error_rate_against_a_known_gaussian_tail():
    assert model.error_rate([TAIL * 0.01] * 10, 0.01) == pytest.approx(1e-12, rel=0.01)
    assert model.error_rate([0.05, 0.10], 0.01) == pytest.approx((2.8665e-7 + 7.62e-24) / 2, rel=1e-3)
    assert model.error_rate([0.05], 0.02) == pytest.approx(6.2097e-3, rel=1e-3)
    assert model.error_rate([-0.01], 0.01) == pytest.approx(0.8413, rel=1e-3)


@pytest.mark.parametrize("margins, sigma", [([], 0.01), ([0.1, math.nan], 0.01), ([0.1], 0.0), ([[0.1]], 0.01)])
def test_error_rate_of_garbled_input_fails(margins, sigma):
    with pytest.raises(ValueError):
        model.error_rate(margins, sigma)


def transitions(bits):
    """Fraction of the statistical eye's PRBS31 bits that differ from the bit before."""
    pattern = prbs(31, bits, model.STAT_SEED)
    return numpy.mean(pattern[1:] != pattern[:-1])


def test_eye_without_isi(design):
    blocks = clean_pulse(design)
    assert model.eye_width_ui(blocks) == pytest.approx(1.0, abs=1e-3)

    # Half the bits cross at each edge, so the rate there is half the Gaussian tail.
    tail = -ndtri(1e-12 / transitions(2048))
    assert model.stat_eye_width_ui(blocks, bits=2048) == pytest.approx(1 - 0.10 - 2 * tail * 0.01, abs=1e-3)
    wide = dataclasses.replace(blocks, latch_setup=0.1, latch_hold=0.1)
    assert model.stat_eye_width_ui(wide, bits=2048) == pytest.approx(1 - 0.20 - 2 * tail * 0.01, abs=1e-3)
    rough = Conditions(random_jitter=0.02)
    assert model.stat_eye_width_ui(blocks, rough, bits=2048) == pytest.approx(1 - 0.10 - 4 * tail * 0.01, abs=1e-3)


def test_bathtub_of_an_eye_without_isi(design):
    blocks = clean_pulse(design)
    edge = 0.5 - 0.05 - 0.06
    rates = model.bathtub(blocks, [-edge, 0.0, edge], bits=2048)
    # the nearer crossing lies 0.06 UI, six sigma, away at both ends, for the bits that cross there
    assert rates[0] == pytest.approx(transitions(2048) * 9.866e-10, rel=0.02)
    assert rates[2] == pytest.approx(transitions(2048) * 9.866e-10, rel=0.02)
    assert rates[1] < 1e-30


# BUFFER

def test_buffer_pole_settles_a_step_with_its_time_constant():
    step = 0.1e-12
    time = numpy.arange(2000) * step
    pad = numpy.where(time >= 10e-12, 0.1, 0.0)
    output = model.buffer_waveform(pad, step, [-1.0, 1.0], [-2.0, 2.0], 20e9)
    tau = 1 / (2 * math.pi * 20e9)
    later = time >= 10e-12
    assert output[~later] == pytest.approx(0.0, abs=1e-12)
    assert output[later] == pytest.approx(0.2 * (1 - numpy.exp(-(time[later] - 10e-12 + step) / tau)), abs=2e-4)


def test_buffer_compresses_before_its_pole():
    # A 1 V pulse of 10 ps through a curve that limits at 0.3 V, then a pole of 8 ps: the pole
    # sees the limited level, so the peak is 0.3 (1 - exp(-10/8)), not the limit itself.
    step = 0.1e-12
    time = numpy.arange(1000) * step
    pad = numpy.where((time >= 10e-12) & (time < 20e-12), 1.0, 0.0)
    hertz = 1 / (2 * math.pi * 8e-12)
    output = model.buffer_waveform(pad, step, [-1.0, -0.1, 0.1, 1.0], [-0.3, -0.3, 0.3, 0.3], hertz)
    assert output.max() == pytest.approx(0.3 * (1 - math.exp(-10 / 8)), rel=0.01)
    assert output[0] == pytest.approx(0.0, abs=1e-12)
    falling = model.buffer_waveform(-pad, step, [-1.0, -0.1, 0.1, 1.0], [-0.3, -0.3, 0.3, 0.3], hertz)
    assert falling == pytest.approx(-output, abs=1e-12)


def test_coupled_pulse_continues_along_the_coupling(design):
    # A response that ends on a flat tail of -1 mV falls by e every coupling time constant after it.
    step = UNIT / model.SAMPLES_PER_UNIT
    blocks = dataclasses.replace(design, pulse_step=step, pad_response=[0.1] * 32 + [-1e-3] * 64)
    pulse = model.coupled_pulse(blocks, step)
    # the measured response ends at sample 94, and the tail goes on from there
    assert pulse[:95] == pytest.approx(blocks.pad_response[:95])
    later = 94 + int(round(model.COUPLING_SECONDS / step))
    assert pulse[later] == pytest.approx(-1e-3 / math.e, rel=1e-3)
    assert pulse.size * step == pytest.approx(94 * step + model.TAIL_SPANS * model.COUPLING_SECONDS, abs=step)


def test_buffer_delay_moves_the_waveform_later(design):
    bits = prbs(7, 40)
    time, value = model.pattern_waveform(design, bits, UNIT)
    later_time, later_value = model.pattern_waveform(dataclasses.replace(design, buffer_delay=1.5e-12), bits, UNIT)
    assert later_time - time == pytest.approx(numpy.full(time.size, 1.5e-12))
    assert later_value == pytest.approx(value)


def test_pattern_is_the_pad_superposition_through_the_buffer(design):
    blocks = linear(clean_pulse(design), gain=3.0)
    bits = [1, 0, 1, 1, 0, 0, 0, 1] * 4
    time, value = model.pattern_waveform(blocks, bits, UNIT)
    # Inside a bit the pad holds its plateau of (bit - 1/2) x 0.2 V, three times larger at the buffer.
    centres = ((numpy.arange(len(bits) - 4) + 3.3 + 0.6) * UNIT / (UNIT / model.SAMPLES_PER_UNIT)).astype(int)
    assert value[centres] == pytest.approx(3.0 * 0.2 * (numpy.array(bits[:-4]) - 0.5), abs=1e-6)
    # A limiting curve keeps the crossings of the pad but clamps the levels.
    limited = dataclasses.replace(blocks, buffer_input=[-1.0, -0.05, 0.05, 1.0], buffer_output=[-0.2, -0.2, 0.2, 0.2])
    assert model.pattern_waveform(limited, bits, UNIT)[1][centres] == pytest.approx(0.4 * (numpy.array(bits[:-4]) - 0.5), abs=1e-6)


def test_buffer_curve_leaves_the_crossings_without_a_pole(design):
    # Crossings of an odd curve are those of the pad, so the eye does not depend on the curve.
    fast = dataclasses.replace(design, buffer_hertz=1e15)
    assert model.eye_width_ui(fast) == pytest.approx(model.eye_width_ui(linear(fast)), abs=1e-3)
    # A slower pole closes the eye.
    slow = dataclasses.replace(design, buffer_hertz=8e9)
    assert model.eye_width_ui(slow) < model.eye_width_ui(design) - 0.05


def test_buffer_that_never_crosses_has_no_eye(design):
    # The buffer's output held 0.5 V to one side of the latch's offset: no crossing, no lock.
    shifted = dataclasses.replace(design, buffer_output=[value - 0.5 for value in design.buffer_output])
    assert model.front_end_open(design)
    assert not model.front_end_open(shifted)
    assert model.eye_width_ui(shifted) == 0.0
    with pytest.raises(waveform.ClosedEye):
        model.lock(shifted, Conditions()).track(prbs(7, 512))


def test_channel_closes_the_eye(design):
    assert 0.6 < model.eye_width_ui(design) < 0.9
    assert model.stat_eye_width_ui(design, bits=4096) < model.eye_width_ui(design) - 0.2


def test_jitter_tolerance_falls_past_the_loop_bandwidth(design):
    link = model.lock(design)
    slow = model.jitter_tolerance(design, 5e6, steps=4, locked=link)
    fast = model.jitter_tolerance(design, 50e6, steps=4, locked=link)
    assert slow > 2 * fast
    assert 0.35 < fast < 1.0


def test_loop_error_transfer_is_that_of_the_type_two_loop(design):
    # 20 uA/UI, 1.5 GHz/V and 4 bits a ring period through 1 kohm and 45 pF
    gain = 4 * 1.5e9 * 20e-6
    natural = math.sqrt(gain / 45e-12)
    quiet = Conditions(random_jitter=0.0)
    locked = model.lock(clean_pulse(design), quiet)
    for frequency in (5e6, 20e6):
        s = 2j * math.pi * frequency
        error = abs(s * s / (s * s + gain * 1e3 * s + natural ** 2))
        link = copy.copy(locked)
        link.conditions = dataclasses.replace(quiet, sinusoidal_amplitude=0.2, sinusoidal_frequency=frequency)
        settle, measure = model.jitter_bits(frequency)
        margins = link.track(prbs(7, settle + measure + 60), settle)
        # Without ISI the least margin is 0.45 UI less the peak tracking error.
        assert 0.45 - margins.min() == pytest.approx(0.1 * error, rel=0.05)


def test_track_without_crossings_fails(design):
    link = model.lock(design)
    with pytest.raises(MeasurementError):
        link.track(numpy.zeros(500, dtype=int))
    with pytest.raises(MeasurementError):
        link.track(prbs(7, 30))


def test_loop_figures_of_the_design(design):
    detector, ring, bandwidth, damping = model.loop_figures(model.lock(design))
    assert detector == pytest.approx(20e-6, rel=1e-3)
    assert ring == pytest.approx(1.5e9, rel=1e-3)
    assert bandwidth == pytest.approx(4 * 1.5e9 * 20e-6 * 1e3 / (2 * math.pi), rel=1e-3)
    assert damping == pytest.approx(0.5 * 1e3 * math.sqrt(4 * 1.5e9 * 20e-6 * 45e-12), rel=1e-3)


# BLOCK FIGURES

def test_blocks_round_trip_through_json(design):
    assert Blocks.from_json(design.to_json()) == design
    arrays = dataclasses.replace(design, ring_hertz=numpy.array(design.ring_hertz), push_amperes=numpy.array(design.push_amperes))
    assert Blocks.from_json(arrays.to_json()) == design


@pytest.mark.parametrize("change", [
    lambda data: data.pop("filter_farads"),
    lambda data: data.pop("fine_gain"),
    lambda data: data.update(fine_gain=-1e9),
    lambda data: data.update(fine_step=0.0),
    lambda data: data.update(ring_hertz=data["ring_hertz"][:7]),
    lambda data: data.update(ring_hertz=[row[:4] for row in data["ring_hertz"]]),
    lambda data: data.update(push_amperes=data["push_amperes"][:6]),
    lambda data: data.update(ring_vctrl=data["ring_vctrl"][::-1]),
    lambda data: data.update(detector_charge=data["detector_charge"][:-1]),
    lambda data: data.update(leakage_hold=[0.0, "none", 0.0]),
    lambda data: data.update(vref=None),
    lambda data: data.update(spare=1.0),
    lambda data: data.pop("buffer_hertz"),
    lambda data: data.update(buffer_hertz=0.0),
    lambda data: data.update(buffer_input=data["buffer_input"][::-1]),
    lambda data: data.update(buffer_input=[value + 1.0 for value in data["buffer_input"]]),
    lambda data: data.update(buffer_output=data["buffer_output"][:-1]),
    lambda data: data.update(pad_response=[0.1]),
    lambda data: data.update(pad_response=[0.0, math.nan, 0.1]),
    lambda data: data.pop("latch_setup"),
    lambda data: data.pop("buffer_delay"),
    lambda data: data.update(buffer_delay=math.nan),
    lambda data: data.update(latch_hold=math.nan),
    lambda data: data.update(latch_setup=-0.1, latch_hold=0.05),
    lambda data: data.update(latch_phase=[0.0, 0.0, 0.0]),
    lambda data: data.update(latch_phase=[0.0, 0.0, math.inf, 0.0]),
    lambda data: data.update(latch_aperture=0.1),
])
def test_garbled_blocks_fail(design, change):
    data = json.loads(design.to_json())
    change(data)
    with pytest.raises(BlocksError):
        Blocks.from_json(json.dumps(data))


def test_blocks_that_are_not_json_fail():
    with pytest.raises(BlocksError):
        Blocks.from_json("{ring_vctrl: [0.2")
    with pytest.raises(BlocksError):
        Blocks.from_json("[1, 2]")


# PLOTS

def test_plots_are_small_pngs(design, tmp_path):
    link = model.lock(design, cycles=20)
    for state, error in (("RESET", None), ("FLL", 300), (None, -2), ("TRACK", 0)):
        link.run(100, "pd", 3, 4)
        link.record(state, error)
    plots.training_plot(link.trace, tmp_path / "training.png", "Training")
    plots.bathtub_plot([-0.4, 0.0, 0.4], [1e-3, 1e-20, 1e-3], tmp_path / "bathtub.png", "Bathtub")
    plots.jitter_tolerance_plot([1e6, 20e6, 100e6], [30, 0.7, 0.5], tmp_path / "tolerance.png", "Tolerance")
    for name in ("training", "bathtub", "tolerance"):
        path = tmp_path / f"{name}.png"
        assert path.read_bytes()[:4] == b"\x89PNG" and path.stat().st_size < 60e3
