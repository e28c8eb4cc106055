"""Named cases of rx_logic with the link model on the design values."""

import dataclasses
import random

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from caulix.model import ERR_WIDTH, FINE_RANGE, Blocks, Conditions, Link
from caulix.prbs import prbs
from harness import FIELDS, FLAGS, STATES, Harness, load_blocks, place, save_figures, state_name

TARGET_HERTZ = 4.0e9
COUNT_BOUND_WCLK = 32768           # a count that runs this long reports REF_LOST
ACQUISITION_LIMIT = 1.5e-3         # s, well past the sum of every state's time-out
HANDOVER_PPM = 400
MISMATCH_LIMIT = 0.05
CASE_TIMEOUT_MS = 6

RESIDUALS_MHZ = (-150, -80, 0, 80, 150)
GAINS = {"least": 0.47e9, "nominal": 1.5e9, "greatest": 3.58e9}
HANDOVER_PPMS = (350, 380, 410, 440, 480, -350, -410, -480)
HANDOVER_CI_PPMS = (350, 410, 480, -410)

CASES = []                         # the whole grid
CI_CASES = []                      # the cases the logic bench runs in CI


def case(name, body, ci=True, **arguments):
    """Register body(dut, name, **arguments) as the cocotb test `name`."""
    async def run(dut):
        await body(dut, name, **arguments)
    run.__name__ = run.__qualname__ = name
    globals()[name] = cocotb.test(name=name, timeout_time=CASE_TIMEOUT_MS, timeout_unit="ms")(run)
    CASES.append(name)
    if ci:
        CI_CASES.append(name)


# MODEL SET-UP
def band_hertz(blocks, band, conditions=None, vctrl=None):
    link = Link(blocks, conditions)
    link.band = band
    link.vctrl = blocks.vref if vctrl is None else vctrl
    return link.ring_frequency()


def local_gain(blocks, band, conditions):
    """Tuning slope (Hz/V) of a band about VREF under the conditions."""
    step = 1e-3
    return (band_hertz(blocks, band, conditions, blocks.vref + step)
            - band_hertz(blocks, band, conditions, blocks.vref - step)) / (2 * step)


def placed(blocks, band, residual_hertz, gain=None, **changes):
    """Conditions that put 4 GHz in `band`, residual_hertz above its frequency at VREF, at a local gain."""
    scale = (TARGET_HERTZ - residual_hertz) / band_hertz(blocks, band)
    conditions = Conditions(ring_scale=scale, **changes)
    if gain is not None:
        conditions = dataclasses.replace(conditions, ring_gain_scale=gain / local_gain(blocks, band, conditions))
    return conditions


def mismatch(blocks, conditions, trim):
    """UP/DN charge mismatch at lock for a trim code: ERR charge of 1.5 UI against REF charge of 1 UI."""
    push = blocks.push_amperes[trim] * (1 + conditions.push_mismatch)
    return push * ERR_WIDTH / blocks.pull_amperes - 1


# COMMON STEPS
def design():
    """Blocks.design() as caulix.cosim wrote it once, since building its pulse response takes seconds."""
    blocks = load_blocks(Blocks)
    if blocks.source != "design":
        raise ValueError(f"the cases run on the design values, not on {blocks.source}")
    return blocks


async def begin(dut, conditions, reference_phase=0.0):
    harness = Harness(dut, Link(design(), conditions))
    await harness.start(reference_phase)
    return harness


def flags_set(status):
    return [name for name in FLAGS if status[name]]


async def outcome(harness, started=None):
    """Figures every case reports: the model's state, the codes found and the restart count."""
    figures = harness.figures()
    figures["band_found"] = await harness.get("band")
    figures["trim_found"] = await harness.get("trim")
    figures["restarts"] = await harness.get("restarts")
    figures["handovers"] = [list(handover) for handover in harness.handovers]
    if started is not None:
        figures["elapsed_s"] = harness.link.time - started
    if harness.status:
        figures["state"] = state_name(harness.status["state"])
        figures["flags"] = flags_set(harness.status)
    return figures


