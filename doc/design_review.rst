Design review
=============

The plan was reviewed against the specification before any circuit was
drawn, independently of its writing, by reading and arithmetic.
A second reading of the plan and the specification added the cases S1 to S5.
Each finding below was reproduced by recomputing its numbers, and the plan
carries the fix. No limit of the specification was eased.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 1 GHz/V over 0.3 V gives 300 MHz a band against a 300 MHz step, so the
       bands do not overlap and cannot hold 3.8 to 4.2 GHz at both extremes.
     - serious
     - Ring gain 1.5 GHz/V, step at most 300 MHz, overlap at least 30% of a
       step, bands from 2.8 to 5.35 GHz at tt, filter 1 kohm and 45 pF.
     - ring bench at every corner in the sign-off run: continuous coverage
       3.18 to 5.39 GHz (tt), 2.98 to 4.52 GHz (ss_hot) and 3.24 to 6.54 GHz
       (ff_cold), least overlap 53% of a step (schematic). The bands start at
       3.18 GHz rather than 2.8 GHz, because the band varactors do not follow
       cscale (design notes).
   * - R2
     - A ring that reaches 4.2 GHz at ss_hot reaches about 7 GHz at ff_cold,
       above what the dividers and logic were timed for.
     - serious
     - The ring bench measures its maximum, and the converter, dividers and
       demux are simulated at 7.2 GHz.
     - ring bench ``max_ghz`` of 6.54 GHz at ff_cold, and the divider bench,
       which divides a 7.2 GHz clock correctly at tt (``signoff sim``,
       schematic).
   * - R3
     - One 5 uA pump pulse a count moves the ring 83 ppm, so the FLL cannot
       close half a band step before its time-out.
     - serious
     - A proportional FLL that holds the pump for a time set by the count
       error, capped at 1024 WCLK, with a time-out of 12 counts.
     - logic bench (``make logic``, RTL in Icarus around the link model at
       the design values): acquisition from band 0 and from band 7 with
       residuals of -150, 0 and +150 MHz at local ring gains of 0.47, 1.5
       and 3.58 GHz/V reaches LOCKED in 207 to 471 us in every case (ten
       cases in CI, 51 in ``benches/logic.py --all``). The FLL halves its
       gain on an overshoot and doubles it when the error does not shrink.
   * - R4
     - With 8192 counts of 122 ppm and a count off by two, a hand-over at 3
       counts can hide 470 ppm.
     - moderate
     - 4096 reference cycles (16384 counts, 61 ppm each) and a hand-over at
       4 counts or fewer.
     - logic bench: with the ring held at +350, +410, +480 and -410 ppm and
       the pump made ineffective, the counts read 5 to 8 and no case hands
       over above 400 ppm.
   * - R5
     - With the reference stopped, no count completes and the sequencer hangs.
     - moderate
     - Every count is bounded at 32768 WCLK, and expiry sets REF_LOST and
       returns to RESET.
     - logic bench: with the reference stopped in BAND, FLL and TRACK,
       REF_LOST comes within 32768 WCLK, the sequencer restarts, and it locks
       again once the reference returns.
   * - R6
     - 250 bits less settling and latency leave fewer than 127 bits in whole
       words.
     - serious
     - The lane runs 15 ns (240 bits) and compares whole words after the
       measured latency, which leaves 144 bits, more than one PRBS7 period.
     - lane bench (``bits_compared``, ``latency_ui``) and the comparison's
       unit tests with a known latency and word offset.
   * - R7
     - A run shorter than the filter's RC keeps any VCTRL error as a phase
       error of 0.05 UI a mV.
     - moderate
     - The lane starts from the VCTRL at which the model's ring table, taken
       from the ring with its real load at the corner, gives 4.000 GHz.
     - lane bench (``handover_error_mv``, ``mean_phase_error_ui``). The table
       reads below the ring inside the slice by 2.2, 4.4 and 2.1 mV of VCTRL
       at tt, ss_hot and ff_cold (13.1, 27.8 and 7.8 mV before its deck
       carried the gm stage's real CAL gates), so the lane takes one step
       along the table's local gain and probes again, which leaves -0.02,
       -0.04 and -0.20 mV and a mean phase error of at most 0.038 UI. The
       rest of the offset comes from the mean of VBN and stands in
       ``signoff/pending``.
   * - R8
     - The trim bench as planned costs about 20 CPU hours.
     - serious
     - Net charge of short bursts at each code and the comparator offset,
       then the search rule in the bench script.
     - Not built yet (trim bench).
   * - R9
     - A 512-WCLK window and a 4-fin comparator pair leave about 7% residual
       mismatch.
     - moderate
     - A 2048-WCLK window, a comparator pair of at least 16 fins, 0.07 UI of
       static phase offset in the budget.
     - rx_comparator has a 16-fin pair. In the logic bench a comparator
       offset of +30 and -30 mV leaves trim codes 5 and 3, with +4.0% and
       -4.0% of UP/DN mismatch in the model. The trim bench is not built yet.
   * - R10
     - A 1:2 stage on CLK1G keeps 8 of each 16 bits.
     - moderate
     - The dividers also give CLK2G for the first level of the demux.
     - demux bench at tt (``signoff sim``, schematic): no error in 160 bits,
       DOUT0 the earliest bit, correct for every clock phase of a 234 ps
       window.
   * - R11
     - The CI budget left out the lane's preparation and the planted faults.
     - serious
     - Recounted at about 110 CPU minutes.
     - ``.ci/run`` in a fresh clone of commit 0fd70dd with an empty HOME took
       24.0 minutes on 8 cores (22.7 of them in the specification check), with
       the lane carried through at every corner. The CPU time of each bench is
       in the table below. The planted faults are a later part of the work.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At 105 C, 10 nA of net leakage on the floating filter during a 33 us
       count moves VCTRL 7.3 mV a count and keeps the FLL from 400 ppm.
     - serious
     - Hold LFRST through BAND, bound the net VCTRL leakage in FLL at 0.25 nA,
       and carry the measured leakage in the link model.
     - The logic holds LFRST through BAND. The leakage bench (own row
       gm_leakage, five seeds) measures at most 0.136 nA at tt with its
       105 C cases, 0.191 nA at ss_hot and 0.095 nA at ff_cold (the
       ``.ci/run`` of commit 1026371), with the gm stage, filter and
       comparator attached. The model carries the leakage that the block
       decks measure at the corner, the ring's VCTRL input included. In the
       logic bench 0.25 nA locks, and 10.9 nA times the FLL out, sets
       FLL_TIMEOUT and restarts. The ring's varactors add up to 0.45 nA at
       0.20 V and 105 C, outside the row, which stands in
       ``signoff/pending``.
   * - S2
     - A band locked at -40 C can be 100 mV from the centre of VCTRL, with too
       little range left for the drift to 105 C.
     - serious
     - Widen each band's tuning to half a step plus drift, and hold 4 GHz in
       one band over temperature and supply.
     - Fixed by the centring path (L7). The ring bench (own row
       fine_range_use, at most 83%) starts half a band step off at -40 and
       105 C and needs 17%, 33% and 13% of VFINE's half range at tt,
       ss_hot and ff_cold (sim runs of the ring bench).
   * - S3
     - The trim is found at VREF, but the loop runs from 0.20 to 0.50 V, where
       the push and pull sources move apart.
     - serious
     - Measure the mismatch at 0.20 and 0.50 V with the code found at VREF,
       and keep the currents equal as VCTRL moves.
     - gm bench (own row gm_ratio_spread, at most 1%): the ratio spreads at
       most 0.26, 0.69 and 0.57 points over OUT = 0.30 to 0.40 V at tt,
       ss_hot and ff_cold, worst code (the ``.ci/run`` of commit 1026371).
       The centring path holds VCTRL at VREF in TRACK (L7).
   * - S4
     - The pd bench leaves out mismatch and the trim residual, which can add
       0.07 UI to the lock point.
     - moderate
     - Run pd over fixed mismatch seeds with the trim code that the search
       finds for each.
     - pd bench over 10 fixed seeds, each at the code that the search
       finds for it, worst of CKI and CKQ, at VREF, with the seed worst at
       VREF also run at 0.20 and 0.50 V. It locks at 0.085, 0.101 and
       0.144 UI at tt, ss_hot and ff_cold (the ``.ci/run`` of commit
       1026371), listed as lock_offset (L4).
   * - S5
     - A sign-only search with 4% steps can keep 5.5% mismatch.
     - moderate
     - Add a half-step imbalance during CAL only, so that the code at the sign
       change lies within 2% of balance plus the comparator error.
     - The logic keeps the lowest code at which push wins during CAL, the
       rule that goes with the half-step imbalance (rx_updn_cal, logic
       bench). The gm stage adds one tail fin to each ERR path in CAL only,
       0.44 to 0.48 of a step (gm bench, cal_imbalance_pct). With the
       search rule and the imbalance, every seed ends within 3.8% of
       balance at every corner (trim bench, see L4).

Findings of the review of the first lane
----------------------------------------

The first lane on transistors was reviewed with short decks simulated at the
three corners, and the findings L1 to L9 give what they measured. A reading of
the changes that followed added the cases C1 to C5, which shaped the fixes of
L4, L6 and L7 in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Once its deck ran through, the lane at ss_hot made 41 errors in 224
       bits, all in streams 0 and 1.
     - serious
     - A hold race in rx_retimer, where X01 and X11 open on the edge that
       closes X02 and X12. 40 fF a side on S01 and S11 moves their crossings
       about 31 ps past the clock crossing.
     - stream bench (own row stream_errors, the data path on the real
       ring's clocks): 0 errors in 144 bits at every corner, and 29 errors
       at ss_hot without the fix. The retimer bench, with 60 ps clock edges,
       makes 34 errors in 128 at ss_hot without the fix and none with it.
       The lane: 0 errors in 144 bits at every corner.
   * - L2
     - The lane could not start at ff_cold or finish at ss_hot.
     - serious
     - Trap with KLU and a 2 ps step, a defined start of the ring, dividers,
       comparator and demux by initial conditions, and the operating point
       of the same process and supply at 25 C as the nodeset of an extreme
       corner.
     - lane bench at every corner.
   * - L3
     - The lane cost 41 CPU minutes at tt, against 10 planned.
     - serious
     - The model's ring table in place of five probes and secant steps, and
       the deck settings of L2.
     - lane bench: 15.8 to 21.2 CPU minutes a corner in the ``.ci/run`` of
       commit 1026371, with the block decks and the logic's acquisition, of
       which the 15 ns deck is about 7. The table's offset costs a second
       probe (R7), and the cost stays in ``signoff/pending``.
   * - L4
     - The calibrated loop locks outside 0.1 UI at ss_hot, because the push
       to pull ratio moves 7.7% over VCTRL.
     - serious
     - Trim found and used at VREF, with the centring path holding VCTRL
       there.
     - Still open at ss_hot and ff_cold, listed as lock_offset. The trim is
       found and used at VREF, the ratio holds within 1% about VREF (S3),
       and the centring path returns VCTRL to VREF (L7). With the CAL
       pulses from shared phase slicers and a 45-fin ERR tail that centres
       the codes, the trim bench leaves 3.02%, 3.78% and 3.26% after the
       search at tt, ss_hot and ff_cold (charge_mismatch met), and the pd
       bench locks at 0.085, 0.101 and 0.144 UI (the ``.ci/run`` of commit
       1026371). The pull mirror weighs its pulses by their density, so
       CAL, which pulses every period, reads the stage and the mirror draws
       differently from data. With no draws that moves the lock by +0.040,
       +0.011 and +0.058 UI, and seed 1 is the worst at every corner. Four
       recorded attempts failed (design notes).
   * - L5
     - The pd and gm benches measure where the loop never runs.
     - serious
     - CAL gates driven by the loaded ring, and the worst of CKI and CKQ over
       the seeds' codes.
     - trim and pd benches, each over 10 fixed seeds with delvtrand on
       every device of the gm stage, filter and comparator (and of the
       detector in pd), the CAL gates driven by rx_ring with its real load,
       the logic's search rule in ``caulix/calibration.py`` checked against
       rx_updn_cal in Icarus. Fixed as benches. They showed the CAL gates'
       own small devices moving the CAL charge by up to six trim steps that
       PD never sees, which the shared phase slicers removed (see L4).
   * - L6
     - 10.9 nA of leakage onto VCTRL at ss_hot, 40 times the bound.
     - serious
     - Low-leakage devices at OUT and the capacitor: clamped SRAM cascodes,
       and switches of two devices in series.
     - leakage bench (own row gm_leakage). See S1.
   * - L7
     - Lock is lost as the die warms or cools.
     - serious
     - The centring path on VFINE.
     - Fixed. rx_centring, VFINE on the ring and rx_centring_ctl. The logic
       bench ramps -40 to 105 C and back at 229 MHz over 145 K with
       centring on and holds lock with VCTRL within 0.35 mV of VREF, and
       LOCKED waits for the first change of CMP in TRACK. The ring bench
       holds 4 GHz over the range (S2), the leakage bench bounds the fine
       capacitor's leakage (own row fine_leakage), and the lane starts VFINE
       from the model (C3).
   * - L8
     - The ring's local gain varies almost six times within a band.
     - moderate
     - Staggered varactor sections, and an FLL sized for the least gain.
     - Fixed. Staggered tuning sections hold the local gain of every band
       within 1.54, 1.46 and 1.55 to 1 over 0.20 to 0.50 V at tt, ss_hot
       and ff_cold (ring bench, own row ring_gain_ratio), with 1.1 to 2.1
       GHz/V in the block decks. The FLL keeps its sizing for the least
       gain.
   * - L9
     - XOR and AND swing, a latch without a tail, bench drive levels, flat
       netlists of repeated cells, and no junction areas.
     - minor
     - rx_gm_stage is now written with three inner subcircuits, and every
       device carries the junction area and perimeter of its source and
       drain, nfin times those of one fin from the kit's fin and gate
       pitch. The rest is a later part of the work.
     - gm bench, whose figures move by less than 0.25 points at tt with the
       subcircuits.

Crossed corners
---------------

The locked corners pair slow transistors with 105 C, the low supply and slow
passives, and fast transistors with -40 C, the high supply and fast passives.
The specification's ranges (0.7 V within 5%, -40 to 105 C, resistors within
15% and capacitors within 10%) also allow the four crossings below. We ran
each block's shortest bench once at each crossing, outside CI, and at
ss_hot and ff_cold for comparison, on commit 3dfbd29. The centring bench ran
again on commit bc53ea1, which changes that bench alone. All figures are from
the schematics.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD
     - Temperature
     - rscale
     - cscale
     - Compared with
   * - ss_cold
     - ss
     - 0.665 V
     - -40 C
     - 1.15
     - 1.10
     - ss_hot
   * - ff_hot
     - ff
     - 0.665 V
     - 105 C
     - 0.85
     - 0.90
     - ff_cold
   * - ss_fast_passives
     - ss
     - 0.665 V
     - 105 C
     - 0.85
     - 0.90
     - ss_hot
   * - ff_slow_passives
     - ff
     - 0.735 V
     - -40 C
     - 1.15
     - 1.10
     - ff_cold

``signoff sim --at`` sets the temperature and the supply. ff_cold with
``--at vdd=0.665 --at temp=105`` gave the xor_and bench's figures at ff_hot
to the last digit. It refuses a parameter that a deck does not write itself,
although the cells apply it ("the deck of bench xor_and never uses
{rscale}, which this row or its corners set"), and it cannot set the
process. The runs therefore use a development configuration that includes
the project's configuration and adds the four corners. It stays outside
``signoff/`` and the repository, and the Makefile target ``crossed``
(``make -j2 crossed``) writes it and reruns every bench run of the table.
The run of commit 3dfbd29 took 15.8 minutes and 102 CPU minutes on 8 cores.

Results
~~~~~~~

Each figure comes from the run of the Makefile target ``crossed`` on commit
3dfbd29, or on commit bc53ea1 where the table says so. A row of the project
or the specification is named with its limit. Elsewhere the figures are
those that the bench prints to show the block working. The first record, on
the cells of commit 7bca437 with the gm and leakage benches of commit
133ce90, differs only where this text says so.

.. list-table::
   :header-rows: 1
   :widths: 12 9 12 24 20 15

   * - Block
     - Bench
     - Crossing
     - Figure
     - Locked corner
     - Verdict
   * - rx_input_buffer
     - buffer
     - ss_cold
     - 9.99 dB, 455 mVppd
     - 7.65 dB, 363 mVppd
     - works
   * - rx_input_buffer
     - buffer
     - ss_fast_passives
     - 5.21 dB, 240 mVppd
     - 7.65 dB, 363 mVppd
     - works, worse
   * - rx_input_buffer
     - buffer
     - ff_hot
     - 7.08 dB, 293 mVppd
     - 9.97 dB, 392 mVppd
     - works, worse
   * - rx_input_buffer
     - buffer
     - ff_slow_passives
     - 12.36 dB, 579 mVppd, 40.1 GHz
     - 9.97 dB, 392 mVppd, 53.0 GHz
     - works
   * - rx_latch
     - latch
     - ss_cold
     - swing 0.398 V, track gain 1.28, 0 wrong of 127
     - 0.331 V, 1.24, 0 of 127
     - works
   * - rx_latch
     - latch
     - ss_fast_passives
     - swing 0.240 V, track gain 0.93, 0 wrong of 127
     - 0.331 V, 1.24, 0 of 127
     - works, swing under 0.3 V
   * - rx_latch
     - latch
     - ff_hot
     - swing 0.351 V, track gain 1.10, 0 wrong of 127
     - 0.451 V, 1.33, 0 of 127
     - works, worse
   * - rx_latch
     - latch
     - ff_slow_passives
     - swing 0.481 V, track gain 1.72, 0 wrong of 127
     - 0.451 V, 1.33, 0 of 127
     - works
   * - rx_retimer
     - retimer
     - ss_cold
     - 0 wrong of 128, 322 mV worst
     - 0 of 128, 252 mV
     - works
   * - rx_retimer
     - retimer
     - ss_fast_passives
     - 36 wrong of 128, all in paths 2 and 3
     - 0 of 128, 252 mV
     - fails
   * - rx_retimer
     - retimer
     - ff_hot
     - 0 wrong of 128, 277 mV worst
     - 0 of 128, 372 mV
     - works, worse
   * - rx_retimer
     - retimer
     - ff_slow_passives
     - 0 wrong of 128, 439 mV worst
     - 0 of 128, 372 mV
     - works
   * - rx_divider
     - divider
     - ss_cold
     - divides 7.2 and 2.2 GHz, duty 48.4%
     - duty 48.1%
     - works
   * - rx_divider
     - divider
     - ss_fast_passives
     - divides 7.2 and 2.2 GHz, duty 48.2%
     - duty 48.1%
     - works
   * - rx_divider
     - divider
     - ff_hot
     - divides 7.2 and 2.2 GHz, duty 48.9%
     - duty 49.3%
     - works
   * - rx_divider
     - divider
     - ff_slow_passives
     - divides 7.2 and 2.2 GHz, duty 49.2%
     - duty 49.3%
     - works
   * - rx_demux
     - demux
     - ss_cold
     - 0 errors of 160, window 234 ps
     - 0 of 160, 219 ps
     - works
   * - rx_demux
     - demux
     - ss_fast_passives
     - 0 errors of 160, window 219 ps
     - 0 of 160, 219 ps
     - works
   * - rx_demux
     - demux
     - ff_hot
     - 0 errors of 160, window 219 ps
     - 0 of 160, 234 ps
     - works, worse
   * - rx_demux
     - demux
     - ff_slow_passives
     - 0 errors of 160, window 234 ps
     - 0 of 160, 234 ps
     - works
   * - rx_xor, rx_and
     - xor_and
     - ss_cold
     - XOR pulse 0.092 V, AND 0.092 V
     - 0.222 V, 0.281 V
     - fails
   * - rx_xor, rx_and
     - xor_and
     - ss_fast_passives
     - XOR pulse 0.237 V, AND 0.281 V
     - 0.222 V, 0.281 V
     - as ss_hot
   * - rx_xor, rx_and
     - xor_and
     - ff_hot
     - XOR pulse 0.334 V, AND 0.358 V
     - 0.305 V, 0.318 V
     - works
   * - rx_xor, rx_and
     - xor_and
     - ff_slow_passives
     - XOR pulse 0.298 V, AND 0.318 V
     - 0.305 V, 0.318 V
     - works
   * - rx_clock_buffer
     - clock_buffer
     - ss_cold
     - swing 0.345 V, W3 window 0.869 UI
     - 0.322 V, 1.008 UI
     - works, W3 worse
   * - rx_clock_buffer
     - clock_buffer
     - ss_fast_passives
     - swing 0.251 V, W3 window 1.013 UI
     - 0.322 V, 1.008 UI
     - works, swing worse
   * - rx_clock_buffer
     - clock_buffer
     - ff_hot
     - swing 0.272 V, W3 window 1.017 UI
     - 0.284 V, 1.006 UI
     - works
   * - rx_clock_buffer
     - clock_buffer
     - ff_slow_passives
     - swing 0.377 V, W3 window 0.997 UI
     - 0.284 V, 1.006 UI
     - works
   * - rx_gm_stage
     - gm
     - ss_cold
     - gm_ratio_spread (1%) 0.188%, cal_imbalance (0.3 to 0.7 step) 0.450 step
     - 0.692%, 0.358 step
     - rows met
   * - rx_gm_stage
     - gm
     - ss_fast_passives
     - gm_ratio_spread 0.879%, cal_imbalance -0.001 step
     - 0.692%, 0.358 step
     - cal_imbalance missed
   * - rx_gm_stage
     - gm
     - ff_hot
     - gm_ratio_spread 0.114%, cal_imbalance 0.421 step
     - 0.655%, 0.440 step
     - rows met
   * - rx_gm_stage
     - gm
     - ff_slow_passives
     - gm_ratio_spread 0.392%, cal_imbalance 0.436 step
     - 0.655%, 0.440 step
     - rows met
   * - rx_centring
     - centring
     - ss_cold
     - centring_step (0.3 mV) 0.117 mV, reset within 1 mV in 6.99 us (commit bc53ea1)
     - 0.154 mV
     - row met
   * - rx_centring
     - centring
     - ss_fast_passives
     - centring_step 0.238 mV
     - 0.154 mV
     - row met, worse
   * - rx_centring
     - centring
     - ff_hot
     - centring_step 0.210 mV
     - 0.160 mV
     - row met, worse
   * - rx_centring
     - centring
     - ff_slow_passives
     - centring_step 0.100 mV
     - 0.160 mV
     - row met
   * - rx_input_buffer, rx_latch
     - offset
     - ss_cold
     - input_offset (20 mV) 8.71 mV
     - 11.49 mV
     - row met
   * - rx_input_buffer, rx_latch
     - offset
     - ss_fast_passives
     - input_offset 17.77 mV
     - 11.49 mV
     - row met, worse
   * - rx_input_buffer, rx_latch
     - offset
     - ff_hot
     - input_offset 12.09 mV
     - 8.44 mV
     - row met, worse
   * - rx_input_buffer, rx_latch
     - offset
     - ff_slow_passives
     - input_offset 6.95 mV
     - 8.44 mV
     - row met
   * - rx_gm_stage, rx_loop_filter, rx_comparator, rx_centring
     - leakage
     - ss_cold
     - the operating point of seed 1 at -40 C fails
     - gm_leakage 0.189 nA, fine_leakage 0.044 step
     - bench does not finish
   * - rx_gm_stage, rx_loop_filter, rx_comparator, rx_centring
     - leakage
     - ss_fast_passives
     - gm_leakage (0.25 nA) 0.188 nA, fine_leakage (0.1 step) 0.034 step
     - 0.189 nA, 0.044 step
     - rows met
   * - rx_gm_stage, rx_loop_filter, rx_comparator, rx_centring
     - leakage
     - ff_hot
     - gm_leakage 0.318 nA, fine_leakage 0.062 step
     - 0.095 nA, 0.010 step
     - gm_leakage missed
   * - rx_gm_stage, rx_loop_filter, rx_comparator, rx_centring
     - leakage
     - ff_slow_passives
     - gm_leakage 0.095 nA, fine_leakage 0.013 step
     - 0.095 nA, 0.010 step
     - rows met
   * - rx_ring
     - ring
     - ss_cold
     - coverage 3.72 to 4.62 GHz, ring_gain_ratio (2) 1.79, fine_range_use (83%) 35%
     - 3.69 to 4.54 GHz, 1.28, 35%
     - rows met, gain ratio worse
   * - rx_ring
     - ring
     - ss_fast_passives
     - coverage 4.41 to 5.43 GHz, fine_range_use 146%
     - 3.69 to 4.54 GHz, 35%
     - fails, ring_low and fine_range_use missed
   * - rx_ring
     - ring
     - ff_hot
     - coverage 3.56 to 4.67 GHz, ring_gain_ratio 1.40, fine_range_use 14%
     - 3.31 to 4.30 GHz, 1.48, 13%
     - rows met
   * - rx_ring
     - ring
     - ff_slow_passives
     - coverage 2.75 to 3.63 GHz, 3.78 GHz at most, fine_range_use 292%
     - 3.31 to 4.30 GHz, 13%
     - fails, 4 GHz out of reach

Failures
~~~~~~~~

* rx_ring cannot run at 4 GHz at ss_fast_passives or ff_slow_passives. Its
  capacitance is almost all MOS varactors, which follow the threshold and
  not cscale, so the ring slows at ff and speeds up at ss, while its load
  resistors follow rscale. The locked corners pair ss with slow resistors and
  ff with fast ones, which cancel. At a fixed process the resistors alone
  move the coverage by about 20% (ss 3.69 to 4.54 GHz against 4.41 to
  5.43 GHz, ff 3.31 to 4.30 GHz against 2.75 to 3.63 GHz), more than the
  bands and VCTRL cover.
* rx_retimer makes 36 errors in 128 bits at ss_fast_passives, all in paths
  2 and 3. The same deck with every stage written (retimer bench at
  ss_fast_passives and ss_hot on commit 7bca437) shows the sampling latches
  moving 1.1 to 1.7 ps after the edge that closes the first retimer latch,
  against 11.5 to 11.9 ps at ss_hot. The fast passives shorten the latch
  outputs' RC while the slow transistors close the retimer latches no
  sooner. A ten-latch retimer with a clock phase at every handover made no
  error at any corner or crossing, but moved sampling_margin over its limit
  at ss_hot and was not kept (design notes).
* rx_xor and rx_and swing 0.092 V at ss_cold. Their lower pairs have no
  tail and take their current from the followers' level. At the operating
  point the on follower sits at 0.374 V against 0.419 V at ss_hot, because
  the weak-inversion drop, which was sized to fall with heat at ss_hot,
  grows in the cold while the lower pair's threshold rises with it (first
  record). The W3 windows of rx_clock_buffer, which come from two levels of
  rx_and gates, are 0.869 UI wide there against 1.008 UI.
* gm_leakage is missed at ff_hot with 0.318 nA (HOLD, OUT = 0.50 V). In the
  first record 0.279 of 0.321 nA was the gm stage's. The row is held at the
  locked corners and at tt at 105 C, none of which pairs fast transistors
  with 105 C. An extra run of commit 97dc146 at ff, 105 C and 0.735 V
  (leakage bench at ff_cold with ``--at temp=105``) gave 0.132 nA, so the
  low supply makes the difference.
* cal_imbalance reads -0.001 step at ss_fast_passives against 0.36 to 0.45
  step at the locked corners and the other crossings. In the first record,
  before the swing reference, it read -0.23 step there. With no imbalance
  the search rule of S5 can leave up to a whole step (about 4%) of mismatch
  in place of half a step, before any device mismatch. The cause is not
  isolated.

The centring bench, which stopped at ss_cold because it read the reset at
6 us, now reads it at the end of RESET and finishes.

Benches that do not finish
~~~~~~~~~~~~~~~~~~~~~~~~~~

* The leakage bench at ss_cold stops at an operating point at -40 C
  (seed 1, case 0), which fails although it starts from its own 25 C point
  and runs again at pivrel 0.2 and 0.05. In the first record seed 1, case 3
  failed there. KLU converges that point but failed the next case and a
  point at ff_slow_passives, where Sparse passes (design notes).

Not run
~~~~~~~

The lane, model, pd, trim, stream and comparator benches were not run at
the crossings. Nor were the other points that
the ranges allow, such as ss at 0.735 V or ff at 105 C and 0.735 V, except
the single leakage run above, or the ring's two supply extremes. The pd bench
would show what the narrow W3 window and the collapsed XOR pulses at ss_cold
do to the lock point, and the stream bench what the retimer's errors at
ss_fast_passives do to the data path.

Findings of the review of the corners
-------------------------------------

The slice of commit 365fe3d was reviewed with simulations at the locked
corners and at the crossings of process, supply, temperature and passives,
in three parts: the lock point and the gm stage, the data path, clocks and
ring, and the project's rules (K1 to K11). A reading of the planned changes
by arithmetic added J1 to J5. Where a fix belongs to a later part of the
work, the row says which, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Benches copied each other's decks through a store keyed by a digest of
       the deck. The trim bench copied 11, 18 and 22 decks from the pd bench
       at tt, ss_hot and ff_cold, and the jtol fault's run copied decks of the
       unpatched run.
     - serious
     - The store is removed. Each bench runs every deck that its figures need
       in its own folder, and a planted fault's run repeats its row's benches
       on the patched copy. The CPU time is bought back by cheaper decks (J3).
     - Every command bench prints its CPU minutes, and the table of CPU time
       below gives them from the ``.ci/run`` of commit 1fade98.
   * - K2
     - CAL pulses every ring period, so the mirrors never idle, and reads the
       stage 3.95 and 5.39 points away from data at tt and ff_cold, a lock
       shift of +0.056 and +0.077 UI.
     - serious
     - Built. Each of the four CAL paths pulses every other ring period,
       paths 0 and 2 in one and 1 and 3 in the next, and rx_updn_cal's window
       is 4096 WCLK. Split runs on the trim bench's decks found the push and
       pull mirrors then move CAL and the data pattern alike, within 0.5
       point. The CAL and PD steering pairs, which moved the two readings
       apart by up to 2.3 points, are now one pair a path (design notes).
     - lock_offset and charge_mismatch, both still open in
       ``signoff/pending`` at ss_hot.
   * - K3
     - The trim bench reads the mismatch at CAL's density, so charge_mismatch
       cannot see K2.
     - serious
     - Built. The trim bench reads each seed's PD mismatch at its code with
       one ERR and one REF pulse for each transition of the detector's 16-bit
       pattern, and prints CAL's own reading beside it.
     - charge_mismatch, on the data pattern.
   * - K4
     - The CAL imbalance is a mirror current times a resistor, and reverses to
       -0.87% at ss with fast passives.
     - serious at a crossing
     - Built. A swing reference sets every CAL gate's and slicer's tail so
       that a replica drops 0.3 / 0.7 of VDD across a resistor of the load's
       kind, and the ERR CAL pair runs at the REF pair's density. A static
       deck of one gate gives 0.23 to 0.32 V and steering within 0.5% at the
       three corners and three crossings. The crossed gm run of commit
       3dfbd29 reads 0.42 to 0.45 step at three crossings and -0.001 step at
       ss with fast passives.
     - The gm bench's own row cal_imbalance (0.3 to 0.7 of a step) at every
       corner, and crossed_cal_imbalance in ``signoff/pending``.
   * - K5
     - The nominal detector with ideal 2 : 3 weighting locks at -0.021, -0.041
       and -0.010 UI, half of the lock point's budget.
     - moderate
     - Built. Two PMOS pass devices delay the closing input of W33, which
       lengthens REF3 and brings the mean REF width from 0.92 to 0.95 UI at
       ss_hot. The pd bench prints the nominal detector's lock point.
     - The pd bench's own row detector_centring (at most 0.02 UI) at every
       corner.
   * - K6
     - The retimer makes 36 errors in 128 bits at ss, 105 C with fast
       passives, with 1.1 to 1.7 ps of hold margin.
     - serious
     - A quarter period at every handover, 4, 3, 2 and 1 latches on paths 0 to
       3. Not built yet. A first attempt made no error at any corner or
       crossing but moved sampling_margin to 0.0504 UI at ss_hot, and was
       not kept (design notes).
     - crossed_retimer in ``signoff/pending``.
   * - K7
     - The ring cannot reach 4 GHz at ss with fast passives or at ff with slow
       passives, because its loads follow rscale and its varactors the
       process.
     - serious
     - Take rscale out of the ring's frequency, or larger band steps with the
       loop resized. Not built yet. It is the part of the work on the ring at
       the crossings.
     - crossed_ring in ``signoff/pending``.
   * - K8
     - rx_xor and rx_and swing 0.092 V at ss, 0.665 V and -40 C, because their
       lower pairs take their current from a follower's level.
     - serious
     - Every gate's current from a reference, through a mirror relation to VBN
       or a replica loop. Not built yet (the data path at the crossings).
     - crossed_xor_and in ``signoff/pending``.
   * - K9
     - benches/centring.sp took the signed maximum of the steps, so a pump
       wired backwards read 0 mV and passed centring_step, and no test ran a
       measurement written in a deck.
     - moderate
     - step_max_mv is the largest magnitude of the steps, and step_sign stands
       beside it as the own row centring_sign. The ring, centring and gm decks
       withhold their figures, or print a failure, when a read fails, and each
       deck's own measurement text runs in unit tests on ideal sources with
       known answers and with cases that must fail.
     - tests/test_decks.py and tests/test_gm_deck.py, and the rows
       centring_step and centring_sign. A pump wired backwards reads 0.154 mV
       with step_sign -1 (centring bench at tt on a patched copy of commit
       1e6ee6e).
   * - K10
     - The open items and the design notes cited runs by folders of a role,
       many figures named no run, this table said who reviewed rather than
       what was done, and the jtol fault's patch described a fault other than
       the one measured.
     - minor
     - Runs are named by their commit and bench, the review is described by
       what was done, and the patch says that the buffer output never crosses,
       so the front end is closed.
     - This document, the design notes and the patch.
   * - K11
     - A transistor run of the lane at tt made its first error at a stress
       where the model still kept 0.10 to 0.14 UI of margin. The model's latch
       aperture of 0.1 UI came from the plan, and its four latches sampled at
       ideal quarter phases.
     - serious
     - Two sampler decks at the corner slide runs of up to seven bits and
       isolated bits against the clock buffer's edges, through the channel,
       termination and input buffer into the four latches with their retimer
       and XOR loads. They give setup, hold, each latch's phase and the
       buffer's delay beyond the model's, and the model samples bit n on latch
       n modulo 4 with them. The model's pad response now carries the coupling
       capacitors' tail.
     - Own row sampling_margin (at most 0.05 UI): the first errors of a PRBS7
       run whose phase slides across the bit, on the transistors and in the
       model. Both fall at -0.400 and +0.475 UI at tt, ss_hot and ff_cold,
       0.000 UI apart at a resolution of 0.008 UI a decision (``.ci/run`` of
       commit 1fade98). Setup reads 0.094, 0.110 and 0.086 UI and hold -0.078,
       -0.094 and -0.066 UI.
   * - J1
     - A ring swing that follows VDD makes ss at 0.735 V and 105 C the slowest
       ring and ff at 0.665 V and -40 C the fastest, points that no corner
       holds.
     - serious
     - Both points join the ring, converter, divider and demux benches in
       ``make crossed``. Not built yet (the ring at the crossings).
     - The crossed record of that part.
   * - J2
     - The ring replica's amplifier senses 0.365 V at 0.665 V, where neither
       an NMOS nor a PMOS pair works.
     - serious
     - Compare through matched resistor dividers at the swing's midpoint. Not
       built yet (the data path and the ring at the crossings).
     - The crossed record of those parts.
   * - J3
     - Without shared decks a whole run with its fault runs needs at least 320
       CPU minutes, 40 minutes on 8 cores.
     - serious
     - A CPU budget for every bench, about 210 CPU minutes in all: the ring
       table with VCTRL fitted against time after each step, the CAL decks
       over one measured period a code, coarser comparator and PD steps in the
       trim bench, the ring bench with VCTRL held across the bands, the
       leakage bench's later seeds started from the first, and the model bench
       stopping after a front end that carries no pattern, so that the jtol
       fault's runs take about a CPU minute a corner. Merging the detector and
       CAL decks into one transient costs more than the two apart, because
       every block then runs for the whole transient, so they stay apart.
     - The table of CPU time below, and ci_time in ``signoff/pending`` while a
       fresh-clone run takes more than 30 minutes.
   * - J4
     - A common reset of four CAL enable dividers gives all four paths in one
       period, a misread of 1.06 points.
     - moderate
     - Built. One divider on the 45 degree edge makes every enable. Each path
       retimes it on its own closing edge, paths 1 and 3 take its inverse,
       and path 0 retimes path 2's enable, so the stagger holds from any
       state. The flops reset outside CAL.
     - The trim and pd benches' CAL decks, which start from the reset.
   * - J5
     - R3's last latch is open while L3 still regenerates, so R3 shows a wrong
       level for about 0.5 UI in one group of four.
     - moderate
     - Drive the stream and demux benches from the sampling latches and place
       the CLK2G edge inside R3's window. Not built yet (the data path at the
       crossings).
     - The demux window row of that part.

