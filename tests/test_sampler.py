import dataclasses
import math

import numpy
import pytest

from caulix import model, sampler, spice
from caulix.model import Blocks
from caulix.sampler import Sampler
from caulix.waveform import ClosedEye, MeasurementError

UNIT = sampler.UNIT
PERIOD = 4 * UNIT
FIRST = sampler.FIRST_EDGE


def clock(time, first_fall):
    """A differential 4 GHz clock, P less N, balanced until a quarter period before it first falls
    through zero at first_fall, as the stand-in starts."""
    return numpy.where(time >= first_fall - PERIOD / 4, -0.3 * numpy.sin(2 * numpy.pi * (time - first_fall) / PERIOD), 0.0)


def stand_in(time):
    """The C0 and C90 EMFs of the ring stand-in."""
    return [clock(time, FIRST), clock(time, FIRST + UNIT)]


def timing(**changed):
    values = dict(setup=0.07, hold=-0.06, phases=[0.0] * 4, delay=7e-12, period=PERIOD, first_edge=FIRST,
                  decisions=64, buffer_delay=0.0)
    return Sampler(**(values | changed))


# CROSSINGS AND CLOCK EDGES

def test_crossings_know_their_direction():
    time = numpy.arange(0, 1e-9, 0.5e-12)
    omega = 2 * numpy.pi * 4e9
    found, rising = sampler.directed_crossings(time, numpy.sin(omega * time + 0.3), 0.5)
    assert found[:2] == pytest.approx([(math.asin(0.5) - 0.3) / omega, (math.pi - math.asin(0.5) - 0.3) / omega], abs=0.01e-12)
    assert list(rising[:4]) == [True, False, True, False]


def test_latches_close_on_their_own_edges():
    time = numpy.arange(0, 1.2e-9, 0.25e-12)
    pins = [clock(time, 100e-12), clock(time, 100e-12 + UNIT)]
    for latch in range(4):
        edges = sampler.closing_edges(time, pins, latch)
        assert edges[:3] == pytest.approx(100e-12 + latch * UNIT + PERIOD * numpy.arange(3), abs=0.01e-12)


def test_stand_in_timing_and_its_quarters():
    time = numpy.arange(0, 3e-9, 0.25e-12)
    period, first = sampler.stand_in_timing(time, stand_in(time))
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert first == pytest.approx(FIRST, abs=0.01e-12)
    with pytest.raises(MeasurementError):
        sampler.stand_in_timing(time, [clock(time, FIRST), clock(time, FIRST + UNIT + 5e-12)])


@pytest.mark.parametrize("inphase, quadrature", [(7e-12, 9e-12), (9e-12, 7e-12)])
def test_clock_delays_and_phase_offsets(inphase, quadrature):
    time = numpy.arange(0, 3e-9, 0.25e-12)
    pins = [clock(time, FIRST + inphase), clock(time, FIRST + UNIT + quadrature)]
    delays = sampler.clock_delays(time, pins, stand_in(time), 0.5e-9)
    assert delays == pytest.approx([inphase, quadrature, inphase, quadrature], abs=0.01e-12)
    # the later pair's latches sample late, positive
    step = (quadrature - inphase) / 2 / UNIT
    assert sampler.phase_offsets(delays) == pytest.approx([-step, step, -step, step], abs=1e-6)


def test_clock_delay_that_wanders_fails():
    time = numpy.arange(0, 3e-9, 0.25e-12)
    pins = [clock(time, FIRST + 7e-12 + 5e-12 * time / 3e-9), clock(time, FIRST + UNIT + 7e-12)]
    with pytest.raises(MeasurementError):
        sampler.clock_delays(time, pins, stand_in(time), 0.5e-9)
    with pytest.raises(MeasurementError):
        sampler.phase_offsets([1e-12, 2e-12, math.nan, 0.0])


def test_decisions_are_read_in_the_hold_phase():
    time = numpy.arange(0, 1e-9, 1e-12)
    output = numpy.where(time < 500e-12, 0.4, -0.4)
    assert list(sampler.decisions(time, output, [300e-12, 450e-12, 500e-12])) == [1, 0, 0]
    with pytest.raises(MeasurementError):
        sampler.decisions(time, output, [950e-12])


# SETUP AND HOLD

def test_offsets_from_the_nearest_crossing():
    time = numpy.arange(0, 1e-9, 0.5e-12)
    data = numpy.where((time > 200e-12) & (time < 400e-12), 0.1, -0.1)
    offsets, took = sampler.crossing_offsets(time, data, [210e-12, 190e-12, 390e-12, 420e-12], [1, 1, 1, 1])
    assert offsets == pytest.approx(numpy.array([10e-12, -10e-12, -10e-12, 20e-12]) / UNIT, abs=0.02)
    # rising at 200 ps, falling at 400 ps: a 1 takes the new level only after the rising one
    assert list(took) == [True, True, False, False]
    with pytest.raises(MeasurementError):
        sampler.crossing_offsets(time, numpy.full_like(time, 0.1), [210e-12], [1])