async def acquire(harness, limit=ACQUISITION_LIMIT):
    """Poll until LOCKED or a sticky flag; the status then, or None."""
    return await harness.wait_for(lambda status: status["locked"] or flags_set(status), limit)


def wclk_cycles(harness):
    return int(harness.dut.wclk_cycles.value)


# ACQUISITION (R3, L8)
async def acquisition(dut, name, conditions=None, band=None, residual=0.0, gain=None):
    if conditions is None:
        conditions = placed(design(), band, residual, gain)
    harness = await begin(dut, conditions)
    status = await acquire(harness)
    figures = await outcome(harness, harness.released)
    save_figures(name, figures)
    assert status is not None, f"not locked after {ACQUISITION_LIMIT * 1e3:g} ms"
    assert not flags_set(status), f"flags {flags_set(status)} before LOCKED"
    assert status["state"] == STATES.index("TRACK"), f"LOCKED in {state_name(status['state'])}"
    assert figures["restarts"] == 0, f"{figures['restarts']} restarts before LOCKED"
    assert harness.handovers and abs(harness.handovers[-1][1]) <= HANDOVER_PPM, \
        f"handed over at {harness.handovers} ppm"
    assert status["centred"], "LOCKED before the centring saw the comparator change"


# CI runs the corners of the grid, the largest residuals at the least and greatest
# gain, and the centre of each band at the nominal gain.
for start_band in (0, 7):
    for residual in RESIDUALS_MHZ:
        for label, gain in GAINS.items():
            sign = "minus" if residual < 0 else "plus"
            corner = abs(residual) == max(RESIDUALS_MHZ) and label != "nominal"
            centre = residual == 0 and label == "nominal"
            case(f"acquisition_band{start_band}_{sign}{abs(residual)}mhz_{label}_gain", acquisition,
                 ci=corner or centre, band=start_band, residual=residual * 1e6, gain=gain)


# HAND-OVER LIMIT (R4)
def fll_count_errors(trace):
    """The count errors that the polls saw in FLL, a repeated reading once."""
    errors = []
    previous = None
    for sample in trace:
        if sample.state == "FLL" and sample.count_error is not None and sample.count_error != previous:
            errors.append(sample.count_error)
        previous = sample.count_error
    return errors


async def handover(dut, name, ppm, seed):
    blocks = design()
    band = 4
    # A ring gain of zero keeps the ring at its frequency whatever the FLL pumps.
    conditions = Conditions(ring_scale=TARGET_HERTZ * (1 + ppm * 1e-6) / band_hertz(blocks, band), ring_gain_scale=0.0)
    phase = random.Random(seed).uniform(0, 8e-9)
    harness = await begin(dut, conditions, phase)
    status = await harness.wait_for(
        lambda status: status["state"] == STATES.index("TRACK") or status["fll_timeout"] or status["band_timeout"],
        ACQUISITION_LIMIT)
    figures = await outcome(harness, harness.released)
    figures["true_error_ppm"] = harness.link.true_error_ppm()
    figures["reference_phase_s"] = phase
    figures["fll_count_errors"] = fll_count_errors(harness.link.trace)
    save_figures(name, figures)
    assert status is not None, "neither TRACK nor FLL_TIMEOUT"
    assert not status["band_timeout"], "BAND_TIMEOUT"
    assert figures["band_found"] == band, f"band {figures['band_found']} found, {band} holds 4 GHz"
    for time, error in harness.handovers:
        assert abs(error) <= HANDOVER_PPM, f"handed over at {error:.0f} ppm at {time * 1e6:.1f} us"


for index, ppm in enumerate(HANDOVER_PPMS):
    sign = "minus" if ppm < 0 else "plus"
    case(f"handover_{sign}{abs(ppm)}ppm", handover, ci=ppm in HANDOVER_CI_PPMS, ppm=ppm, seed=101 + index)


