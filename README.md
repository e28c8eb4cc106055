# Caulix

Caulix is a 16 Gb/s NRZ receive slice for the host side of an optical
module's retimer, from pad to a 32-bit word, designed at transistor level on
the ASAP7 predictive 7 nm FinFET kit at 0.7 V (0.665 to 0.735 V, -40 to
105 C). Its clock is recovered by a quarter-rate linear phase detector whose
four CML latches also recover the data, so phase detection and decision
share one sampling instant. A weighted gm stage balances the detector's
error pulses against its reference pulses, and drives a series RC filter and
a four-stage CML ring. The technique follows S. Byun et al., "A 10Gb/s CMOS
CDR and DEMUX IC with a Quarter-Rate Linear Phase Detector", ISSCC 2006,
paper 18.7. This release is a pre-layout design: every figure comes from the
schematic or from the channel model, and nothing analog is drawn.

```
 PADP/PADN        +-------+   +--------+   4x CML latch   +-----------+
 --channel--150f--| term  |---| inbuf  |---+--L0..L3--+---| retime    |--c2c--demux 4:16--> DOUT[15:0] @1 GHz
                  | 2x50R |   | CML    |              |   | to CK90   |
                  +-------+   +--------+   XOR(Qk,Qk+1)  +-----------+
                                           AND windows -> ERR[3:0] REF[3:0]
                                                 |
 ring 4x CML --phases--> clkbuf (replicas)       v
   ^ band[2:0]                      gm stage (ERR 40 uA : REF 60 uA, trim[2:0])
   |                                             |
   +---- VCTRL <--- series RC filter <-----------+--- comparator on filter cap --> CMP
   ring -> c2c -> dividers /2 /4 /8 -> CLK2G, CLK1G, WCLK
```

## Results

Every figure below comes from a simulation of the schematic (transistors,
with estimated wire loads and no layout) or from the channel model. The run
"sign-off" is `signoff run signoff/caulix.toml` on commit 0c658ca, and "sim"
is `signoff sim signoff/caulix.toml BENCH --corner tt` on the same circuits.
Rows of the specification that are not met or not built stand in
`signoff/pending` with their reasons.

| Figure | Limit | tt | ss_hot | ff_cold | Run | Source |
|---|---|---|---|---|---|---|
| PRBS7 errors through the channel, lane | 0 | 0 | not run to the end | not run to the end | sign-off | schematic |
| PRBS7 bits compared, lane | at least 127 | 224 | | | sign-off | schematic |
| Energy of the lane | at most 2.5 pJ/bit | 1.34 pJ/bit (30.6 mA) | | | sign-off | schematic |
| Latency, pad to DOUT sample | | 30.2 UI | | | sign-off | schematic |
| Mean phase error over the compared bits, loop closed | | 0.030 UI | | | sign-off | schematic |
| Hand-over error of VCTRL | | 0.001 mV | | | sign-off | schematic |
| Eye width at the buffer output | | 0.763 UI | | | sign-off | schematic |
| Static phase offset of the lock point (magnitude) | at most 0.1 UI | 0.011 UI | 0.008 UI | 0.042 UI | sign-off (pd) | schematic |
| Detector gain at 0.5 transition density | about 20 uA/UI | 22.0 uA/UI | 22.3 uA/UI | 21.1 uA/UI | sign-off (pd) | schematic |
| Ring coverage, low end | at most 3.8 GHz | 3.18 GHz | 2.98 GHz | 3.24 GHz | sign-off (ring) | schematic |
| Ring coverage, high end | at least 4.2 GHz | 5.39 GHz | 4.52 GHz | 6.54 GHz | sign-off (ring) | schematic |
| Least band overlap, in percent of a step | at least 30% | 74% | 53% | 93% | sign-off (ring) | schematic |
| Largest band step | at most 300 MHz | 283 MHz | 196 MHz | 444 MHz | sign-off (ring) | schematic |
| Ring gain in band 4 | about 1.5 GHz/V | 1.68 GHz/V | 1.05 GHz/V | 2.66 GHz/V | sign-off (ring) | schematic |
| Channel loss at 8 GHz | at least 4 dB | 6.49 dB | | | sign-off (channel) | channel model |
| Nyquist swing at the pad | at most 152 mVppd | 146.7 mVppd | | | sign-off (channel) | channel model |
| Ladder pulse response against the inverse FFT of S21 | | 0.04% | | | sign-off (channel) | channel model |
| Divider from a 7.2 GHz clock | divides | yes, CLK2G duty 49.1% | | | sim (divider) | schematic |
| Demux errors, 160 bits, DOUT0 earliest | 0 | 0, order correct | | | sim (demux) | schematic |
| Demux window, data edge to CLK2G rising | | 7 to 242 ps | | | sim (demux) | schematic |
| Input buffer gain and bandwidth from the pads | at least 2, 10 GHz | 9.0 dB, 31.6 GHz | | | sim (buffer) | schematic |
| Buffer output for 150 mVppd at the pads | at least 300 mVppd | 390 mVppd | | | sim (buffer) | schematic |
| Latch swing, clock to Q, wrong decisions | at least 0.3 V | 0.40 V, 7.6 ps, 0 of 127 | | | sim (latch) | schematic |
| Retimer wrong bits | 0 | 0 of 128 | | | sim (retimer) | schematic |
| gm stage mismatch at trim code 4, OUT 0.20 / 0.35 / 0.50 V | | +2.5% / +1.2% / -0.2% | | | sim (gm) | schematic |
| gm stage leakage into OUT in HOLD, OUT 0.20 / 0.35 / 0.50 V | | -0.34 / -0.88 / -1.52 nA | | | sim (gm) | schematic |

