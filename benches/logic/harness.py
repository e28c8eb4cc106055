"""Harness that closes rx_logic's loop around the link model, chunk by chunk, in cocotb."""

import dataclasses
import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, Lock, RisingEdge, Timer

from caulix import cosim

MODES = ("pd", "fll", "cal", "hold")      # by {MODE1, MODE0}
# A chunk retunes the wrapper's ring and sets CMP at its end. Steady controls run
# 64 WCLK (128 ns) a chunk, because each chunk costs about 0.1 CPU ms in cocotb and
# neither the ring nor the capacitor moves much in that time.
LONGEST_CHUNK = 64
LEAST_RING_HERTZ = 0.5e9                  # below this the wrapper's clocks would be meaningless
GREATEST_RING_HERTZ = 20e9


class HarnessError(RuntimeError):
    """The wrapper or the model gave something the harness cannot use."""


# CHUNK BOOKKEEPING
@dataclasses.dataclass(frozen=True)
class Chunk:
    cycles: int
    mode: str
    band: int
    trim: int
    fup: int
    fdn: int
    lfrst: int
    cup: int
    cdn: int
    crst: int


def decode_chunk(value):
    """Split the wrapper's chunk word {cycles[6:0], mode[1:0], band[2:0], trim[2:0], fup, fdn, lfrst, cup, cdn, crst}."""
    if not 0 <= value < 1 << 21:
        raise HarnessError(f"chunk word {value} does not fit 21 bits")
    cycles = value >> 14
    if not 1 <= cycles <= LONGEST_CHUNK:
        raise HarnessError(f"chunk of {cycles} WCLK cycles, expected 1 to {LONGEST_CHUNK}")
    return Chunk(cycles=cycles, mode=MODES[(value >> 12) & 3], band=(value >> 9) & 7, trim=(value >> 6) & 7,
                 fup=(value >> 5) & 1, fdn=(value >> 4) & 1, lfrst=(value >> 3) & 1,
                 cup=(value >> 2) & 1, cdn=(value >> 1) & 1, crst=value & 1)


def ring_period_fs(hertz):
    """Ring period in whole femtoseconds for the wrapper's clocks."""
    if not math.isfinite(hertz) or not LEAST_RING_HERTZ <= hertz <= GREATEST_RING_HERTZ:
        raise HarnessError(f"ring frequency {hertz} Hz is outside {LEAST_RING_HERTZ:g} to {GREATEST_RING_HERTZ:g} Hz")
    return round(1e15 / hertz)


# REGISTER MAP
# Fields of rx_regs. The status flags clear when a one is written to them, so
# write them with place() alone, never with set(), which writes back what it read.
@dataclasses.dataclass(frozen=True)
class Field:
    address: int
    low: int
    width: int
    signed: bool = False


FIELDS = {
    "enable": Field(0, 0, 1),
    "override": Field(0, 1, 1),
    "prbs31": Field(0, 2, 1),
    "clear": Field(0, 3, 1),
    "centring": Field(0, 4, 1),
    "manual_band": Field(1, 0, 3),
    "manual_trim": Field(1, 3, 3),
    "manual_mode": Field(1, 6, 2),
    "manual_lfrst": Field(1, 8, 1),
    "manual_crst": Field(1, 9, 1),
    "state": Field(2, 0, 3),
    "locked": Field(2, 3, 1),
    "ref_lost": Field(2, 4, 1),
    "cal_fail": Field(2, 5, 1),
    "fll_timeout": Field(2, 6, 1),
    "lock_lost": Field(2, 7, 1),
    "band_timeout": Field(2, 8, 1),
    "centred": Field(2, 9, 1),
    "band": Field(3, 0, 3),
    "trim": Field(3, 3, 3),
    "count_error": Field(4, 0, 16, signed=True),
    "fll_gain": Field(5, 0, 16),
    "lock_limit": Field(6, 0, 16),
    "prbs_errors": Field(7, 0, 16),
    "prbs_sync": Field(8, 0, 1),
    "restarts": Field(9, 0, 16),
}
STATUS = 2
FLAGS = ("ref_lost", "cal_fail", "fll_timeout", "lock_lost", "band_timeout")
STATES = ("RESET", "BAND", "CAL", "FLL", "TRACK")


def field(name, word):
    """Value of one field from its register's word."""
    spec = FIELDS[name]
    if not 0 <= word < 1 << 16:
        raise HarnessError(f"register word {word} does not fit 16 bits")
    value = (word >> spec.low) & ((1 << spec.width) - 1)
    if spec.signed and value >> (spec.width - 1):
        value -= 1 << spec.width
    return value


def place(name, value, word=0):
    """A register word with one field set to value."""
    spec = FIELDS[name]
    mask = (1 << spec.width) - 1
    if spec.signed:
        value &= mask
    if not 0 <= value <= mask:
        raise HarnessError(f"{value} does not fit the {spec.width}-bit field {name}")
    return (word & ~(mask << spec.low)) | (value << spec.low)


def state_name(code):
    return STATES[code] if code < len(STATES) else f"STATE{code}"


# FILES SHARED WITH caulix.cosim
def load_blocks(kind):
    """Blocks handed over by caulix.cosim, as kind (the model's Blocks class)."""
    return kind.from_json(Path(os.environ[cosim.BLOCKS_VARIABLE]).read_text())


