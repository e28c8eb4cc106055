"""Channel bench: loss at 8 GHz, Nyquist swing at the pad, and pulse response against S21."""

import sys

import numpy

from caulix import spice
from caulix.plots import loss_plot
from caulix.waveform import pulse, swing

BIT = 62.5e-12
EDGE = 15e-12
STEP = 100e6
TOP = 200e9

AC = f"""
.include benches/host_channel.sp
V1 src 0 DC 0 AC 1
R1 src in 50
X1 in out host_channel
R2 out 0 50
.control
ac lin {int(TOP / STEP)} {STEP:g} {TOP:g}
wrdata channel_ac.txt real(v(out)) imag(v(out))
.endc
"""


def transmitter(name, bits, amplitude, start=100e-12):
    """PWL source of a bit sequence, 15 ps edges, levels of plus and minus amplitude."""
    points = [(0.0, -amplitude if bits[0] == 0 else amplitude)]
    for index, bit in enumerate(bits):
        level = amplitude if bit else -amplitude
        time = start + index * BIT
        points.append((time, points[-1][1]))
        points.append((time + EDGE, level))
    text = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
    return f"{name} PWL({text})"


def differential(bits, name, stop):
    """Both sides of the bench transmitter into the channel and an ideal 2 x 50 ohm load."""
    # A source of 480 mVppd EMF gives 240 mVppd into the matched load.
    return f"""
.include benches/host_channel.sp
{transmitter("Vp tp 0", bits, 0.12)}
{transmitter("Vn tn 0", [1 - bit for bit in bits], 0.12)}
R1 tp inp 50
R2 tn inn 50
X1 inp padp host_channel
X2 inn padn host_channel
R3 padp 0 50
R4 padn 0 50
.control
tran 0.5p {stop:g} 0 0.5p
wrdata {name}.txt v(padp)-v(padn)
.endc
"""


def main():
    folder = spice.workdir()

    # INSERTION LOSS
    seconds = []
    seconds.append(spice.run_timed("channel_ac", AC, folder, ["channel_ac.txt"])[1])
    data = spice.table(folder / "channel_ac.txt")
    frequency = data[:, 0]
    s21 = 2 * (data[:, 1] + 1j * data[:, 3])
    loss = -20 * numpy.log10(numpy.abs(s21))
    print(f"loss_8ghz_db = {numpy.interp(8e9, frequency, loss):.3f}")
    print(f"loss_4ghz_db = {numpy.interp(4e9, frequency, loss):.3f}")

    # NYQUIST PATTERN AT THE PAD
    stop = 4e-9
    seconds.append(spice.run_timed("channel_nyquist", differential([1, 0] * 30, "channel_nyquist", stop), folder,
                                   ["channel_nyquist.txt"])[1])
    wave = spice.table(folder / "channel_nyquist.txt")
    print(f"pad_nyquist_mvppd = {1e3 * swing(wave[:, 0], wave[:, 1], 2e-9, stop):.2f}")

    # PULSE RESPONSE AGAINST S21
    bits = [0] * 4 + [1] + [0] * 40
    seconds.append(spice.run_timed("channel_pulse", differential(bits, "channel_pulse", 3e-9), folder, ["channel_pulse.txt"])[1])
    wave = spice.table(folder / "channel_pulse.txt")
    time = wave[:, 0]
    measured = wave[:, 1] - wave[0, 1]
    expected = pulse(frequency, s21, time, start=100e-12 + 4 * BIT, width=BIT, edge=EDGE, amplitude=0.48)
    error = numpy.max(numpy.abs(measured - expected)) / numpy.max(numpy.abs(expected))
    print(f"pulse_peak_mv = {1e3 * measured.max():.2f}")
    print(f"pulse_error_pct = {100 * error:.3f}")
    print(f"cpu_minutes = {sum(seconds) / 60:.3f}")

    loss_plot(frequency, loss, folder / "channel_loss.png",
              f"Host channel with pad capacitance, channel bench ({numpy.interp(8e9, frequency, loss):.2f} dB at 8 GHz)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except spice.SimulationError as failure:
        print(f"channel bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
