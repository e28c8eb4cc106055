import numpy
import pytest

from caulix import lane
from caulix.prbs import prbs
from caulix.waveform import MeasurementError

UNIT = lane.UNIT


def clock(time, frequency, delay=0.0):
    """A differential clock whose falling zero crossings lie at delay + n / frequency."""
    return -0.3 * numpy.sin(2 * numpy.pi * frequency * (time - delay))


def test_frequency_of_a_known_clock():
    time = numpy.arange(0, 3e-9, 0.5e-12)
    assert lane.frequency(time, clock(time, 4.0e9), 1e-9, 3e-9) == pytest.approx(4.0e9, rel=1e-5)
    assert lane.frequency(time, clock(time, 3.9e9), 1e-9, 3e-9) == pytest.approx(3.9e9, rel=1e-5)


def test_falling_edges_are_not_rising_ones():
    time = numpy.arange(0, 1e-9, 0.5e-12)
    edges = lane.falling_edges(time, clock(time, 4e9, delay=30e-12))
    assert edges == pytest.approx(30e-12 + numpy.arange(4) / 4e9, abs=0.05e-12)


def test_frequency_needs_edges():
    time = numpy.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasurementError):
        lane.frequency(time, numpy.full_like(time, 0.2), 0, 1e-9)


def columns_with(offset):
    """Data crossing at every UI boundary and four sampling phases whose edges lie `offset` UI past each centre."""
    time = numpy.arange(0, 4e-9, 0.25e-12)
    data = 0.2 * numpy.sin(numpy.pi * time / UNIT)
    edge = (0.5 + offset) * UNIT
    # CKI falls at edge and rises two UI later, CKQ one UI after CKI
    return {"time": time, "buffer": data,
            "clock_i": clock(time, 4e9, edge), "clock_q": clock(time, 4e9, edge + UNIT)}


@pytest.mark.parametrize("offset", [0.0, 0.2, -0.15])
def test_phase_error_sign_and_size(offset):
    found = lane.phase_error(columns_with(offset), 0.5e-9, 3.5e-9)
    assert found == pytest.approx(offset, abs=0.01)