CPU time of the benches
-----------------------

Every bench runs every deck that its figures need, in its own folder, and
nothing is copied between benches or from the whole run into a fault's run
(K1). The table gives CPU minutes a corner in the ``.ci/run`` of commit
0d075fb in a fresh clone with an empty HOME, on 8 cores with nothing else
running, beside the architecture's budget. In that of commit 1fade98, before
CAL at half rate, the data-pattern PD decks and the enable flops, the trim,
gm and pd benches took 58%, 42% and 31% less at tt. Each command bench prints its
own ``cpu_minutes``: the lane and model benches count every child process,
and the others their ngspice processes. The gm, ring and centring benches are
plain decks that print no CPU time, so their wall time in the run, from the
deck's first file to its log's last write, stands in. Each runs one ngspice
process, so its wall time bounds its CPU time from above while the 8 cores
are shared.

.. list-table::
   :header-rows: 1

   * - Bench
     - Budget
     - tt
     - ss_hot
     - ff_cold
   * - lane (block and sampler decks, acquisition on the model, two probes,
       15 ns deck)
     - 15
     - 25.6
     - 20.5
     - 30.5
   * - model (block and sampler decks, acquisition, jitter tolerance, sliding
       PRBS7 run)
     - 4
     - 9.4
     - 8.9
     - 16.2
   * - pd (10 seeds, band, CAL, comparator and detector decks, nominal
       detector, worst seed at 0.20 and 0.50 V)
     - 8
     - 24.3
     - 22.9
     - 26.2
   * - trim (10 seeds, band, CAL, comparator and data-pattern PD decks)
     - 6
     - 20.1
     - 19.6
     - 21.3
   * - offset (30 seeds)
     - 3
     - 3.4
     - 3.3
     - 2.9
   * - stream (ring probes and data path)
     - 4
     - 4.0
     - 4.0
     - 4.7
   * - leakage (five seeds)
     -
     - 3.0
     - 3.4
     - 11.8
   * - gm, wall time
     -
     - 11.8
     - 9.2
     - 9.4
   * - ring, wall time
     -
     - 2.9
     - 3.2
     - 3.8
   * - centring, wall time
     -
     - 0.4
     - 0.4
     - 0.3
   * - logic (cases and the reset test, once)
     - 8
     - 8.7
     -
     -
   * - channel (once)
     -
     - 0.03
     -
     -

