"""Small PNG plots for the datasheet."""

import matplotlib

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
import numpy  # noqa: E402


def _save(figure, axes, labels, title, path):
    axes.set_xlabel(labels[0])
    axes.set_ylabel(labels[1])
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def eye(time, value, unit, start, stop, path, title):
    """Overlay of two-UI traces of a differential waveform."""
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    step = unit / 40
    grid = numpy.arange(start, stop, step)
    samples = numpy.interp(grid, time, value)
    span = int(round(2 * unit / step))
    for first in range(0, samples.size - span, int(round(unit / step))):
        axes.plot(numpy.arange(span) * step / unit, 1e3 * samples[first:first + span], color="tab:blue", alpha=0.15, linewidth=0.8)
    _save(figure, axes, ("time (UI)", "differential (mV)"), title, path)


def loss_plot(frequency, loss, path, title):
    """Insertion loss against frequency up to 40 GHz, with the Nyquist frequency marked."""
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    keep = frequency <= 40e9
    axes.plot(frequency[keep] / 1e9, -loss[keep])
    axes.axvline(8, color="grey", linestyle=":")
    _save(figure, axes, ("frequency (GHz)", "S21 (dB)"), title, path)
