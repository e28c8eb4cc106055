"""Data and clocks of the detector decks' segments, for runs with a known lock point."""

import numpy

from caulix import blocks


def signals(time, early_q):
    """Data as the segments with 15 ps edges, CKI edges 0.3 UI late in the first segment and CKQ
    edges early_q UI earlier, each clock a cosine at the quarter rate."""
    unit, edge = blocks.UNIT, 15e-12
    points, level, index = [(0.0, -1.0)], -1.0, 0
    for shift, bits, _, _ in blocks.detector_segments():
        for bit in bits:
            new = 1.0 if bit else -1.0
            if new != level:
                moment = blocks.DATA_START + shift + index * unit
                points += [(moment - edge / 2, level), (moment + edge / 2, new)]
                level = new
            index += 1
    data = numpy.interp(time, *zip(*points))
    first = blocks.DATA_START + blocks.SHIFTS[0] + 0.8 * unit
    clock_i = numpy.cos(numpy.pi * (time - first) / (2 * unit))
    clock_q = numpy.cos(numpy.pi * (time - first - (1 - early_q) * unit) / (2 * unit))
    return data, clock_i, clock_q