The gm, leakage, ring and centring benches share a budget of 10 minutes a
corner, and take 18.1, 16.2 and 25.3 at tt, ss_hot and ff_cold. The
whole ``.ci/run`` of commit 0d075fb took 55.1 minutes (3304 s), its
specification check 2872 s and its planted faults 319 s. The check took
2343 s in the run of commit 1fade98 and 1931 s in that of commit 6dffa42. CAL
at half rate needs two ring periods a code, the trim bench's PD decks run the
data pattern, and the gm bench reads its CAL imbalance from 5 ns transients.
At ff_cold one leakage deck of seed 5 hung for about 12 minutes at pivrel 0.1
before its retry at 0.2 passed in 25 s.

Where the minutes went over the budget:

* The block decks of the lane and model benches take 399 to 406 CPU s at tt
  and ss_hot, against about 180 in the plan. The ring table's decks came down
  from 223 to 165 s at tt and the CAL deck from 65 to 59 s, with every table
  point within 0.05% and the detector's lock point within 0.001 UI. A ring
  table point needs about 0.75 ns of a 2 ps step, since VCTRL settles through
  its 1 kohm in about 0.28 ns and the ring follows VSHIFT about 85 ps later,
  and a 3 ps step moved the ring by 330 ppm. The detector deck (687 devices over 2797 time points, about 80 s)
  was left as it is, because its segments carry each other's history (design
  notes), and one transient for the detector and CAL charges would simulate
  778 devices over about 10 ns, more than the two apart.
