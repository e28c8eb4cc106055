"""Acquisition from RESET to TRACK on the Blocks and conditions that caulix.cosim hands over."""

import cocotb
from cocotb.triggers import Timer

from caulix.model import Blocks, Conditions, Link
from harness import FLAGS, Harness, load_blocks, load_settings, save_figures, state_name

LIMIT = 1.5e-3          # s, well past the sum of every state's time-out
SETTLE = 4e-6           # s of PD after LOCKED, many time constants of the detector loop


@cocotb.test(timeout_time=4, timeout_unit="ms")
async def acquire(dut):
    """Settings read: conditions (fields of Conditions), reference_phase, limit and settle (s)."""
    settings = load_settings()
    link = Link(load_blocks(Blocks), Conditions(**settings.get("conditions", {})))
    harness = Harness(dut, link)
    await harness.start(settings.get("reference_phase", 0.0))
    status = await harness.wait_for(lambda status: status["locked"], settings.get("limit", LIMIT))
    locked_at = link.time
    if status is not None:
        await Timer(round(settings.get("settle", SETTLE) * 1e15), "fs")
    figures = harness.figures()
    figures.update(
        locked=status is not None,
        acquisition_s=locked_at - harness.released,
        band_found=await harness.get("band"),
        trim_found=await harness.get("trim"),
        restarts=await harness.get("restarts"),
        state=state_name(harness.status["state"]),
        flags=[name for name in FLAGS if harness.status[name]],
        handovers=[list(handover) for handover in harness.handovers],
        trace=[sample._asdict() for sample in link.trace],
    )
    save_figures("acquire", figures)
    assert status is not None, f"not locked after {settings.get('limit', LIMIT) * 1e3:g} ms"