The lane did not reach its comparison at the extremes in the sign-off run:
its probe in a second band failed the operating point (band 5 at ss_hot and
band 3 at ff_cold). Starting a new band from an earlier band's operating
point carried ss_hot through its probes in `signoff sim` of the lane at the
extremes on commit f42c8b9, but its 20 ns deck then stopped at 7.98 ns. The
three lane rows stand in `signoff/pending` until the extremes are closed.

![Channel loss](doc/channel_loss.png)

![Eye at the buffer output, lane at tt](doc/lane_eye_tt.png)

## Use

The project needs `signoff`, the sign-off command installed on the design
machine, ngspice with the kit's BSIM-CMG model compiled for OSDI, Icarus
Verilog 13, Verilator 5 and Yosys with read_slang. cocotb and the Python
packages come from `requirements.txt`. Only a run whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending` with its reason.

Run the lane at the typical corner (the first use makes a Python environment
in `build/venv`):

    make lane

Run the unit tests, the lint of the logic, the sign-off of every
configuration in `signoff/`, and print the open items:

    make test

`make model`, `make blocks`, `make stream`, `make leakage`, `make ring`,
`make pd` and the other block benches run one bench at the typical corner.
`make logic` runs the logic bench and the reset test, `make lint` reads the
logic with Verilator and Yosys and fails on any warning, and `make plots`
renews the plots in `doc/`. `python3 benches/logic.py --all` runs the whole
grid of acquisition and hand-over cases, of which CI runs a subset.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the slice top `rx_slice` |
| `rtl/` | the logic in SystemVerilog, one module a file, top `rx_logic` |
| `benches/` | ngspice decks and the command benches (`lane.py` for the lane and model benches, `stream.py`, `leakage.py`, `logic.py`, `channel.py`), the channel ladder and the behavioural stand-ins used to close the lane before the transistor blocks |
| `benches/logic/` | the cocotb bench of the logic around the link model, its wrapper and the reset test |
| `caulix/` | the channel model, the link model, the block decks behind it, the lane deck, PRBS comparison, mismatch draws, waveform measurements and plots |
| `tests/` | unit tests of the measurements and the models |
| `doc/` | block interfaces, registers, design review, design notes and plots |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
