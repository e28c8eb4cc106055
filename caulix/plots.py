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


def training_plot(trace, path, title):
    """State, band, trim, VCTRL and count error against time, from a link's training trace."""
    time = numpy.array([sample[0] for sample in trace], dtype=float) * 1e6
    states = [sample[1] for sample in trace]
    names = list(dict.fromkeys(state for state in states if state is not None))
    figure, axes = pyplot.subplots(4, 1, figsize=(5, 5.6), dpi=100, sharex=True)

    # STATE
    index = numpy.array([names.index(state) if state is not None else numpy.nan for state in states])
    axes[0].step(time, index, where="post", color="tab:purple")
    axes[0].set_yticks(range(len(names)), names, fontsize=7)
    axes[0].set_title(title, fontsize=9)

    # CODES
    axes[1].step(time, [sample[2] for sample in trace], where="post", label="band")
    axes[1].step(time, [sample[3] for sample in trace], where="post", label="trim")
    axes[1].set_ylim(-0.5, 7.5)
    axes[1].set_ylabel("code")
    axes[1].legend(fontsize=7, loc="upper right")

    # VCTRL AND COUNT ERROR
    axes[2].plot(time, [1e3 * sample[4] for sample in trace], color="tab:green")
    axes[2].set_ylabel("VCTRL (mV)")
    error = numpy.array([numpy.nan if sample[5] is None else sample[5] for sample in trace], dtype=float)
    axes[3].plot(time, error, ".", color="tab:red", markersize=3)
    axes[3].set_yscale("symlog", linthresh=10)
    axes[3].set_ylabel("count error")
    axes[3].set_xlabel("time (us)")
    for each in axes:
        each.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def bathtub_plot(phase, rate, path, title, target=1e-12):
    """Estimated error rate against sampling phase, with the target rate marked."""
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    axes.semilogy(phase, numpy.maximum(rate, 1e-30))
    axes.axhline(target, color="grey", linestyle=":")
    axes.set_ylim(1e-30, 1)
    _save(figure, axes, ("sampling phase from the data centre (UI)", "estimated error rate"), title, path)


def jitter_tolerance_plot(frequency, tolerance, path, title, limit=(20e6, 0.35)):
    """Sinusoidal jitter tolerance against frequency, with the specification's point marked."""
    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    axes.loglog(numpy.asarray(frequency) / 1e6, tolerance, marker="o", markersize=3)
    axes.plot([limit[0] / 1e6], [limit[1]], marker="v", color="tab:red", linestyle="none",
              label=f"limit, {limit[1]:g} UIpp at {limit[0] / 1e6:g} MHz")
    axes.legend(fontsize=7)
    _save(figure, axes, ("jitter frequency (MHz)", "tolerance (UIpp)"), title, path)