# REFERENCE LOST (R5)
async def reference_lost(dut, name, stage):
    harness = await begin(dut, Conditions())
    if stage == "TRACK":
        reached = await acquire(harness)
        assert reached is not None and reached["locked"], "not locked before the reference stops"
    else:
        reached = await harness.wait_for(lambda status: status["state"] == STATES.index(stage), ACQUISITION_LIMIT)
        assert reached is not None, f"never reached {stage}"
        # Stop a count in progress, not one about to start.
        await Timer(10, "us")
    before = await harness.get("restarts")
    stopped = wclk_cycles(harness)
    harness.reference(False)
    lost = await harness.wait_for(lambda status: status["ref_lost"], 2 * COUNT_BOUND_WCLK * 2e-9, interval=0.25e-6)
    detected = wclk_cycles(harness) - stopped
    after = await harness.get("restarts")
    state = state_name(harness.status["state"])

    # Keep the reference off for another window, then acquire again. A count
    # that began without the reference may still run out, so wait for LOCKED alone.
    await Timer(40, "us")
    harness.reference(True)
    relocked = await harness.wait_for(lambda status: status["locked"], ACQUISITION_LIMIT)
    figures = await outcome(harness)
    figures.update(detected_wclk=detected, state_after_loss=state, restarts_at_loss=after - before)
    save_figures(name, figures)
    assert lost is not None, "no REF_LOST"
    assert detected <= COUNT_BOUND_WCLK + 256, f"REF_LOST after {detected} WCLK, more than two count windows"
    assert after > before, "no restart after REF_LOST"
    assert state in ("RESET", "BAND"), f"in {state} after REF_LOST"
    assert relocked is not None and relocked["locked"], "no lock once the reference returned"


for stage in ("BAND", "FLL", "TRACK"):
    case(f"reference_lost_in_{stage.lower()}", reference_lost, stage=stage)


# COMPARATOR OFFSET (R9)
async def comparator_offset(dut, name, offset):
    conditions = Conditions(comparator_offset=offset)
    harness = await begin(dut, conditions)
    status = await acquire(harness)
    figures = await outcome(harness, harness.released)
    figures["mismatch"] = mismatch(harness.link.blocks, conditions, figures["trim_found"])
    save_figures(name, figures)
    assert status is not None and status["locked"], "not locked"
    assert not status["cal_fail"], "CAL_FAIL"
    assert abs(figures["mismatch"]) <= MISMATCH_LIMIT, \
        f"trim {figures['trim_found']} leaves {100 * figures['mismatch']:.1f}% mismatch"


case("comparator_offset_plus30mv", comparator_offset, offset=0.030)
case("comparator_offset_minus30mv", comparator_offset, offset=-0.030)


# LEAKAGE (S1, L6)
async def leakage_bound(dut, name):
    await acquisition(dut, name, conditions=Conditions(leakage=0.25e-9))


async def leakage_measured(dut, name):
    harness = await begin(dut, Conditions(leakage=10.9e-9))
    timed_out = await harness.wait_for(lambda status: status["fll_timeout"] or status["locked"], ACQUISITION_LIMIT)
    restarts = await harness.get("restarts")
    # A restart must run the whole sequence again, as far as the next FLL.
    again = await harness.wait_for(lambda status: status["state"] == STATES.index("FLL"), ACQUISITION_LIMIT)
    figures = await outcome(harness, harness.released)
    figures["restarts_at_timeout"] = restarts
    save_figures(name, figures)
    assert timed_out is not None and timed_out["fll_timeout"], "no FLL_TIMEOUT"
    assert not timed_out["locked"], "locked despite the leakage"
    assert restarts >= 1, "no restart after FLL_TIMEOUT"
    assert again is not None, "the sequence did not reach FLL again after the restart"


case("leakage_bound", leakage_bound)
case("leakage_measured", leakage_measured)


# CALIBRATION THAT CANNOT SUCCEED
async def calibration_fail(dut, name, push_mismatch, code):
    conditions = Conditions(push_mismatch=push_mismatch)
    harness = await begin(dut, conditions)
    status = await harness.wait_for(lambda status: status["state"] == STATES.index("TRACK"), ACQUISITION_LIMIT)
    figures = await outcome(harness, harness.released)
    save_figures(name, figures)
    assert status is not None, "never reached TRACK"
    assert status["cal_fail"], "no CAL_FAIL"
    assert figures["trim_found"] == code, f"trim {figures['trim_found']} kept, {code} is the nearest end"


