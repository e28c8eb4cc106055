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
with estimated wire loads and no layout), from the link model with block
figures simulated at the same corner, from the channel model, or from the
logic in Icarus. The run "sign-off" is `signoff run signoff/caulix.toml`
inside `.ci/run` in a fresh clone of commit 1fade98, and "sim" is
`signoff sim signoff/caulix.toml BENCH --corner C` on the commit named.
Every bench of that run ran all of its own decks, with nothing shared
between benches.
Rows of the specification that are not met or not built stand in
`signoff/pending` with their reasons.

### Lane on transistors

The lane measures the blocks at its corner, lets the real logic acquire on
the link model from RESET to TRACK, and runs the whole transistor slice for
15 ns from the band, trim, VCTRL and lock phase that the logic found, with
its loop closed.

| Figure | Limit | tt | ss_hot | ff_cold | Run | Source |
|---|---|---|---|---|---|---|
| PRBS7 errors through the channel | 0 | 0 | 0 | 0 | sign-off (lane) | schematic |
| PRBS7 bits compared | at least 127 | 144 | 144 | 144 | sign-off (lane) | schematic |
| Energy of the lane | at most 2.5 pJ/bit | 1.35 pJ/bit (31.0 mA) | 1.08 pJ/bit (26.0 mA) | 1.73 pJ/bit (37.7 mA) | sign-off (lane) | schematic |
| Band and trim found by the logic on the model | | 3, 3 | 3, 2 | 6, 4 | sign-off (lane) | model and RTL |
| Acquisition time on the model, RESET to LOCKED | | 433 us | 423 us | 364 us | sign-off (lane) | model and RTL |
| Hand-over error of the model's VCTRL | 1 mV in the plan | 6.8 mV | 9.5 mV | 5.5 mV | sign-off (lane) | schematic |
| The same after one step and a second probe | | 0.08 mV | 0.34 mV | -0.39 mV | sign-off (lane) | schematic |
| VFINE against the model's value at the hand-over | | -0.25 mV | -0.22 mV | -0.33 mV | sign-off (lane) | schematic |
| Mean phase error over the compared bits | | +0.039 UI | +0.005 UI | +0.043 UI | sign-off (lane) | schematic |
| Latency, pad to DOUT sample | | 30.5 UI | 31.0 UI | 30.2 UI | sign-off (lane) | schematic |
| Eye width at the buffer output | | 0.771 UI | 0.764 UI | 0.776 UI | sign-off (lane) | schematic |
| The same in the model | | 0.741 UI | 0.733 UI | 0.752 UI | sign-off (lane) | model |
| Model against transistor eye width | at most 20% | 3.9% | 4.1% | 3.1% | sign-off (lane) | model and schematic |

### Link model

Error rates are estimates from the Gaussian tail of the sampled margin, with
0.01 UI rms of random jitter and no device noise. ngspice's devices are
silent in transient, and a short run proves no low error rate.

| Figure | Limit | tt | ss_hot | ff_cold | Run | Source |
|---|---|---|---|---|---|---|
| Jitter tolerance at 20 MHz, estimated 1e-12 | at least 0.35 UIpp | 0.57 UIpp | 0.48 UIpp | 0.61 UIpp | sign-off (model) | model |
| Statistical eye width, estimated 1e-12 (stretch) | at least 0.45 UI | 0.482 UI | 0.481 UI | 0.481 UI | sign-off (model) | model |
| Latch setup and hold against the buffer's crossings | | 0.094, -0.078 UI | 0.110, -0.094 UI | 0.086, -0.066 UI | sign-off (model) | schematic |
| Latch phases against ideal quarters, most from the mean | | 0.005 UI | 0.005 UI | 0.005 UI | sign-off (model) | schematic |
| First errors of the sliding PRBS7 run, transistors and model | | -0.400, +0.475 UI both | -0.400, +0.475 UI both | -0.400, +0.475 UI both | sign-off (model) | schematic and model |
| Model against transistors on those first errors (own row) | at most 0.05 UI | 0.000 UI | 0.000 UI | 0.000 UI | sign-off (model) | schematic and model |
| Proportional bandwidth and damping | 19 MHz, 1.2 in the plan | 18.4 MHz, 1.14 | 19.2 MHz, 1.31 | 18.1 MHz, 0.99 | sign-off (model) | model |
| Detector gain at 0.5 transition density | about 20 uA/UI | 19.4 uA/UI | 18.9 uA/UI | 19.9 uA/UI | sign-off (model) | model from schematic |

