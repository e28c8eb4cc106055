import importlib.util
import pathlib

import numpy
import pytest

from caulix import lane
from caulix.prbs import prbs

PATH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "stream.py"
SPEC = importlib.util.spec_from_file_location("stream", PATH)
stream = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stream)


def test_errors_are_counted_on_their_own_outputs():
    sent = prbs(7, 100)
    offset, first_word = 20, 1
    words = sent[offset - 16:offset + 48].reshape(4, 16).copy()
    words[1, 0] ^= 1
    words[2, 0] ^= 1
    words[3, 13] ^= 1
    words[0, 7] ^= 1                  # before the first compared word
    found = stream.errors_by_output(words, first_word, sent, offset)
    assert found[0] == 2 and found[13] == 1
    assert found.sum() == 3


@pytest.mark.parametrize("table, band", [({4: 4.30e9, 3: 4.05e9}, 3), ({4: 3.70e9, 5: 3.95e9}, 5),
                                         ({4: 4.10e9}, 4), ({4: 3.85e9, 5: 4.03e9}, 5), ({4: 4.40e9, 3: 3.60e9}, 4)])
def test_choose_takes_the_band_nearest_4_ghz(monkeypatch, table, band):
    probed = []

    def probe(folder, asked, spent):
        probed.append(asked)
        return 1.0 / table[asked], 20e-12 * asked

    monkeypatch.setattr(stream, "probe", probe)
    found, period, edge = stream.choose(None, [])
    assert found == band
    assert period == pytest.approx(1.0 / table[band]) and edge == pytest.approx(20e-12 * band)
    assert probed == list(table)


def test_deck_sets_band_bits_and_data_source():
    text = stream.deck(5, [1, 0, 1], 10e-12, 60e-12, 1e-9, "run.txt")
    assert "VBAND0 BAND0_source 0 {vdd}" in text and "VBAND1 BAND1_source 0 {0}" in text
    assert "VBAND2 BAND2_source 0 {vdd}" in text
    assert "Vtxp txp COMMON PWL(" in text and "Rdatap txp BP 150" in text
    assert "v(xdivider.m1a)=0" in text and "xcomparator" not in text
    assert ".options method=trap klu" in text and "tran 0.5p 1e-09 0 2p" in text


def test_a_garbled_run_fails(tmp_path):
    path = tmp_path / "stream.txt"
    path.write_text("0 1 0 2\n1e-12 1 1e-12 2\n")
    with pytest.raises(lane.spice.SimulationError):
        lane.read(path, stream.NAMES)


def test_probe_deck_leaves_out_the_demux():
    text = stream.deck(4, [1, 0, 1], 0.0, 62.5e-12, 1e-9, "probe.txt", demux=False)
    assert "rx_demux" not in text and "xdemux" not in text and "DOUT" not in text
    assert "Xdivider CLK CLK2G CLK1G WCLK VDD 0 rx_divider" in text
    assert "v(xdivider.s1a)={vdd}" in text