case("calibration_fail_push_strong", calibration_fail, push_mismatch=0.4, code=0)
case("calibration_fail_push_weak", calibration_fail, push_mismatch=-0.4, code=7)


# LOSS OF LOCK
async def lock_loss(dut, name):
    harness = await begin(dut, Conditions())
    first = await acquire(harness)
    assert first is not None and first["locked"], "not locked before the step"
    # A step of 8% is more than a band tunes either way from VREF, so the detector cannot follow it.
    harness.link.conditions = dataclasses.replace(harness.link.conditions, ring_scale=1.08)
    stepped = wclk_cycles(harness)
    lost = await harness.wait_for(lambda status: status["lock_lost"], 2 * COUNT_BOUND_WCLK * 2e-9)
    detected = wclk_cycles(harness) - stepped
    await harness.write(FIELDS["lock_lost"].address, place("lock_lost", 1))
    again = await harness.wait_for(lambda status: status["locked"], ACQUISITION_LIMIT)
    figures = await outcome(harness)
    figures["detected_wclk"] = detected
    save_figures(name, figures)
    assert lost is not None, "no LOCK_LOST"
    assert figures["restarts"] >= 1, "no restart after LOCK_LOST"
    assert again is not None and again["locked"] and not flags_set(again), "no clean lock after the step"


case("lock_loss", lock_loss)


# RETURN TO VREF AFTER HAND-OVER (C5)
# Half a band step (150 MHz) at one 300 kHz step every 256 WCLK (0.512 us)
# takes 256 us, and LOCKED must wait for it.
RETURN_LIMIT = 300e-6              # s from hand-over to LOCKED
HALF_STEP_VOLTS = 0.05             # VCTRL at hand-over at least this far from VREF
LOCKED_VOLTS = 2e-3                # capacitor within this of VREF when LOCKED is first seen


async def centring_return(dut, name, residual):
    blocks = design()
    harness = await begin(dut, placed(blocks, 4, residual))
    tracking = await harness.wait_for(lambda status: status["state"] == STATES.index("TRACK"), ACQUISITION_LIMIT)
    assert tracking is not None, "never reached TRACK"
    # The status can show TRACK before the model has run the first PD chunk.
    handed = await harness.wait_for(lambda status: bool(harness.handovers), 16e-6)
    assert handed is not None, "no PD chunk after TRACK"
    handover_time, handover_capacitor = harness.handovers[-1][0], harness.handover_volts[-1]
    status = await harness.wait_for(lambda status: status["locked"] or flags_set(status), ACQUISITION_LIMIT)
    figures = await outcome(harness, harness.released)
    figures.update(handover_capacitor_v=handover_capacitor, return_s=harness.link.time - handover_time)
    save_figures(name, figures)
    assert status is not None and status["locked"], "not locked"
    assert not flags_set(status), f"flags {flags_set(status)}"
    assert abs(handover_capacitor - blocks.vref) >= HALF_STEP_VOLTS, \
        f"handed over at {1e3 * (handover_capacitor - blocks.vref):.1f} mV from VREF, not half a band step away"
    assert figures["return_s"] <= RETURN_LIMIT, f"LOCKED {1e6 * figures['return_s']:.0f} us after hand-over"
    assert abs(figures["capacitor_v"] - blocks.vref) <= LOCKED_VOLTS, \
        f"LOCKED with the capacitor {1e3 * (figures['capacitor_v'] - blocks.vref):.1f} mV from VREF"


case("centring_return_plus150mhz", centring_return, residual=150e6)
case("centring_return_minus150mhz", centring_return, residual=-150e6)


