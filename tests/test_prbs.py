import numpy
import pytest

from caulix.prbs import ComparisonError, compare, prbs

UNIT = 62.5e-12


def test_prbs7_repeats_after_127_bits():
    bits = prbs(7, 127 * 3)
    assert bits[:127].sum() == 64
    assert numpy.array_equal(bits[:127], bits[127:254])
    assert not numpy.array_equal(bits[:126], bits[1:127])


def test_prbs7_runs_are_at_most_seven():
    bits = prbs(7, 254)
    longest = max(len(run) for run in "".join(map(str, bits)).replace("01", "0 1").replace("10", "1 0").split())
    assert longest == 7


def received(sent, offset, count, first_time, start=0.0):
    """Words of 16 bits starting at sent[offset], sampled every 16 UI from first_time."""
    words = sent[offset:offset + 16 * count].reshape(count, 16)
    times = first_time + numpy.arange(count) * 16 * UNIT
    return words, times


def test_known_latency_and_word_offset():
    sent = prbs(7, 400)
    offset = 37
    latency = 29.0
    words, times = received(sent, offset, 10, (offset + latency) * UNIT)
    result = compare(words, times, sent, 0.0, UNIT, settle=0.0, least=128)
    assert result.bit_errors == 0
    assert result.bits_compared == 160
    assert result.offset == offset
    assert result.latency_ui == pytest.approx(latency)


def test_errors_are_counted_where_they_fall():
    sent = prbs(7, 400)
    words, times = received(sent, 40, 10, 70 * UNIT)
    words = words.copy()
    words[3, 5] ^= 1
    words[7, 15] ^= 1
    result = compare(words, times, sent, 0.0, UNIT, settle=0.0)
    assert result.bit_errors == 2
    assert result.offset == 40


def test_words_before_settling_are_left_out():
    sent = prbs(7, 400)
    words, times = received(sent, 20, 12, 50 * UNIT)
    words = words.copy()
    words[:2] = 1
    result = compare(words, times, sent, 0.0, UNIT, settle=times[2])
    assert result.bit_errors == 0
    assert result.bits_compared == 160
    assert result.first_word == 2


def test_swapped_bit_order_is_caught():
    sent = prbs(7, 400)
    words, times = received(sent, 40, 10, 70 * UNIT)
    result = compare(words[:, ::-1], times, sent, 0.0, UNIT, settle=0.0)
    assert result.bit_errors > 20


def test_inverted_data_is_caught():
    sent = prbs(7, 400)
    words, times = received(sent, 40, 10, 70 * UNIT)
    assert compare(1 - words, times, sent, 0.0, UNIT, settle=0.0).bit_errors > 20


def test_too_few_bits_fail():
    sent = prbs(7, 400)
    words, times = received(sent, 40, 4, 70 * UNIT)
    with pytest.raises(ComparisonError):
        compare(words, times, sent, 0.0, UNIT, settle=0.0, least=127)


def test_garbled_words_fail():
    sent = prbs(7, 400)
    words, times = received(sent, 40, 10, 70 * UNIT)
    with pytest.raises(ComparisonError):
        compare(words[:, :15], times, sent, 0.0, UNIT, settle=0.0)
    bad = words.copy()
    bad[0, 0] = 2
    with pytest.raises(ComparisonError):
        compare(bad, times, sent, 0.0, UNIT, settle=0.0)
    with pytest.raises(ComparisonError):
        compare(words, times[::-1], sent, 0.0, UNIT, settle=0.0)