The model's sampler comes from two sampler decks at the corner, which give
the latch's setup and hold, each latch's phase and the buffer's delay beyond
the model's, and the model samples bit n on latch n modulo 4. A PRBS7 run on
the transistors, whose sampling phase slides across the bit, makes its first
errors on the decisions that the model predicts at every corner. A decision
moves the phase by 0.008 UI, which bounds that comparison. With the coupling
capacitors' tail in the model's pad response, the model's eye at the buffer
output reads 3 to 4% narrower than the lane's, against under 1% before, while
the front-end deck of the same bits agrees within 0.4%.

### Logic

| Figure | Limit | Result | Run | Source |
|---|---|---|---|---|
| Failed cases of the logic bench around the model | 0 | 0 of 32 | sign-off (logic) | RTL and model |
| Output bits unknown after reset, random inputs | 0 | 0 over 6020 WCLK | sign-off (logic) | RTL in Icarus |
| Lint, Verilator and Yosys with read_slang | no warning | none | `make lint` in `.ci/run` | RTL |
| Cells after Yosys's generic synthesis | | 2963, of which 492 flip-flops | Yosys, commit 0fd70dd | RTL |

### Blocks

| Figure | Limit | tt | ss_hot | ff_cold | Run | Source |
|---|---|---|---|---|---|---|
| Input offset of buffer and latch, mean magnitude plus 3 sigma, 30 seeds | at most 20 mV | 9.44 mV | 11.49 mV | 8.44 mV | sign-off (offset) | schematic |
| UP/DN charge mismatch after the search, worst of 10 seeds | at most 5% | 3.02% | 3.77% | 3.23% | sign-off (trim) | schematic |
| The same at OUT = 0.20 and 0.50 V, before centring | | 4.54%, 3.44% | 8.02%, 6.71% | 3.14%, 4.24% | sign-off (trim) | schematic |
| Static phase offset of the lock point, worst of 10 seeds at their codes | at most 0.1 UI | 0.085 UI | 0.101 UI (unmet) | 0.144 UI (unmet) | sign-off (pd) | schematic |
| The same for the worst seed at OUT = 0.20 and 0.50 V, before centring | | 0.084, 0.084 UI | 0.080, 0.155 UI | 0.156, 0.132 UI | sign-off (pd) | schematic |
| Detector gain at 0.5 transition density, least of 10 seeds | about 20 uA/UI | 18.6 uA/UI | 17.5 uA/UI | 19.0 uA/UI | sign-off (pd) | schematic |
| Data path on the real ring's clocks, PRBS7 errors (own row) | 0 | 0 of 144 | 0 of 144 | 0 of 144 | sign-off (stream) | schematic |
| Net leakage onto the loop capacitor, FLL and HOLD, 5 seeds (own row) | at most 0.25 nA | 0.136 nA (with 105 C) | 0.191 nA | 0.095 nA | sign-off (leakage) | schematic |
| Fine capacitor's leakage at 105 C against one centring step (own row) | at most 0.1 | 0.020 | 0.044 | 0.010 | sign-off (leakage) | schematic |
| Largest centring step on VFINE, magnitude (own row) | at most 0.3 mV | 0.154 mV | 0.154 mV | 0.160 mV | sign-off (centring) | schematic |
| Every centring step the way its pulse commands (own row) | +1 | +1 | +1 | +1 | sign-off (centring) | schematic |
| Ring coverage, low end | at most 3.8 GHz | 3.56 GHz | 3.69 GHz | 3.31 GHz | sign-off (ring) | schematic |
| Ring coverage, high end | at least 4.2 GHz | 4.52 GHz | 4.54 GHz | 4.30 GHz | sign-off (ring) | schematic |
| Least band overlap, in percent of a step | at least 30% | 569% | 558% | 527% | sign-off (ring) | schematic |
| Largest band step | at most 300 MHz | 81 MHz | 70 MHz | 87 MHz | sign-off (ring) | schematic |
| Local gain within a band, least and most, and their ratio (own row, ratio at most 2) | | 1.22 to 2.23 GHz/V, 1.43 | 1.13 to 1.75 GHz/V, 1.28 | 1.05 to 1.97 GHz/V, 1.48 | sign-off (ring) | schematic |
| VFINE used to hold 4 GHz from -40 to 105 C, of its half range (own row) | at most 83% | 17% | 35% | 13% | sign-off (ring) | schematic |
| gm stage ratio spread over OUT = 0.30 to 0.40 V, worst code (own row) | at most 1% | 0.26% | 0.69% | 0.57% | sign-off (gm) | schematic |
| Channel loss at 8 GHz | at least 4 dB | 6.49 dB | | | sign-off (channel) | channel model |
| Nyquist swing at the pad | at most 152 mVppd | 146.7 mVppd | | | sign-off (channel) | channel model |
| Ladder pulse response against the inverse FFT of S21 | | 0.04% | | | sign-off (channel) | channel model |
| Retimer wrong bits, clocks with 60 ps edges | 0 | 0 of 128 | 0 of 128 | 0 of 128 | sim (retimer), commit 8fbf639 | schematic |
| gm stage mismatch at trim code 4, OUT 0.20 / 0.35 / 0.50 V | | +2.6 / +1.0 / -0.4% | +7.8 / +3.6 / -1.9% | -0.3 / -1.3 / -2.2% | sim (gm), commit 8fbf639 | schematic |
| gm stage leakage into OUT in HOLD, OUT 0.20 / 0.35 / 0.50 V | | -0.002 / -0.017 / -0.060 nA | +0.002 / -0.016 / -0.157 nA | -0.003 / -0.023 / -0.082 nA | sim (gm), commit 8fbf639 | schematic |
| Divider from a 7.2 GHz clock | divides | yes, CLK2G duty 49.1% | | | sim (divider), commit 0c658ca | schematic |
| Demux errors, 160 bits, DOUT0 earliest | 0 | 0, order correct | | | sim (demux), commit 0c658ca | schematic |
| Demux window, data edge to CLK2G rising | | 7 to 242 ps | | | sim (demux), commit 0c658ca | schematic |
| Input buffer gain and bandwidth from the pads | at least 2, 10 GHz | 9.0 dB, 31.6 GHz | | | sim (buffer), commit 0c658ca | schematic |
| Buffer output for 150 mVppd at the pads | at least 300 mVppd | 390 mVppd | | | sim (buffer), commit 0c658ca | schematic |
| Latch swing, clock to Q, wrong decisions | at least 0.3 V | 0.40 V, 7.6 ps, 0 of 127 | | | sim (latch), commit 0c658ca | schematic |

