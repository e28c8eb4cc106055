import importlib.util
import math
import sys

import pytest

from caulix import cosim
from caulix.model import Blocks

ROOT = cosim.ROOT
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import harness  # noqa: E402


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# CHUNK BOOKKEEPING
def chunk_word(cycles, mode, band, trim, fup, fdn, lfrst, cup=0, cdn=0, crst=0):
    return (cycles << 14 | mode << 12 | band << 9 | trim << 6 | fup << 5 | fdn << 4 | lfrst << 3
            | cup << 2 | cdn << 1 | crst)


def test_chunk_fields_in_their_places():
    chunk = harness.decode_chunk(chunk_word(13, 1, 6, 3, 1, 0, 0))
    assert chunk == harness.Chunk(cycles=13, mode="fll", band=6, trim=3, fup=1, fdn=0, lfrst=0, cup=0, cdn=0, crst=0)
    chunk = harness.decode_chunk(chunk_word(64, 3, 3, 6, 0, 1, 1, 0, 0, 1))
    assert chunk == harness.Chunk(cycles=64, mode="hold", band=3, trim=6, fup=0, fdn=1, lfrst=1, cup=0, cdn=0, crst=1)


def test_centring_pulses_in_their_places():
    chunk = harness.decode_chunk(chunk_word(1, 0, 5, 2, 0, 0, 0, 1, 0, 0))
    assert (chunk.cup, chunk.cdn, chunk.crst, chunk.lfrst, chunk.mode) == (1, 0, 0, 0, "pd")
    chunk = harness.decode_chunk(chunk_word(1, 0, 5, 2, 0, 0, 0, 0, 1, 0))
    assert (chunk.cup, chunk.cdn, chunk.crst, chunk.fdn) == (0, 1, 0, 0)


def test_every_mode_code():
    assert [harness.decode_chunk(chunk_word(1, code, 0, 0, 0, 0, 0)).mode for code in range(4)] == \
        ["pd", "fll", "cal", "hold"]


@pytest.mark.parametrize("word", [chunk_word(0, 0, 4, 4, 0, 0, 1), chunk_word(65, 0, 4, 4, 0, 0, 1), 1 << 21, -1])
def test_impossible_chunks_fail(word):
    with pytest.raises(harness.HarnessError):
        harness.decode_chunk(word)


def test_ring_period_in_femtoseconds():
    assert harness.ring_period_fs(4.0e9) == 250000
    assert harness.ring_period_fs(3.0e9) == 333333
    assert harness.ring_period_fs(2 * 4.0e9) == 125000


@pytest.mark.parametrize("hertz", [0.0, -4e9, math.nan, math.inf, 0.1e9, 50e9])
def test_impossible_ring_frequencies_fail(hertz):
    with pytest.raises(harness.HarnessError):
        harness.ring_period_fs(hertz)


# REGISTER FIELDS
def test_status_flags_in_their_places():
    word = 0b1_1_0010_1_100                 # CENTRED, BAND_TIMEOUT, CAL_FAIL, locked, TRACK
    assert harness.field("state", word) == 4
    assert harness.field("locked", word) == 1
    assert harness.field("centred", word) == 1 and harness.field("centred", word >> 1) == 0
    assert [name for name in harness.FLAGS if harness.field(name, word)] == ["cal_fail", "band_timeout"]
    assert harness.field("ref_lost", 1 << 4) == 1 and harness.field("cal_fail", 1 << 4) == 0


def test_signed_count_error():
    assert harness.field("count_error", 0xFFFB) == -5
    assert harness.field("count_error", 0x0005) == 5
    assert harness.place("count_error", -5) == 0xFFFB


def test_place_keeps_the_other_fields():
    word = harness.place("manual_band", 6, 0b1_11_100_100)
    assert word == 0b1_11_100_110
    assert harness.field("manual_trim", harness.place("manual_trim", 2, word)) == 2
    with pytest.raises(harness.HarnessError):
        harness.place("manual_band", 8)
    with pytest.raises(harness.HarnessError):
        harness.field("state", 1 << 16)