async def centring_off(dut, name):
    blocks = design()
    harness = await begin(dut, placed(blocks, 4, 80e6))
    await harness.set("centring", 0)
    status = await acquire(harness)
    figures = await outcome(harness, harness.released)
    save_figures(name, figures)
    assert status is not None and status["locked"] and not flags_set(status), "not locked"
    assert not status["centred"], "CENTRED with the centring off"
    assert figures["vfine_v"] == blocks.vref, f"VFINE moved to {figures['vfine_v']:.4f} V with the centring off"
    # 80 MHz above the band's VREF frequency leaves the capacitor about 53 mV high
    assert figures["capacitor_v"] - blocks.vref >= HALF_STEP_VOLTS / 2, "LOCKED waited for the capacitor"


case("centring_off", centring_off)


# TEMPERATURE RAMP (L7)
# Band 4 moves 229 MHz at fixed VCTRL over the 145 K from -40 to 105 C, hot
# being slow. The ramp takes 800 us, 286 MHz/ms against the 586 MHz/ms that one
# 300 kHz step every 0.512 us can follow, far faster than a die warms.
DRIFT = -229e6 / 145               # Hz/K
RAMP_SECONDS = 800e-6
RAMP_HOLD = 50e-6                  # s at the final temperature
VCTRL_WINDOW = 0.05                # V about VREF at the end


async def temperature_ramp(dut, name, start, end):
    blocks = design()
    harness = await begin(dut, placed(blocks, 4, 0.0, temperature=start, drift=DRIFT))
    locked = await acquire(harness)
    assert locked is not None and locked["locked"] and not flags_set(locked), "not locked before the ramp"
    link = harness.link
    link.conditions = dataclasses.replace(link.conditions, ramp_start=link.time, ramp_rate=(end - start) / RAMP_SECONDS,
                                          ramp_end=end)
    extremes = [link.vfine, link.vfine, 0.0]

    def trouble(status):
        extremes[0], extremes[1] = min(extremes[0], link.vfine), max(extremes[1], link.vfine)
        extremes[2] = max(extremes[2], abs(link.vctrl - blocks.vref))
        return not status["locked"] or bool(flags_set(status))

    status = await harness.wait_for(trouble, RAMP_SECONDS + RAMP_HOLD)
    figures = await outcome(harness, harness.released)
    figures.update(vfine_lowest_v=extremes[0], vfine_highest_v=extremes[1], vctrl_farthest_v=extremes[2],
                   ramp_k_per_us=(end - start) / 1e6 / RAMP_SECONDS)
    save_figures(name, figures)
    assert status is None, f"lost lock in the ramp at {link.temperature:.1f} C with flags {flags_set(harness.status)}"
    assert figures["restarts"] == 0, f"{figures['restarts']} restarts"
    assert link.temperature == end, f"the ramp stopped at {link.temperature:.1f} C"
    assert FINE_RANGE[0] <= extremes[0] and extremes[1] <= FINE_RANGE[1], \
        f"VFINE moved over {extremes[0]:.3f} to {extremes[1]:.3f} V"
    assert abs(link.vctrl - blocks.vref) <= VCTRL_WINDOW, f"VCTRL {link.vctrl:.3f} V at the end"


case("temperature_ramp_heating", temperature_ramp, start=-40.0, end=105.0)
case("temperature_ramp_cooling", temperature_ramp, start=105.0, end=-40.0)


# PRBS CHECKER AND GEARBOX
PLANTED = {80: 1, 96: 2, 112: 3, 128: 7, 144: 5}     # dout word, wrong bits in it
PRBS_WORDS = 240
COUNTED_WORDS = 200                                  # the count is read while clean words still flow


async def drive(dut, words, sent):
    for value in words:
        await RisingEdge(dut.clk1g)
        dut.dout.value = value
        sent.append(value)


async def collect(dut, received, count):
    for _ in range(count):
        await RisingEdge(dut.wclk)
        await ReadOnly()
        received.append(int(dut.word.value))


def stream_words(bits):
    return [sum(int(bit) << index for index, bit in enumerate(bits[start:start + 16]))
            for start in range(0, len(bits) - 15, 16)]