lock_offset misses at every corner and charge_mismatch at ss_hot. CAL now
pulses each of the four paths every other ring period from one divider, PD
and CAL share one steering pair a path, a swing reference holds the CAL
gates' swing, and the nominal detector locks within 0.0095 UI of the data
centre (design notes). In the `.ci/run` of commit 116f908 the pd bench locks
0.129 and 0.128 UI from the data centre at tt and ff_cold and fails at
ss_hot on seed 5, and the trim bench leaves 4.38%, 14.31% and 4.19% on the
data pattern. The rows stand in `signoff/pending` with their best figures,
as do the logic's flow, two of the four planted faults and the parts not
yet built.

`doc/margins.rst` gives every row at each corner with 0.15 fF and with
0.30 fF on every local net. At 0.30 fF the stream bench makes one error in
144 bits at ss_hot, so stream_errors is missed there, which also stands in
`signoff/pending`.
The two planted circuit faults (`tests/faults/`) are caught in the sign-off
run: the fine capacitor written 2.4 pF moves centring_step, and one buffer
load written 1500 ohm moves the model's jitter tolerance.

![Channel loss](doc/channel_loss.png)

![Eye at the buffer output, lane at tt](doc/lane_eye_tt.png)

![Acquisition by the logic on the model at tt](doc/training_tt.png)

![Bathtub at tt, model](doc/bathtub_tt.png)

![Jitter tolerance at tt, model](doc/jitter_tolerance_tt.png)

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

`make model`, `make blocks`, `make stream`, `make leakage`, `make offset`,
`make centring`, `make trim`, `make ring`, `make pd` and the other block
benches run one bench at the typical corner. After `make signoff`,
`make wires` runs the sign-off's rows again with 0.30 fF on every local net
and writes `doc/margins.rst` and `doc/margins.png` from the two runs.
`make -j2 crossed` runs each block's shortest bench at the four crossings of
process, supply, temperature and passives that the specification's ranges
allow, and at ss_hot and ff_cold, outside CI. Its record and failures are
in the design review, section Crossed corners.
`make logic` runs the logic bench and the reset test, `make lint` reads the
logic with Verilator and Yosys and fails on any warning, and `make plots`
renews the plots in `doc/`. `python3 benches/logic.py --all` runs the whole
grid of acquisition and hand-over cases, of which CI runs a subset.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the slice top `rx_slice` |
| `rtl/` | the logic in SystemVerilog, one module a file, top `rx_logic` |
| `benches/` | ngspice decks and the command benches (`lane.py` for the lane and model benches, `stream.py`, `leakage.py`, `offset.py`, `trim.py`, `pd.py`, `logic.py`, `channel.py`), the channel ladder and the behavioural stand-ins used to close the lane before the transistor blocks |
| `benches/logic/` | the cocotb bench of the logic around the link model, its wrapper and the reset test |
| `caulix/` | the channel model, the link model, the block decks behind it, the lane deck, PRBS comparison, mismatch draws, waveform measurements and plots |
| `tests/` | unit tests of the measurements and the models, test inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | block interfaces, registers, design review, design notes, margins at doubled wire loads and plots |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