# RESULT FILES
RESULT = """<?xml version='1.0' encoding='utf-8'?>
<testsuites name="cocotb tests"><testsuite name="test_cases" tests="2">
<testcase classname="test_cases" name="good" time="1.0"><properties>
<property name="sim_time_unit" value="ns" /><property name="sim_time_duration" value="2500.0" /></properties></testcase>
<testcase classname="test_cases" name="bad" time="1.0"><properties>
<property name="sim_time_unit" value="us" /><property name="sim_time_duration" value="3.0" /></properties>
<failure message="not locked after 1.5 ms" /></testcase>
</testsuite></testsuites>
"""


def test_results_pass_and_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULT)
    assert cosim.read_results(path, "good") == (True, "", pytest.approx(2.5e-6))
    passed, message, seconds = cosim.read_results(path, "bad")
    assert not passed and "not locked" in message and seconds == pytest.approx(3e-6)


def test_missing_or_garbled_results_fail(tmp_path):
    with pytest.raises(cosim.CosimError):
        cosim.read_results(tmp_path / "results.xml", "good")
    path = tmp_path / "results.xml"
    path.write_text(RESULT)
    with pytest.raises(cosim.CosimError):
        cosim.read_results(path, "absent")
    path.write_text(RESULT[:200])
    with pytest.raises(cosim.CosimError):
        cosim.read_results(path, "good")
    path.write_text(RESULT.replace('name="sim_time_duration"', 'name="duration"'))
    with pytest.raises(cosim.CosimError):
        cosim.read_results(path, "good")


def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(cosim.CosimError):
        cosim.check_tools()


# RESET TEST
STAND_IN = """
module rx_logic (input logic wclk, input logic clk1g, input logic reset_n, input logic refclk, input logic cmp,
                 input logic [15:0] dout, input logic [3:0] reg_address, input logic reg_write,
                 input logic [15:0] reg_write_data, output logic [15:0] reg_read_data, output logic [2:0] band,
                 output logic [2:0] trim, output logic [1:0] mode, output logic fup, output logic fdn,
                 output logic lfrst, output logic cup, output logic cdn, output logic crst,
                 output logic [31:0] word, output logic locked);
  always_ff @(posedge wclk or negedge reset_n) begin
    if (!reset_n) begin
      reg_read_data <= '0; band <= '0; trim <= '0; mode <= '0; fup <= 0; fdn <= 0; lfrst <= 0; word <= '0;
      cup <= 0; cdn <= 0; crst <= 1;
    end else begin
      reg_read_data <= dout; band <= dout[2:0]; trim <= dout[5:3]; mode <= dout[7:6]; fup <= cmp; fdn <= refclk;
      lfrst <= reg_write; word <= {dout, reg_write_data}; cup <= cmp; cdn <= !cmp; crst <= reg_write;
    end
  end
  LOCKED
endmodule
"""


@pytest.mark.parametrize("locked, expected", [("always_ff @(posedge wclk) locked <= locked;", "every cycle"),
                                              ("always_ff @(posedge wclk or negedge reset_n) "
                                               "if (!reset_n) locked <= 0; else locked <= cmp;", 0)])
def test_reset_test_counts_unknown_bits(tmp_path, locked, expected):
    source = tmp_path / "rx_logic.sv"
    source.write_text(STAND_IN.replace("LOCKED", locked))
    unknowns, cycles = load_bench().reset_test(tmp_path, [source])
    assert cycles > 5000
    assert unknowns == (cycles if expected == "every cycle" else 0)


# A CASE THROUGH THE RUNNER
def test_a_case_runs_through_the_runner(tmp_path):
    module = ROOT / "benches" / "logic" / "test_cases.py"
    blocks = Blocks.design()
    result = cosim.run(module, tmp_path / "known", blocks, ["prbs7_planted_errors"])["prbs7_planted_errors"]
    assert result.passed, result.message
    assert result.figures["errors_counted"] == result.figures["errors_planted"] == 18
    assert 0.1e-6 < result.sim_seconds < 1e-6
    assert result.cpu_seconds > 0
    with pytest.raises(cosim.CosimError):
        cosim.run(module, tmp_path / "unknown", blocks, ["no_such_case"])