def latch(offsets, thresholds):
    """Decisions of a latch that takes the new level past a threshold that depends on the pattern."""
    return offsets > numpy.resize(thresholds, offsets.size)


@pytest.mark.parametrize("thresholds", [(0.058, 0.077), (0.077, 0.058)])
def test_setup_and_hold_of_a_latch_that_decides_early(thresholds):
    offsets = numpy.arange(-0.3, 0.3, 0.002)
    setup, hold = sampler.setup_and_hold(offsets, latch(offsets, thresholds))
    assert setup == pytest.approx(0.077, abs=0.002)
    assert hold == pytest.approx(-0.058, abs=0.002)


def test_setup_and_hold_of_a_latch_that_decides_late():
    offsets = numpy.arange(-0.3, 0.3, 0.002)[::-1]
    setup, hold = sampler.setup_and_hold(offsets, latch(offsets, (-0.03, 0.01, -0.05)))
    assert setup == pytest.approx(0.01, abs=0.002)
    assert hold == pytest.approx(0.05, abs=0.002)
    assert setup + hold == pytest.approx(0.06, abs=0.003)


@pytest.mark.parametrize("offsets, took", [
    ([0.1, 0.2], [1, 1]),
    ([0.1, 0.2], [0, 0]),
    ([0.3, 0.1, 0.2], [0, 1, 1]),
    ([0.1, math.nan, 0.2], [0, 1, 1]),
    ([0.1, 0.2], [0, 2]),
    ([0.1, 0.2, 0.3], [0, 1]),
])
def test_setup_and_hold_need_decisions_on_both_sides(offsets, took):
    with pytest.raises(MeasurementError):
        sampler.setup_and_hold(offsets, took)


def sampler_file(path, data_level=None):
    """A wrdata file of the sampler deck: the stand-in, clock pins 7 ps later, pads toggling every UI,
    and the buffer's output the pads' shifted down by data_level, or the pads' doubled where None."""
    time = numpy.arange(0, 2e-9, 0.5e-12)
    pad = 0.1 * numpy.sin(numpy.pi * time / UNIT)
    data = 2 * pad if data_level is None else numpy.full_like(time, data_level) + 0.1 * numpy.sin(numpy.pi * time / (8 * UNIT))
    pins = [clock(time, FIRST + 7e-12), clock(time, FIRST + UNIT + 7e-12)]
    outputs = [numpy.full_like(time, -0.4)] * 4
    columns = [data, pad, *pins, *stand_in(time), *outputs]
    numpy.savetxt(path, numpy.column_stack([value for column in columns for value in (time, column)]))


def design_front():
    design = Blocks.design()
    return sampler.front_figures(design.pad_response, design.pulse_step, design.buffer_input, design.buffer_output,
                         design.buffer_hertz, 0.0)


@pytest.mark.parametrize("data_level", [-0.2, -0.09])
def test_buffer_that_does_not_carry_the_pattern_gives_no_window(tmp_path, data_level):
    # held below the offset, or poking above it once every eight UI only
    sampler_file(tmp_path / "closed.txt", data_level=data_level)
    plan = sampler.sweep(sampler.COARSE_PATTERN, *sampler.COARSE_SWEEP, sampler.COARSE_BITS)
    found = sampler.sampler_figures([(tmp_path / "closed.txt", plan)], design_front())
    assert found.closed and found.setup == 0.5 and found.hold == 0.5
    assert found.delay == pytest.approx(7e-12, abs=0.01e-12)
    assert found.period == pytest.approx(PERIOD, rel=1e-6)
    assert sampler.closed(sampler.read(tmp_path / "closed.txt"), 0.0)


def test_sampler_run_that_cannot_give_figures_fails(tmp_path):
    plan = sampler.sweep(sampler.COARSE_PATTERN, *sampler.COARSE_SWEEP, sampler.COARSE_BITS)
    # a latch that never takes new data, pads without the pattern, a garbled file and none
    sampler_file(tmp_path / "stuck.txt")
    with pytest.raises(MeasurementError):
        sampler.sampler_figures([(tmp_path / "stuck.txt", plan)], design_front())
    sampler_file(tmp_path / "quiet.txt", data_level=-0.2)
    run = sampler.read(tmp_path / "quiet.txt")
    with pytest.raises(MeasurementError):
        sampler.closed(dataclasses.replace(run, pad=numpy.full_like(run.time, 0.1)), 0.0)
    (tmp_path / "garbled.txt").write_text("0 1 2\n1 2 3\n")
    with pytest.raises((MeasurementError, spice.SimulationError)):
        sampler.sampler_figures([(tmp_path / "garbled.txt", plan)], design_front())
    with pytest.raises((OSError, spice.SimulationError)):
        sampler.sampler_figures([(tmp_path / "missing.txt", plan)], design_front())


