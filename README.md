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

RESULTS_TABLE

## Use

The project needs `signoff`, the sign-off command installed on the design
machine, and ngspice with the kit's BSIM-CMG model compiled for OSDI. Only a
run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending` with its reason.

Run the lane at the typical corner (the first use makes a Python environment
in `build/venv`):

    make lane

Run the tests, the sign-off of every configuration in `signoff/`, and print
the open items:

    make test

`make ring`, `make pd`, `make divider`, `make demux` and `make channel` run
one bench at the typical corner, and `make plots` renews the plots in `doc/`.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the slice top `rx_slice` |
| `benches/` | ngspice decks and the command benches (`lane.py`, `channel.py`), the channel ladder and the behavioural stand-ins used to close the lane before the transistor blocks |
| `caulix/` | the channel model, the lane deck, PRBS comparison, waveform measurements and plots |
| `tests/` | unit tests of the measurements |
| `doc/` | block interfaces, design review, design notes and plots |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
