import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


# DECK RUNNER
# Each test runs the .control section of a bench deck unchanged, behind a netlist of ideal sources
# whose frequencies or steps are known, under the node and source names that the section reads.
def control(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert text.count(".control\n") == 1 and text.count(".endc\n") == 1
    return text[text.index(".control\n"):text.index(".endc\n") + len(".endc\n")]


def run(folder, bench, netlist):
    """Figures that the deck printed, and its whole output."""
    deck = folder / f"{bench}.sp"
    deck.write_text(netlist + control(bench) + ".end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            assert match.group(1) not in figures, f"{match.group(1)} printed twice"
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout


# IDEAL RING
# The ring's frequency is a known function of band, VCTRL, VFINE and temperature. The band bits
# step together, so the band index moves straight from one band to the next and pwl() gives each
# band its own offset, gain and curvature. Phase in cycles integrates on a 1 nF capacitor, and the
# four outputs are sines of it. VCTRL has 1 pF behind its 1 kohm, about three times the ring's
# load, so that points are read up to 10 mV short of their VCTRL and the correction along the
# local gain must take the rest out.
BANDS = 8
SWEEP_CELSIUS = 25


def pwl(values):
    return "pwl(v(bandindex), " + ", ".join(f"{band}, {value:g}" for band, value in enumerate(values)) + ")"


def ring_netlist(offsets, gains, curvatures, fine_gain=1.4e9, drift=-0.3e6, negative_node="C0N"):
    frequency = (f"{pwl(offsets)} + {pwl(gains)}*(v(vctrl) - 0.2) + {pwl(curvatures)}*(v(vctrl) - 0.2)^2"
                 f" + {fine_gain:g}*(v(vfine) - 0.35) + {drift:g}*(temper - {SWEEP_CELSIUS})")
    return f"""ideal ring
.param vdd=0.7
.csparam supply = {{vdd}}
.temp {SWEEP_CELSIUS}
VDD VDD 0 {{vdd}}
RLOAD VDD 0 1k
VTUNE TUNE 0 PWL(0 0.2 1n 0.2)
RTUNE TUNE VCTRL 1k
CTUNE VCTRL 0 1p
VFINE VFINE 0 PWL(0 0.35 1n 0.35)
VBAND0 BANDSOURCE0 0 PWL(0 0 1n 0)
RBAND0 BANDSOURCE0 BAND0 1k
VBAND1 BANDSOURCE1 0 PWL(0 0 1n 0)
RBAND1 BANDSOURCE1 BAND1 1k
VBAND2 BANDSOURCE2 0 PWL(0 0 1n 0)
RBAND2 BANDSOURCE2 BAND2 1k
BINDEX BANDINDEX 0 V = (v(band0) + 2*v(band1) + 4*v(band2))/{{vdd}}
BFREQUENCY FREQUENCY 0 V = {frequency}
BPHASE 0 PHASE I = 1e-9*v(frequency)*(time > 0)
CPHASE PHASE 0 1n
RPHASE PHASE 0 1e15
BC0P C0P 0 V = 0.5 + 0.15*sin(2*pi*v(phase))
BC0N {negative_node} 0 V = 0.5 - 0.15*sin(2*pi*v(phase))
BC90P C90P 0 V = 0.5 - 0.15*cos(2*pi*v(phase))
BC90N C90N 0 V = 0.5 + 0.15*cos(2*pi*v(phase))
.ic v(phase)=0
"""


class Ring:
    """The same ring in Python, and the figures that the specification defines on it."""

    def __init__(self, offsets, gains, curvatures, fine_gain=1.4e9, drift=-0.3e6):
        self.offsets, self.gains, self.curvatures = offsets, gains, curvatures
        self.fine_gain, self.drift = fine_gain, drift

    def frequency(self, band, vctrl=0.35, vfine=0.35, celsius=SWEEP_CELSIUS):
        step = vctrl - 0.2
        return (self.offsets[band] + self.gains[band]*step + self.curvatures[band]*step**2
                + self.fine_gain*(vfine - 0.35) + self.drift*(celsius - SWEEP_CELSIUS))

    def local_gain(self, band, vctrl):
        return self.gains[band] + 2*self.curvatures[band]*(vctrl - 0.2)

    def gain_ratio(self):
        ratios = []
        for band in range(BANDS):
            local = [self.local_gain(band, 0.2 + 0.075*point) for point in range(5)]
            ratios.append(max(local)/min(local))
        return max(ratios)

    def fine_needed(self):
        # Band nearest 4 GHz at VREF, then half a band step either side of it at each end
        def nearest(bands, celsius):
            return min(bands, key=lambda band: abs(self.frequency(band, celsius=celsius) - 4e9))
        centre = nearest(range(1, 7), SWEEP_CELSIUS)
        scanned = [centre - 1, centre, centre + 1]
        needed = []
        for celsius, other in ((-40, 105), (105, -40)):
            pick = nearest(scanned, celsius)
            reference = self.frequency(pick, celsius=celsius)
            for side in (-1, 1):
                neighbour = pick + side if pick + side in scanned else pick - side
                goal = reference + side*abs(self.frequency(neighbour, celsius=celsius) - reference)/2
                for end in (celsius, other):
                    needed.append(0.35 + (goal - self.frequency(pick, celsius=end))/self.fine_gain)
        return min(needed), max(needed)

    def fine_use(self):
        return 100*max(abs(volts - 0.35) for volts in self.fine_needed())/0.25


def overlapping(gain=1.3e9, curvature=1.0e9):
    # Bands 3.50 to 4.06 GHz at VCTRL 0.20 V, each about 0.48 GHz wide, all overlapping
    offsets = [3.5e9 + 0.08e9*band for band in range(BANDS)]
    return offsets, [gain]*BANDS, [curvature]*BANDS


def run_ring(tmp_path, ring):
    figures, _ = run(tmp_path, "ring", ring_netlist(ring.offsets, ring.gains, ring.curvatures, ring.fine_gain,
                                                    ring.drift))
    return figures


# RING COVERAGE
def test_ring_coverage_spans_all_overlapping_bands(tmp_path):
    ring = Ring(*overlapping())
    figures = run_ring(tmp_path, ring)
    assert figures["cases_failed"] == 0
    assert figures["ring_current_ma"] == pytest.approx(0.7)
    assert figures["covered_low_ghz"] == pytest.approx(ring.frequency(0, 0.2)/1e9, abs=1e-3)
    assert figures["covered_high_ghz"] == pytest.approx(ring.frequency(7, 0.5)/1e9, abs=1e-3)


def test_ring_coverage_starts_above_a_gap_below_4_ghz(tmp_path):
    offsets, gains, curvatures = overlapping()
    offsets[:2] = [2.9e9, 3.0e9]
    ring = Ring(offsets, gains, curvatures)
    figures = run_ring(tmp_path, ring)
    assert ring.frequency(1, 0.5) < ring.frequency(2, 0.2)
    assert figures["covered_low_ghz"] == pytest.approx(ring.frequency(2, 0.2)/1e9, abs=1e-3)
    assert figures["covered_high_ghz"] == pytest.approx(ring.frequency(7, 0.5)/1e9, abs=1e-3)


def test_ring_coverage_ends_below_a_gap_above_4_ghz(tmp_path):
    offsets, gains, curvatures = overlapping()
    offsets[6:] = [5.0e9, 5.1e9]
    ring = Ring(offsets, gains, curvatures)
    figures = run_ring(tmp_path, ring)
    assert ring.frequency(5, 0.5) < ring.frequency(6, 0.2)
    assert figures["covered_low_ghz"] == pytest.approx(ring.frequency(0, 0.2)/1e9, abs=1e-3)
    assert figures["covered_high_ghz"] == pytest.approx(ring.frequency(5, 0.5)/1e9, abs=1e-3)


# RING LOCAL GAIN
@pytest.mark.parametrize("worst", [1, 6])
def test_ring_gain_ratio_is_the_worst_band(tmp_path, worst):
    offsets, gains, curvatures = overlapping()
    curvatures[worst] = 2.5e9
    curvatures[7 - worst] = -1.0e9
    ring = Ring(offsets, gains, curvatures)
    figures = run_ring(tmp_path, ring)
    assert ring.gain_ratio() == pytest.approx((1.3 + 2*2.5*0.3)/1.3)
    assert figures["gain_ratio_max"] == pytest.approx(ring.gain_ratio(), abs=0.01)
    for band in (worst, 7 - worst):
        for point in range(5):
            vctrl = 0.2 + 0.075*point
            printed = figures[f"band{band}_gain{round(vctrl*1000)}_ghz_per_v"]
            assert printed == pytest.approx(ring.local_gain(band, vctrl)/1e9, abs=0.01)


# RING FINE RANGE USE
def stepped(below, above):
    # Band 4 at 4.00 GHz at VREF, its neighbours the given steps below and above it
    offsets, gains, curvatures = overlapping()
    offsets = [offset - 37.5e6 for offset in offsets]
    offsets[3], offsets[5] = offsets[4] - below, offsets[4] + above
    return offsets, gains, curvatures


@pytest.mark.parametrize("below, above", [(60e6, 100e6), (100e6, 60e6)])
def test_ring_fine_use_holds_4_ghz_across_temperature(tmp_path, below, above):
    ring = Ring(*stepped(below, above), fine_gain=1.4e9, drift=-0.1e6)
    figures = run_ring(tmp_path, ring)
    # 145 C of drift, 14.5 MHz, and half the larger step, over 1.4 GHz/V and 0.25 V
    assert ring.fine_use() == pytest.approx(100*(14.5e6 + max(below, above)/2)/1.4e9/0.25)
    assert figures["fine_use_pct"] == pytest.approx(ring.fine_use(), abs=0.2)
    low, high = ring.fine_needed()
    assert figures["fine_needed_low_v"] == pytest.approx(low, abs=0.5e-3)
    assert figures["fine_needed_high_v"] == pytest.approx(high, abs=0.5e-3)
    assert figures["fine_band_cold"] == figures["fine_band_hot"] == 4


def test_ring_fine_use_fails_where_vfine_moves_nothing(tmp_path):
    ring = Ring(*overlapping(), fine_gain=0.0)
    figures = run_ring(tmp_path, ring)
    assert figures["fine_use_pct"] > 100


# RING FAILURES
def test_ring_that_stops_in_one_band_prints_no_band_figures(tmp_path):
    offsets, gains, curvatures = overlapping()
    offsets[5], gains[5], curvatures[5] = 0.0, 0.0, 0.0
    figures, output = run(tmp_path, "ring", ring_netlist(offsets, gains, curvatures, drift=0.0))
    assert figures["cases_failed"] >= 5
    assert "band sweep failed" in output and "fine scan failed" in output
    for name in ("covered_low_ghz", "covered_high_ghz", "gain_ratio_max", "fine_use_pct"):
        assert name not in figures


def test_ring_without_its_negative_output_prints_no_band_figures(tmp_path):
    figures, output = run(tmp_path, "ring", ring_netlist(*overlapping(), negative_node="C0NOTHER"))
    assert figures["cases_failed"] >= 40
    assert "band sweep failed" in output and "fine scan failed" in output
    for name in ("covered_low_ghz", "covered_high_ghz", "gain_ratio_max", "fine_use_pct"):
        assert name not in figures


# IDEAL CENTRING PUMP
# VFINE steps by known amounts between the reads, scaled by tilt across the start voltage so that
# the largest step lies at one end of the range or the other. CUP carries pulses of 1.1 and
# 2.5 ns between its mid-swing crossings, and the supply draws 20 uA. Under reset VFINE falls to
# VREF with 0.5 us.
def centring_netlist(steps, tilt=0.0, fine_node="VFINE"):
    up_short, down_short, up_long, down_long = steps
    return f"""ideal centring pump
.param vdd=0.7 start=0.35 reset=0
.param scale={{1 + {tilt}*(start - 0.35)/0.25}}
.param level0={{start}} level1={{level0 + {up_short}m*scale}} level2={{level1 - {down_short}m*scale}}
.param level3={{level2 + {up_long}m*scale}} level4={{level3 - {down_long}m*scale}}
VDD VDD 0 {{vdd}}
RLOAD VDD 0 35k
VHALF HALF 0 {{vdd/2}}
VREF VREF 0 0.35
VCUP CUP 0 PWL(0 0 2n 0 2.02n 0.7 3.1n 0.7 3.12n 0 10n 0 10.02n 0.7 12.5n 0.7 12.52n 0)
VLADDER LADDER 0 PWL(0 {{level0}} 3n {{level0}} 3.1n {{level1}} 7n {{level1}} 7.1n {{level2}} 12n {{level2}} 12.1n {{level3}} 17n {{level3}} 17.1n {{level4}})
BFINE {fine_node} 0 V = {{reset}}*(0.35 + ({{start}} - 0.35)*exp(-max(time - 1n, 0)/0.5u)) + (1 - {{reset}})*v(ladder)
"""


# CENTRING STEP
@pytest.mark.parametrize("tilt, worst", [(0.2, 600), (-0.2, 100)])
def test_centring_step_is_the_largest_step_at_either_end(tmp_path, tilt, worst):
    figures, _ = run(tmp_path, "centring", centring_netlist((0.12, 0.10, 0.27, 0.25), tilt))
    assert figures[f"up_mv_{worst}_long"] == pytest.approx(0.27*1.2, abs=1e-4)
    assert figures["step_max_mv"] == pytest.approx(0.27*1.2, abs=1e-4)
    assert figures["step_min_mv"] == pytest.approx(0.10*0.8, abs=1e-4)
    assert figures["step_sign"] == 1
    assert figures["width_ns_short"] == pytest.approx(1.1, abs=1e-3)
    assert figures["width_ns_long"] == pytest.approx(2.5, abs=1e-3)
    assert figures["supply_ua"] == pytest.approx(20, abs=0.01)


def test_centring_step_of_a_pump_wired_backwards_keeps_its_size(tmp_path):
    figures, _ = run(tmp_path, "centring", centring_netlist((-0.12, -0.10, -0.27, -0.25)))
    assert figures["up_mv_350_long"] == pytest.approx(-0.27, abs=1e-4)
    assert figures["step_max_mv"] == pytest.approx(0.27, abs=1e-4)
    assert figures["step_sign"] == -1


@pytest.mark.parametrize("steps, largest", [((0.12, 0.10, 0.27, -0.40), 0.40), ((0.12, -0.10, 0.27, 0.25), 0.27)])
def test_centring_one_step_the_wrong_way_sets_the_sign(tmp_path, steps, largest):
    figures, _ = run(tmp_path, "centring", centring_netlist(steps))
    assert figures["step_max_mv"] == pytest.approx(largest, abs=1e-4)
    assert figures["step_min_mv"] == pytest.approx(0.10, abs=1e-4)
    assert figures["step_sign"] == -1


def test_centring_without_vfine_prints_no_step(tmp_path):
    figures, output = run(tmp_path, "centring", centring_netlist((0.12, 0.10, 0.27, 0.25), fine_node="VOTHER"))
    assert "steps not read at 3 starts" in output
    assert figures["width_ns_short"] == pytest.approx(1.1, abs=1e-3)
    for name in ("step_max_mv", "step_min_mv", "step_sign", "up_mv_350_short", "reset_settle_us_100"):
        assert name not in figures