* At ff_cold the block decks' operating deck fails its operating point at
  pivrel 0.1 and runs again at 0.2, which took 324 of the 704 CPU s of the
  model bench's block decks there, and 330 of 723 in the lane. The leakage
  bench ran one deck again there too.
* The pd bench's detector decks take 10.4 to 11.5 of its minutes, one deck a
  seed and two more for the worst seed's ends. The CAL and comparator decks
  came down from 7.3 and 2.1 to 3.6 and 1.1 minutes at tt, with every code and
  lock point the same to the last printed digit.
* The sliding PRBS7 run of the sampling-margin comparison takes about one
  minute of the model bench's, and the two sampler decks about half a minute
  of each of the lane and model benches.

The sum of the budgets is about 210 CPU minutes with the faults. The run
above used about 250, and ci_time stays in ``signoff/pending`` while a
fresh-clone run takes more than 30 minutes.

Runs on the crossed record's machine
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``.ci/run`` of commit 3dfbd29 and that of commit e2462cc ran one after
the other in fresh clones with an empty HOME, on 8 cores of the machine of
the crossed record. The second changes only the centring bench's reset,
from 6 to 8.2 us, and the documents. Most of its benches read 12 to 23%
more CPU on the same decks, and the stream and leakage benches about the
same, so the machine's own spread is of that size, and the centring bench's
change is lost in it.