def test_words_are_sampled_mid_cycle():
    time = numpy.arange(0, 4e-9, 1e-12)
    clk1g = numpy.where((time % 1e-9) < 0.5e-9, 0.7, 0.0)
    columns = {"time": time, "clk1g": clk1g}
    pattern = numpy.array([[(word + index) % 2 for index in range(16)] for word in range(4)])
    for index in range(16):
        columns[f"dout{index}"] = 0.7 * pattern[numpy.minimum((time // 1e-9).astype(int), 3), index]
    words, times = lane.words(columns, 0.7)
    assert times == pytest.approx(numpy.arange(4) * 1e-9 + 0.5e-9, abs=1e-12)
    assert numpy.array_equal(words, pattern)


def test_transmitter_levels_and_edges():
    text = lane.transmitter([1, 1, 0, 1], delay=100e-12)
    positive = text.splitlines()[0]
    values = [float(word) for word in positive.split("PWL(")[1].rstrip(")").split()]
    points = list(zip(values[::2], values[1::2]))
    assert points[0] == (0.0, 0.0)
    assert points[1:3] == [(100e-12, 0.0), (pytest.approx(115e-12), 0.12)]
    assert (pytest.approx(100e-12 + 2 * UNIT), 0.12) == points[3]
    assert points[4] == (pytest.approx(115e-12 + 2 * UNIT), -0.12)


def test_falling_fit_gives_period_and_first_edge():
    time = numpy.arange(0, 3e-9, 0.5e-12)
    period, first = lane.falling_fit(time, clock(time, 4.0e9, delay=30e-12), 1e-9, 3e-9)
    assert period == pytest.approx(250e-12, rel=1e-5)
    assert first == pytest.approx(1030e-12, abs=0.05e-12)


@pytest.mark.parametrize("edge, delay", [(100e-12, 61.25e-12), (110e-12, 8.75e-12)])
def test_centred_delay_puts_bit_centres_on_the_sampling_edges(edge, delay):
    found = lane.centred_delay(250e-12, edge, 62.5e-12)
    assert found == pytest.approx(delay, abs=1e-16)
    centre = found + 0.5 * 62.5e-12 + lane.EDGE / 2
    assert (centre - edge) / 62.5e-12 == pytest.approx(round((centre - edge) / 62.5e-12), abs=1e-6)


def test_centred_delay_needs_a_quarter_period_bit():
    with pytest.raises(MeasurementError):
        lane.centred_delay(250e-12, 100e-12, 125e-12)


def test_transmitter_unit_and_reference():
    text = lane.transmitter([1, 0], delay=0.0, amplitude=0.1, unit=50e-12, reference="COMMON")
    positive, negative = text.splitlines()
    assert positive.startswith("Vtxp txp COMMON PWL(") and negative.startswith("Vtxn txn COMMON PWL(")
    values = [float(word) for word in positive.split("PWL(")[1].rstrip(")").split()]
    assert values[6] == pytest.approx(50e-12)
    assert values[9] == pytest.approx(-0.1)


def test_phase_error_at_another_bit_time():
    unit = 55e-12
    time = numpy.arange(0, 4e-9, 0.25e-12)
    edge = 0.6 * unit
    columns = {"time": time, "buffer": 0.2 * numpy.sin(numpy.pi * time / unit),
               "clock_i": clock(time, 1 / (4 * unit), edge), "clock_q": clock(time, 1 / (4 * unit), edge + unit)}
    assert lane.phase_error(columns, 0.5e-9, 3.5e-9, unit) == pytest.approx(0.1, abs=0.01)


def test_temperature_of_a_log():
    assert lane.analysis_temperature("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n" * 2) == 25.0
    assert lane.analysis_temperature("Doing analysis at TEMP = -40.000000 and TNOM = 27.000000") == -40.0


@pytest.mark.parametrize("text", ["", "Doing analysis at TEMP = 25.000000\nDoing analysis at TEMP = 105.000000"])
def test_temperature_must_be_one(text):
    with pytest.raises(lane.spice.SimulationError):
        lane.analysis_temperature(text)




def test_defined_start_sets_every_state_holding_block():
    text = lane.defined_start()
    assert "v(xslice.xdivider.m1a)=0" in text and "v(xslice.xdivider.s3a)={vdd}" in text
    assert "v(xslice.xcomparator.resetb)=0" in text and "v(xslice.xcomparator.outb)={vdd}" in text
    assert text.count("xslice.xdemux.") == 24
    assert all(line.startswith(".ic ") for line in text.splitlines())
    bare = lane.defined_start(prefix="", comparator=False)
    assert "v(xdivider.m2a)=0" in bare and "xcomparator" not in bare and "xslice" not in bare


LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
xslice.vbn                            0.398548
xslice.xring.select1                  0.7
vdd#branch                           -0.0292

"""


def test_starts_reuse_a_band_and_leave_out_band_logic(tmp_path):
    starts = lane.Starts(tmp_path, 25.0)
    first = lane.State(band=4)
    assert starts.start(first) is None
    starts.keep(first, LOG)
    assert starts.start(first) == {"xslice.vbn": 0.398548, "xslice.xring.select1": 0.7}
    assert starts.start(lane.State(band=3)) == {"xslice.vbn": 0.398548}


def test_starts_at_an_extreme_begin_each_band_at_room_temperature(tmp_path, monkeypatch):
    asked = []
    monkeypatch.setattr(lane, "room_point", lambda state, folder, name: asked.append(name) or {"xslice.vbn": 0.4})
    starts = lane.Starts(tmp_path, -40.0)
    assert starts.start(lane.State(band=4)) == {"xslice.vbn": 0.4}
    starts.keep(lane.State(band=4), LOG)
    assert starts.start(lane.State(band=4))["xslice.vbn"] == 0.398548
    starts.start(lane.State(band=3))
    assert asked == ["room_band4", "room_band3"]


def test_slice_nodes_need_an_operating_point():
    with pytest.raises(lane.spice.SimulationError):
        lane.slice_nodes("Error: no such vector")


def test_read_named_columns(tmp_path):
    path = tmp_path / "run.txt"
    numpy.savetxt(path, [[0.0, 1.0, 0.0, 2.0], [1e-12, 1.5, 1e-12, 2.5], [2e-12, 1.6, 2e-12, 2.6]])
    columns = lane.read(path, ("first", "second"))
    assert columns["second"] == pytest.approx([2.0, 2.5, 2.6])
    with pytest.raises(lane.spice.SimulationError):
        lane.read(path, ("first", "second", "third"))


def test_deck_drives_the_centring_pins_and_starts_vfine():
    text = lane.deck(lane.State(band=5, vctrl=0.3312, vfine=0.4123), prbs(7, 8), 1e-9, "run.txt")
    pins = next(line for line in text.splitlines() if line.startswith("Xslice")).split()[1:-1]
    assert pins[pins.index("LFRST") + 1:pins.index("CMP")] == ["CUP", "CDN", "CRST"]
    assert pins[-4:] == ["CLK1G", "WCLK", "VCTRL", "VFINE"] and len(pins) == 40
    for name in ("CUP", "CDN", "CRST", "FUP"):
        assert f"V{name} {name}_source 0 {{0}}" in text
    assert ".ic v(xslice.cap)=0.3312 v(VCTRL)=0.3312 v(VFINE)=0.4123" in text
    written = next(line for line in text.splitlines() if line.startswith("wrdata")).split()[2:]
    assert len(written) == len(lane.COLUMNS) and written[lane.COLUMNS.index("vfine")] == "v(VFINE)"
