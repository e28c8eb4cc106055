"""PRBS patterns and the comparison of received words with the bits sent."""

import dataclasses

import numpy

TAPS = {7: (7, 6), 31: (31, 28)}


class ComparisonError(ValueError):
    """The received words cannot be compared with the bits sent."""


def prbs(order, count, seed=None):
    """PRBS of x^order + x^tap + 1, as in the usual test patterns, from a nonzero seed."""
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}")
    first, second = TAPS[order]
    state = seed if seed is not None else (1 << order) - 1
    if not 0 < state < (1 << order):
        raise ValueError("the seed must be nonzero and fit the register")
    bits = []
    for _ in range(count):
        new = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | new) & ((1 << order) - 1)
        bits.append(new)
    return numpy.array(bits, dtype=int)


@dataclasses.dataclass
class Comparison:
    bit_errors: int
    bits_compared: int
    offset: int             # index of the sent bit that is DOUT[0] of the first compared word
    latency_ui: float       # from that bit leaving the transmitter to its word being sampled
    first_word: int


def compare(words, word_times, sent, start, unit, settle, width=16, least=0):
    """Align received words with the sent bits and count the errors.

    words holds one row of `width` bits per word, bit 0 the earliest. Words sampled
    before `settle` are left out. The offset with the fewest errors wins, and of
    equal ones the shortest latency.
    """
    words = numpy.asarray(words)
    sent = numpy.asarray(sent)
    word_times = numpy.asarray(word_times, dtype=float)
    if words.ndim != 2 or words.shape[1] != width or words.shape[0] != word_times.size:
        raise ComparisonError(f"words must be rows of {width} bits, one time each")
    if not numpy.isin(words, (0, 1)).all() or not numpy.isin(sent, (0, 1)).all():
        raise ComparisonError("words and sent bits must be 0 or 1")
    if numpy.any(numpy.diff(word_times) <= 0):
        raise ComparisonError("word times must rise")
    keep = word_times >= settle
    first = int(numpy.argmax(keep)) if keep.any() else words.shape[0]
    received = words[keep].reshape(-1)
    if received.size == 0 or received.size < least:
        raise ComparisonError(f"only {received.size} bits arrived after {settle:g} s, {least} needed")
    best = None
    for offset in range(0, sent.size - received.size + 1):
        latency = (word_times[first] - start) / unit - offset
        if latency < 0:
            break
        errors = int(numpy.count_nonzero(sent[offset:offset + received.size] != received))
        if best is None or errors < best.bit_errors or (errors == best.bit_errors and latency < best.latency_ui):
            best = Comparison(errors, int(received.size), offset, latency, first)
    if best is None:
        raise ComparisonError("no sent bit precedes the first compared word")
    return best