def load_settings():
    return json.loads(Path(os.environ[cosim.SETTINGS_VARIABLE]).read_text())


def save_figures(name, figures):
    """Figures of one test, for caulix.cosim to return."""
    path = Path(os.environ[cosim.FIGURES_VARIABLE]) / f"{name}.json"
    path.write_text(json.dumps(figures, indent=1))


# HARNESS
class Harness:
    """rx_logic in tb_logic with one Link as its analog side."""

    def __init__(self, dut, link):
        self.dut = dut
        self.link = link
        self.port = Lock()
        self.chunks = 0
        self.cycles = 0
        self.period = 0
        self.status = {}
        self.last = None
        self.handovers = []           # (time, true error in ppm) where PD follows another mode
        self.handover_volts = []      # capacitor at each of those hand-overs
        self.released = None
        self.follower = None

    async def start(self, reference_phase=0.0, reset_cycles=8):
        """Clocks, reference at a phase in seconds, and a reset released on a falling WCLK edge."""
        dut = self.dut
        dut.reset_n.value = 0
        dut.reg_address.value = 0
        dut.reg_write.value = 0
        dut.reg_write_data.value = 0
        dut.dout.value = 0
        dut.cmp.value = self.link.comparator()
        self.period = ring_period_fs(self.link.ring_frequency())
        dut.ring_period_fs.value = self.period
        dut.reference_phase_fs.value = round(reference_phase * 1e15)
        dut.reference_enable.value = 1
        dut.reference_start.value = 1
        self.follower = cocotb.start_soon(self.follow())
        for _ in range(reset_cycles):
            await RisingEdge(dut.wclk)
        await FallingEdge(dut.wclk)
        dut.reset_n.value = 1
        self.released = self.link.time

        # Each clock domain releases its reset two of its own edges later.
        for _ in range(4):
            await FallingEdge(dut.wclk)

    def reference(self, running):
        self.dut.reference_enable.value = 1 if running else 0

    async def follow(self):
        """Advance the model over each chunk of held controls, then retune the ring."""
        dut = self.dut
        while True:
            await RisingEdge(dut.chunk_strobe)
            chunk = decode_chunk(int(dut.chunk.value))
            if chunk.mode == "pd" and self.last is not None and self.last.mode != "pd":
                self.handovers.append((self.link.time, self.link.true_error_ppm()))
                self.handover_volts.append(self.link.capacitor)
            self.link.run(chunk.cycles, chunk.mode, chunk.band, chunk.trim, chunk.fup, chunk.fdn, chunk.lfrst,
                          chunk.cup, chunk.cdn, chunk.crst)
            self.chunks += 1
            self.cycles += chunk.cycles
            period = ring_period_fs(self.link.ring_frequency())
            if period != self.period:
                dut.ring_period_fs.value = period
                self.period = period
            dut.cmp.value = self.link.comparator()
            if self.last is None or (chunk.mode, chunk.band, chunk.trim) != (self.last.mode, self.last.band, self.last.trim):
                self.sample()
            self.last = chunk

    def sample(self):
        state = state_name(self.status["state"]) if "state" in self.status else None
        self.link.record(state, self.status.get("count_error"))

    # REGISTER PORT
    async def read(self, address):
        """One register through the port, with the address set and the data read on falling WCLK edges."""
        dut = self.dut
        async with self.port:
            await FallingEdge(dut.wclk)
            dut.reg_address.value = address
            await RisingEdge(dut.wclk)
            await FallingEdge(dut.wclk)
            if not dut.reg_read_data.value.is_resolvable:
                raise HarnessError(f"register {address} reads {dut.reg_read_data.value}")
            return int(dut.reg_read_data.value)

    async def write(self, address, value):
        dut = self.dut
        async with self.port:
            await FallingEdge(dut.wclk)
            dut.reg_address.value = address
            dut.reg_write_data.value = value
            dut.reg_write.value = 1
            await FallingEdge(dut.wclk)
            dut.reg_write.value = 0

    async def get(self, name):
        return field(name, await self.read(FIELDS[name].address))

    async def set(self, name, value):
        address = FIELDS[name].address
        await self.write(address, place(name, value, await self.read(address)))

    async def poll(self):
        """Status and the last count error, kept for the trace and the cases."""
        word = await self.read(STATUS)
        status = {name: field(name, word) for name in ("state", "locked", "centred") + FLAGS}
        status["count_error"] = await self.get("count_error")
        self.status = status
        self.sample()
        return status

    async def wait_for(self, condition, limit, interval=0.5e-6):
        """Poll every interval seconds until condition(status) holds, for at most limit seconds; None if it never did."""
        for _ in range(max(1, math.ceil(limit / interval))):
            await Timer(round(interval * 1e15), "fs")
            status = await self.poll()
            if condition(status):
                return status
        return None

    def figures(self):
        """Present analog state of the model."""
        return {
            "time_s": self.link.time,
            "band": self.link.band,
            "trim": self.link.trim,
            "capacitor_v": self.link.capacitor,
            "vctrl_v": self.link.vctrl,
            "vfine_v": self.link.vfine,
            "temperature_c": self.link.temperature,
            "phase_ui": self.link.phase,
            "ring_hz": self.link.ring_frequency(),
            "error_ppm": self.link.true_error_ppm(),
            "chunks": self.chunks,
            "wclk_cycles": self.cycles,
        }
