Design review
=============

The plan was reviewed against the specification before any circuit was
drawn, by readers who had no part in it and worked by reading and arithmetic.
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
     - The lane runs 20 ns (320 bits) and compares whole words after the
       measured latency.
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
       gm_leakage, five seeds) measures at most 0.137 nA at tt with its
       105 C cases and 0.193 nA at ss_hot, with the gm stage, filter and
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
       most 0.25, 0.64 and 0.54 points over OUT = 0.30 to 0.40 V at tt,
       ss_hot and ff_cold, worst code (the ``.ci/run`` of commit 7bca437). The centring path holds VCTRL at
       VREF in TRACK (L7).
   * - S4
     - The pd bench leaves out mismatch and the trim residual, which can add
       0.07 UI to the lock point.
     - moderate
     - Run pd over fixed mismatch seeds with the trim code that the search
       finds for each.
     - pd bench over 10 fixed seeds, each at the code that the search
       finds for it, worst of CKI and CKQ, at VREF, with the seed worst at
       VREF also run at 0.20 and 0.50 V. It locks at 0.087, 0.102 and
       0.208 UI at tt, ss_hot and ff_cold, listed as lock_offset (L4).
   * - S5
     - A sign-only search with 4% steps can keep 5.5% mismatch.
     - moderate
     - Add a half-step imbalance during CAL only, so that the code at the sign
       change lies within 2% of balance plus the comparator error.
     - The logic keeps the lowest code at which push wins during CAL, the
       rule that goes with the half-step imbalance (rx_updn_cal, logic
       bench). The gm stage adds one tail fin to each ERR path in CAL only,
       0.44 to 0.48 of a step (gm bench, cal_imbalance_pct). With the
       search rule and the imbalance, nine of ten seeds end within 4% of
       balance at every corner (trim bench, see L4).

Findings of the review of the first lane
----------------------------------------

The first lane on transistors was reviewed by readers who simulated short
decks at the three corners and reported what they measured (findings L1 to
L9). A reading of the changes that followed added the cases C1 to C5, which
shaped the fixes of L4, L6 and L7 in the plan.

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
       The lane: 0 errors in 224 bits at every corner.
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
     - lane bench: 20.4 to 22.6 CPU minutes a corner in ``.ci/run`` with
       every core busy, 18.4 to 20.4 on a lighter machine, with the block
       decks and the logic's acquisition, of which the 20 ns deck is about
       10. The table's offset costs a second probe (R7), and the cost stays
       in ``signoff/pending``.
   * - L4
     - The calibrated loop locks outside 0.1 UI at ss_hot, because the push
       to pull ratio moves 7.7% over VCTRL.
     - serious
     - Trim found and used at VREF, with the centring path holding VCTRL
       there.
     - Still open at ff_cold, listed as charge_mismatch and lock_offset.
       The trim is found and used at VREF, the ratio holds within 1% about
       VREF (S3), and the centring path returns VCTRL to VREF (L7). With the
       CAL pulses from shared phase slicers, the trim bench leaves 2.83%,
       3.93% and 5.60% after the search at tt, ss_hot and ff_cold, and the
       pd bench locks at 0.087, 0.102 and 0.208 UI (the ``.ci/run`` of
       commit 7bca437). At ff_cold one seed lies beyond the trim's reach.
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

CPU time of the benches
-----------------------

CPU minutes a corner in the ``.ci/run`` of commit 7bca437 in a fresh clone
with an empty HOME, on 8 cores with every core busy and a second sign-off run
at low priority beside it. The lane and model figures are the CPU time of the
bench's child processes, and the pd, trim and offset figures that of their
ngspice processes, as each bench prints them. The whole run took 64 minutes
of wall time, against about 51 for the ``.ci/run`` of commit 13484f4 with
lighter load beside it, and the 30 minutes that CI aims at.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ff_cold
   * - lane (block decks, acquisition on the model, two probes, 20 ns deck)
     - 20.5
     - 19.0
     - 22.3
   * - of which the block decks
     - 6.3
     - 6.2
     - 7.1
   * - model (block decks, acquisition, jitter tolerance sweep)
     - 7.3
     - 7.3
     - 8.1
   * - pd (10 seeds, search, detector at VREF, worst seed at 0.20 and 0.50 V)
     - 19.1
     - 18.2
     - 19.7
   * - trim (10 seeds, search, PD charge at three OUT levels)
     - 12.3
     - 11.1
     - 13.4
   * - offset (30 seeds)
     - 2.8
     - 2.7
     - 3.5
   * - stream (ring probe and data path), CPU time of its ngspice processes in the ``.ci/run`` of commit b2fc6af
     - 4.9
     - 4.5
     - 5.3
   * - logic (cases and the reset test, once)
     - 8.8
     -
     -

The lane misses its 20 CPU minutes by up to 2.3 when every core is busy.
Separate runs on a lighter machine took 18.4 to 20.4. The second probe, which
the ring table's offset forces (R7), costs about two of them, and the lane
cost stays in ``signoff/pending``.