async def prbs_check(dut, name, order, seed):
    rng = random.Random(seed)
    bits = prbs(order, 16 * PRBS_WORDS, seed=rng.randrange(1, 1 << order))
    for index, wrong in PLANTED.items():
        for bit in rng.sample(range(16), wrong):
            bits[16 * index + bit] ^= 1
    harness = await begin(dut, Conditions())
    if order == 31:
        await harness.set("prbs31", 1)
    sent = []
    received = []
    driver = cocotb.start_soon(drive(dut, stream_words(bits), sent))
    monitor = cocotb.start_soon(collect(dut, received, COUNTED_WORDS // 2))

    # Sync from a random start, then clear the count before the planted errors.
    await Timer(24, "ns")
    sync_early = await harness.get("prbs_sync")
    await harness.set("clear", 1)
    cleared_at = len(sent)
    while len(sent) < COUNTED_WORDS:
        await RisingEdge(dut.wclk)
    errors = await harness.get("prbs_errors")
    sync = await harness.get("prbs_sync")
    await monitor
    await driver
    planted = sum(PLANTED.values())

    # Every received word is two whole dout words of the stream, in order.
    stream = "".join(str(int(bit)) for bit in bits)
    flat = "".join(format(value, "032b")[::-1] for value in received[4:])
    position = stream.find(flat)
    figures = {"errors_counted": errors, "errors_planted": planted, "sync_after_24ns": sync_early, "sync": sync,
               "cleared_at_word": cleared_at, "word_offset_bits": position}
    save_figures(name, figures)
    assert sync_early == 1, "no sync 24 ns after the words started"
    assert cleared_at < min(PLANTED), "the count was cleared after the first planted error"
    assert sync == 1, "sync dropped"
    assert errors == planted, f"{errors} errors counted, {planted} planted"
    assert position >= 0 and position % 16 == 0, "received words are not consecutive dout words"


case("prbs7_planted_errors", prbs_check, order=7, seed=7)
case("prbs31_planted_errors", prbs_check, order=31, seed=31)


# REGISTERS
RESET_VALUES = {"enable": 1, "override": 0, "prbs31": 0, "centring": 1, "fll_gain": 37, "lock_limit": 32,
                "manual_band": 4, "manual_trim": 4, "manual_mode": 3, "manual_lfrst": 1, "manual_crst": 1}


async def registers(dut, name):
    harness = await begin(dut, Conditions())
    harness.reference(False)
    found = {field_name: await harness.get(field_name) for field_name in RESET_VALUES}

    # write and read back
    written = {"fll_gain": 0x0123, "lock_limit": 0x0045, "manual_band": 6, "manual_trim": 2}
    for field_name, value in written.items():
        await harness.set(field_name, value)
    back = {field_name: await harness.get(field_name) for field_name in written}

    # manual override drives the codes
    await harness.set("override", 1)
    for _ in range(4):
        await RisingEdge(dut.wclk)
    manual_codes = (int(dut.band.value), int(dut.trim.value))
    await harness.set("override", 0)

    # write one to clear
    lost = await harness.wait_for(lambda status: status["ref_lost"], 2 * COUNT_BOUND_WCLK * 2e-9)
    harness.reference(True)
    await Timer(10, "us")
    await harness.write(FIELDS["ref_lost"].address, place("cal_fail", 1))
    kept = await harness.get("ref_lost")
    await harness.write(FIELDS["ref_lost"].address, place("ref_lost", 1))
    cleared = await harness.get("ref_lost")
    figures = {"reset_values": found, "read_back": back, "manual_codes": list(manual_codes), "ref_lost_kept": kept,
               "ref_lost_cleared": cleared}
    save_figures(name, figures)
    assert found == RESET_VALUES, f"reset values {found}"
    assert back == written, f"read back {back}"
    assert manual_codes == (6, 2), f"manual override drove band and trim {manual_codes}"
    assert lost is not None, "no REF_LOST with the reference stopped"
    assert kept == 1, "REF_LOST cleared by writing a zero to it"
    assert cleared == 0, "REF_LOST not cleared by writing a one"


case("registers", registers)