def test_sweep_slides_the_data_later():
    plan = sampler.sweep(sampler.COARSE_PATTERN, 0.2, -0.05, 50)
    assert plan.unit == pytest.approx(UNIT * 1.005)
    assert 0 <= plan.delay < plan.unit
    assert plan.bits[:19] == list(sampler.COARSE_PATTERN) + list(sampler.COARSE_PATTERN[:4])
    with pytest.raises(MeasurementError):
        sampler.sweep(sampler.COARSE_PATTERN, -0.05, 0.2, 50)


def delayed_run(plan, front, delay, level=0.0):
    """A run whose buffer output is the model's for the plan's bits, later by delay."""
    time, value = model.pattern_waveform(sampler.sent_every(front, plan.unit), plan.bits, plan.unit)
    time = time + plan.delay + delay
    return sampler.Run(time, value - level, value, [], [], [])


@pytest.mark.parametrize("delay", [0.4e-12, -0.3e-12])
def test_buffer_delay_against_the_model(delay):
    front = design_front()
    plan = sampler.sweep(sampler.COARSE_PATTERN, 0.2, -0.05, 40)
    found = sampler.buffer_delays(delayed_run(plan, front, delay), plan, front)
    assert found == pytest.approx(numpy.full(found.size, delay), abs=0.02e-12)
    with pytest.raises(MeasurementError):
        sampler.buffer_delays(delayed_run(plan, front, 0.3 * UNIT), plan, front)


def test_crossing_delay_after_long_runs():
    front = design_front()
    plan = sampler.sweep(sampler.COARSE_PATTERN, 0.2, -0.05, 40)
    run = delayed_run(plan, front, 0.0)
    every = sampler.crossing_delay(run, plan, 0.0)
    long = sampler.crossing_delay(run, plan, 0.0, 7)
    # the design channel takes about 170 ps, and a transition after seven bits crosses latest
    assert 0.1e-9 < every < 0.25e-9
    assert long > every
    with pytest.raises(MeasurementError):
        sampler.crossing_delay(run, plan, 0.0, 9)


# SLIDING RUN

def trapezoid(step, width, edge=10e-12, delay=20e-12, span=400e-12):
    time = numpy.arange(0, span, step) - delay
    return numpy.clip(numpy.minimum(time / edge, (width + edge - time) / edge), 0, 1)


@pytest.mark.parametrize("new_width", [UNIT * 1.01, UNIT * 0.9])
def test_widened_pulse_is_the_pulse_of_the_new_width(new_width):
    step = 0.25e-12
    found = sampler.widened(trapezoid(step, UNIT), step, UNIT, new_width)
    assert found == pytest.approx(trapezoid(step, new_width), abs=1e-9)
    with pytest.raises(MeasurementError):
        sampler.widened([0.1], step, UNIT, new_width)


def test_circular_phase_wraps():
    phase = sampler.circular_phase(numpy.array([0.95, 1.05, 2.97, 3.03]) * UNIT, UNIT)
    assert min(phase, 1 - phase) == pytest.approx(0.0, abs=1e-9)
    assert sampler.circular_phase(numpy.array([0.2, 1.3, 2.25]) * UNIT, UNIT) == pytest.approx(0.25, abs=1e-3)


def test_edge_time_of_each_latch():
    found = [sampler.edge_time(timing(phases=[0.1, 0.0, -0.1, 0.0]), decision) for decision in (0, 2, 5)]
    assert found == pytest.approx([FIRST + 7e-12 + 0.1 * UNIT, FIRST + 2 * UNIT + 7e-12 - 0.1 * UNIT,
                                   FIRST + PERIOD + UNIT + 7e-12], abs=1e-18)


def test_first_errors_nearest_the_centre():
    phases = numpy.linspace(0.6, -0.6, 13)
    errors = numpy.abs(phases) > 0.35
    errors[0] = False
    assert sampler.first_errors(phases, errors) == pytest.approx((-0.4, 0.4))
    lopsided = phases > 0.15
    with pytest.raises(MeasurementError):
        sampler.first_errors(phases, lopsided)
    with pytest.raises(MeasurementError):
        sampler.first_errors([0.1, -0.1], [True, True])
    with pytest.raises(MeasurementError):
        sampler.first_errors([0.1, math.nan], [True, True])