.. list-table::
   :header-rows: 1

   * - Bench
     - 3dfbd29 tt
     - ss_hot
     - ff_cold
     - e2462cc tt
     - ss_hot
     - ff_cold
   * - lane
     - 10.38
     - 8.05
     - 11.67
     - 12.27
     - 9.42
     - 14.11
   * - model
     - 3.40
     - 3.17
     - 5.72
     - 3.90
     - 3.64
     - 6.42
   * - pd
     - 9.44
     - 9.03
     - 10.16
     - 11.52
     - 10.86
     - 12.25
   * - trim
     - 7.60
     - 7.24
     - 7.68
     - 9.33
     - 8.86
     - 8.63
   * - offset
     - 1.25
     - 1.17
     - 1.26
     - 1.46
     - 1.35
     - 1.41
   * - stream
     - 1.69
     - 1.72
     - 2.10
     - 1.72
     - 1.74
     - 2.09
   * - leakage
     - 1.08
     - 1.30
     - 5.73
     - 1.33
     - 1.41
     - 5.64
   * - gm, wall time
     - 3.8
     - 3.6
     - 3.7
     - 4.7
     - 3.8
     - 4.0
   * - ring, wall time
     - 1.1
     - 1.1
     - 1.2
     - 1.3
     - 1.3
     - 1.6
   * - centring, wall time
     - 0.2
     - 0.2
     - 0.2
     - 0.2
     - 0.2
     - 0.2
   * - logic, once
     - 2.78
     - -
     - -
     - 3.11
     - -
     - -

The run of commit 3dfbd29 took 23.0 minutes and 134 CPU minutes (user plus
system, 8027 s), its specification check 1162 s and its planted faults
177 s. That of commit e2462cc took 25.7 minutes and 155 CPU minutes
(9312 s), 1298 s and 192 s.