@pytest.mark.parametrize("early, late, difference", [(0.03, -0.01, 0.03), (-0.01, 0.04, 0.04)])
def test_difference_takes_the_worse_edge(early, late, difference):
    found = sampler.Comparison(-0.4, 0.4, -0.4 + early, 0.4 + late, 10, 10, 0, 144, 0.0, 0.0)
    assert found.difference() == pytest.approx(difference)


@pytest.fixture(scope="module")
def clean():
    """Design blocks whose pad response has no ISI, so every crossing lies at one phase."""
    blocks = Blocks.design()
    step = UNIT / 50
    time = numpy.arange(0, 20 * UNIT, step) / UNIT - 3.3
    pulse = 0.2 * numpy.clip(numpy.minimum(time / 0.2, (1.2 - time) / 0.2), 0, 1)
    return dataclasses.replace(blocks, pulse_step=step, pad_response=list(pulse), buffer_hertz=1e15)


@pytest.mark.parametrize("setup, hold", [(0.07, -0.06), (0.02, 0.12)])
def test_model_window_is_the_bit_less_setup_and_hold(clean, setup, hold):
    blocks = dataclasses.replace(clean, latch_setup=setup, latch_hold=hold)
    plan = sampler.slide_plan(blocks, timing(setup=setup, hold=hold))
    compared, phases = sampler.slide_phases(plan, timing(setup=setup, hold=hold))
    assert phases[0] == pytest.approx(0.6, abs=0.02) and phases[-1] == pytest.approx(-0.6, abs=0.02)
    assert compared.size == sampler.SLIDE_BITS
    early, late = sampler.first_errors(phases, sampler.model_errors(blocks, plan, timing(setup=setup, hold=hold)))
    half = (1 - setup - hold) / 2
    # No error inside the window about the predicted centre, and the first ones just outside it,
    # where a decision whose neighbouring bit differs first comes.
    assert -half - 0.05 < early < -half + 0.002
    assert half - 0.002 < late < half + 0.05


def test_late_latch_slides_its_own_decisions_late(clean):
    plan = sampler.slide_plan(clean, timing())
    compared, centred = sampler.slide_phases(plan, timing())
    _, moved = sampler.slide_phases(plan, timing(phases=[0.1, 0.0, 0.0, 0.0]))
    # only latch 0's decisions, every fourth, sample 0.1 UI later
    assert moved - centred == pytest.approx(numpy.where(compared % 4 == 0, 0.1 * UNIT / plan.unit, 0.0), abs=1e-9)


def test_closed_model_has_no_centre(clean):
    shifted = dataclasses.replace(clean, buffer_output=[value - 0.5 for value in clean.buffer_output])
    with pytest.raises(ClosedEye):
        sampler.slide_plan(shifted, timing())


def sliding_run(plan, found, flipped=(), moved=0.0):
    """A sliding run whose latches decide the bits sent, but for the flipped decisions, with the
    pins' closing edges where the sampler deck predicts them, CKI moved by `moved`."""
    time = numpy.arange(0, plan.stop, 0.5e-12)
    pins = [clock(time, FIRST + found.delay + moved), clock(time, FIRST + UNIT + found.delay)]
    outputs = []
    for latch in range(4):
        edges = sampler.closing_edges(time, pins, latch)
        values = []
        for edge in edges:
            decision = int(round((edge - FIRST - found.delay) / UNIT))
            bit = plan.bits[decision - plan.shift] if decision >= plan.shift else 0
            values.append(bit ^ (decision in flipped))
        held = numpy.searchsorted(edges, time, side="right") - 1
        outputs.append(numpy.where(held >= 0, 0.8 * numpy.take(values, numpy.maximum(held, 0)) - 0.4, -0.4))
    return sampler.Run(time, numpy.zeros_like(time), numpy.zeros_like(time), pins, stand_in(time), outputs)


def test_transistor_errors_against_the_bits_sent(clean):
    found = timing()
    plan = sampler.slide_plan(clean, found)
    flipped = (plan.first, plan.first + 5, plan.first + 70)
    errors, worst = sampler.transistor_errors(sliding_run(plan, found, flipped), plan, found)
    assert list(numpy.nonzero(errors)[0]) == [0, 5, 70]
    assert worst < 0.05e-12
    _, worst = sampler.transistor_errors(sliding_run(plan, found, moved=1e-12), plan, found)
    assert worst == pytest.approx(1e-12, abs=0.05e-12)
    with pytest.raises(MeasurementError):
        sampler.transistor_errors(sliding_run(plan, found, moved=10e-12), plan, found)
    short = dataclasses.replace(plan, count=plan.count + 40)
    with pytest.raises(MeasurementError):
        sampler.transistor_errors(sliding_run(plan, found), short, found)
