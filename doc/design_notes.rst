Design notes
============

Each note records a design failure met while building the slice, with its
cause and the fix that was kept.

Channel loss set by the pad swing
---------------------------------

* Failure. A ladder fitted to 4.0 dB at 8 GHz gave about 190 mVppd at the pad
  for a Nyquist pattern from the 240 mVppd transmitter, above the 150 mVppd
  against which the receiver is specified (channel bench on the change that
  became commit 5fe89b6).
* Cause. A 1010 pattern carries its fundamental with 4/pi of the swing, so
  4 dB of loss leaves 0.63 x 1.27 of 240 mVppd, not 150 mVppd.
* Fix. The skin and dielectric losses were raised until the Nyquist pattern
  gives 150 mVppd at the pad. The channel then has 6.5 dB of loss at 8 GHz,
  which meets the specification's least loss of 4 dB with margin and hands the
  receiver the swing that it is specified against (channel bench on the change
  that became commit 5fe89b6).

Slow offset from the off-die coupling capacitors
------------------------------------------------

* Failure. The transmitter started on the level of its first bit, and the
  pads carried a differential offset that decayed over about a microsecond
  (figure of the change that became commit 5fe89b6).
* Cause. The operating point charged the coupling capacitors to the first
  bit's level rather than to the pattern's mean.
* Fix. Each side of the transmitter starts at the pattern's mean before the
  first bit.

Behavioural ring with no operating point
----------------------------------------

* Failure. The first behavioural lane spent minutes on a 2.5 ns run (lane
  bench on the change that became commit 5fe89b6).
* Cause. The ring's phase was a current integrated on a capacitor with no DC
  path, so the operating point had no solution.
* Fix. The phase comes from an XSPICE integrator, whose output has an initial
  value in the operating point.

Comparator holding its old decision
-----------------------------------

* Failure. The comparator kept its previous decision for inputs of plus and
  minus 2 mV (comparator bench on the change that became commit 5fe89b6).
* Cause. The gates of a NAND set-reset latch loaded the two StrongARM outputs
  unequally, depending on the latch's state.
* Fix. Both StrongARM outputs drive equal inverters ahead of a NOR latch. The
  comparator now resolves 0.1 mV (figure of the change that became
  commit 5fe89b6).

Input buffer gain at the slow corner
------------------------------------

* Failure. With 240-fin input devices the buffer's gain fell to 1.92 at ss_hot
  (figure of the change that became commit 5fe89b6).
* Cause. The output common mode fixes the load drop near 0.15 V, so the gain
  is close to gm/Id times 0.15 V whatever the current.
* Fix. The input pair was widened to 400 fins a side, which works in weak
  inversion and gives a gain of 2.41 at ss_hot (figure of the change that
  became commit 5fe89b6).

Latch losing its state after the clock edge
-------------------------------------------

* Failure. The first latch (12-fin cross pair, 32-fin clock devices,
  0.49 mA) lost its decision after the falling clock edge (figures of the
  change that became commit ff120c4).
* Cause. The hold clock device sat in triode, so the cross-coupled loop gain
  stayed below one.
* Fix. A 64-fin cross pair over a larger hold clock device.

Latch following the data while holding at ss_hot
------------------------------------------------

* Failure. At ss_hot the latch followed D during hold in 17 of 34 decisions
  (figures of the change that became commit ff120c4).
* Cause. The AC-coupled clock swings only about 0.14 V about VBN at the clock
  pair, so the off device still passes a ninth of the on current a fin at
  105 C, and the input pair steers it.
* Fix. The hold clock device is twice the track device, under a 64-fin cross
  pair. The worst swing at ss_hot rose from 0.22 V to 0.33 V (latch bench on
  the change that became commit ff120c4).

Replica latch that cannot be held transparent
---------------------------------------------

* Failure. A replica latch with a static clock, meant to copy the data path's
  D-to-Q delay into the window clocks, gave no output.
* Cause. rx_latch couples its clock through a capacitor, so a static clock
  leaves both clock devices at VBN.
* Fix. The replicas are clocked. Each passes one clock edge from D to Q and
  the other from its clock to Q, and an AND gate combines two replicas into
  each W2 window.

Glitch in the window clock
--------------------------

* Failure. W2 formed as the XOR of two replicas glitched for about 5 ps where
  their edges met, inside the windows of k = 2 and 3, which take W2 swapped
  (figure of the change that became commit ff120c4).
* Cause. The XOR output passes through its threshold whenever both inputs
  move together.
* Fix. An AND combiner with the rising edge on its slower W input, which
  cannot glitch.

XOR output falling before the windows close
-------------------------------------------

* Failure. ERR and REF were cut short in a pattern-dependent way, which moved
  the lock point by 0.1 UI (pd bench on the change that became
  commit ff120c4).
* Cause. Xk fell at CKk rising, through Qk, before the window clocks closed
  the AND gates.
* Fix. Qk drives the slow input of the XOR, whose followers carry 2 fF, and
  Qk+1 the fast one. The XOR outputs carry 11 fF, and with junction areas
  3 kohm in series with the B inputs, which together set the lock point.

Tail-less gates with resistor loads at ss_hot
---------------------------------------------

* Failure. XOR and AND gates with resistor loads swung only 0.2 V at ss_hot,
  short of the gm stage's 0.3 V input (xor_and bench on the change that became
  commit ff120c4).
* Cause. With no tail the current follows the follower level, which falls at
  the slow corner.
* Fix. PMOS loads with their gates at VSS, which hold the swing at 0.29 to
  0.32 V over the corners (xor_and bench on the change that became
  commit ff120c4).

Clock driver pair pulling its tail down
---------------------------------------

* Failure. A 24-fin clock driver pair at 1 mA swung 0.19 V (clock_buffer bench
  on the change that became commit ff120c4).
* Cause. The pair needed so much gate drive that the tail node fell to 0.09 V
  (figure of the change that became commit ff120c4).
* Fix. A 96-fin pair, which swings 0.32 V (clock_buffer bench on the change
  that became commit ff120c4).

Retimer landing on CK90
-----------------------

* Failure. The plan retimes the four bits to CK180, which needs ten latches
  and about 1.6 mA beyond the 7 mA budget of the retimer and converters
  (figures of the change that became commit ff120c4).
* Cause. Each path must hold its bit across the final latch's transparent
  phase, and the paths start one UI apart.
* Fix. Eight latches (three, two, two and one on paths 0 to 3), all ending on
  latches clocked by CK90, so R0 to R3 change together on CKQ rising.

Deselected gm pairs left floating
---------------------------------

* Failure. 7% to 20% of the gm stage's charge was lost (figures of the change
  that became commit ff120c4).
* Cause. Series select switches left the idle pair's source floating, and
  VDD leaked through it into the summing node.
* Fix. The mode switches act on the pair gates, so every pair sits on its
  tail.

Stacked calibration pairs losing charge
---------------------------------------

* Failure. CAL pulses formed by stacked steering pairs moved 3.5% less
  charge than the detector's pulses (figure of the change that became
  commit ff120c4).
* Cause. The middle node's charge was lost at every opening.
* Fix. Single-level AND gates on the ring phases, a buffer that restores the
  detector's levels, and a CAL pair identical to the PD pair.

Dump side of the gm pairs at VDD
--------------------------------

* Failure. The charge of a pulse fell by 2% for each 30 ps of edge time
  (figures of the change that became commit ff120c4).
* Cause. The dump side at VDD and the signal side near 0.45 V switched at
  different thresholds.
* Fix. The dump sides go to PMOS diodes held at the summing node's voltage.

Push mirror in triode
---------------------

* Failure. Two overlapping ERR pulses pushed 60 uA instead of 80 uA (figures
  of the change that became commit ff120c4).
* Cause. The push mirror's cascode bias left 0.05 V on the bottom device
  (figure of the change that became commit ff120c4).
* Fix. About 0.1 V on the bottom device from a 13 kohm replica, and
  192-fin mirrors.

Leakage of the gm stage at 105 C
--------------------------------

* Failure. The gm stage leaked 340 nA in FLL idle and 70 to 90 nA in HOLD at
  ss_hot (gm bench on the change that became commit ff120c4).
* Cause. SLVT output devices.
* Fix. The FLL pump drives OUT directly with the mirrors cut off, the output
  cascodes are RVT, and the pairs are LVT. HOLD leakage is now at most
  10.9 nA at ss_hot (gm bench on the change that became commit 0c658ca), still
  above the 0.25 nA that acquisition needs (review case S1).

Ring that did not oscillate
---------------------------

* Failure. The first ring settled to DC.
* Cause. A 32-fin pair at 0.5 mA a side had a gain of 0.85 (figure of the
  change that became commit ff120c4).
* Fix. A 160-fin pair in moderate inversion, with a gain of about 2.7 (figure
  of the change that became commit ff120c4).

Ring tuning below the VCTRL range
---------------------------------

* Failure. The ring's frequency hardly moved above 0.35 V (figure of the
  change that became commit ff120c4).
* Cause. The C-V step of lvt varactors lies below 0.20 to 0.50 V.
* Fix. nmos_slvt varactors, whose step lies about 50 mV higher (figure of the
  change that became commit ff120c4).

Band steps with binary weights
------------------------------

* Failure. The top band steps came out about three times the bottom ones
  (figure of the change that became commit ff120c4).
* Cause. Binary capacitor weights give equal steps in period, not in
  frequency.
* Fix. Three two-bit terms on their own select nets reshape the band table.

Band overlap at ss_hot
----------------------

* Failure. A ring whose bands started at 2.8 GHz at tt overlapped by only 4%
  at ss_hot (ring bench on the change that became commit ff120c4).
* Cause. The band capacitance is MOS varactors, which follow the output
  common mode rather than cscale, so the ring moves far less over the
  corners than R x C would, and tuning is smaller at ss_hot.
* Fix. The bands start at 3.18 GHz at tt with 74% overlap, which keeps 53% at
  ss_hot, and ff_cold still reaches down to 3.24 GHz (ring bench in the
  sign-off run of commit 0c658ca).

Operating point of the ring at ff_cold
--------------------------------------

* Failure. In about 15% of band and VCTRL cases at ff_cold the operating
  point went to NaN after gmin and source stepping failed (ring bench on the
  change that became commit ff120c4).
* Cause. The varactors' internal nodes leave the matrix ill-conditioned.
* Fix. Every deck that includes the ring sets ``pivrel=0.1``.

Operating point of latch-heavy circuits at -40 C
------------------------------------------------

* Failure. The demux and the whole slice failed their operating point with
  NaN at -40 C, and the slice also needed minutes of gmin and source stepping
  at tt.
* Cause. Off devices leak so little that latch and stack nodes float.
* Fix. The benches set ``rshunt=1e10`` (at most 70 pA a node), and the lane
  starts every later run of a band from that band's first operating point.

Converter duty cycle at 7.2 GHz
-------------------------------

* Failure. The CML-to-CMOS converter gave a 44.7% duty cycle at 7.2 GHz
  (figure of the change that became commit ff120c4).
* Cause. Its mirror node balanced at 0.24 V, below the first inverter's
  threshold.
* Fix. An 8-fin mirror and a 1:1 inverter, which give 51.3% (figure of the
  change that became commit ff120c4).

First-level demux outputs racing CLK1G
--------------------------------------

* Failure. First-level outputs that changed on CLK2G rising edges raced
  CLK1G, which follows those edges by one clock-to-output delay.
* Cause. Both levels acted on the same edge.
* Fix. The first level uses a falling-edge flop and a latch open while
  CLK2G is low, so both of its outputs are steady at the CLK2G rising edge.

Operating point of the slice at ff_cold in a second band
--------------------------------------------------------

* Failure. At ff_cold the lane's probe in band 3 failed its operating point
  with NaN on every node, with and without a start from band 4's operating
  point. At ss_hot the same failure in band 5 went away with that start.
* Cause. An earlier version of this note blamed the ring's band select
  logic. That was wrong. The dividers, the demux latches and the
  comparator's StrongARM have their metastable midpoints among the solutions
  of the operating point, and at -40 C Newton diverged from them. A plain
  operating point of the stream deck, which has no band logic beyond the
  ring's, failed the same way at ff_cold with NaN after gmin and source
  stepping.
* Fix. Every deck of the slice gives the ring's first stage, each divider
  stage, the comparator and every demux latch that holds at the operating
  point a defined start by initial conditions. An extreme corner starts its
  operating point from the one of its own process and supply at 25 C, given
  as a nodeset. The lane at ff_cold then converges in bands 4, 3 and 2.

Time step collapse at 8 ns
--------------------------

* Failure. The 20 ns lane deck stopped at 7.98 ns with a time step of
  1e-24 s, first at tt (at the LFRST source) and then at ss_hot (at the ring's
  band select net SELECT1).
* Cause. Gear integration with the Sparse solver collapsed its step at one of
  the transmitter's PWL corners, after the run of seven ones, on a net held
  near 0 V.
* Fix. Every deck of the slice is integrated by trap with KLU and a 2 ps
  maximum step. The deck runs through at every corner, and at tt it gives the
  same bits, latency and VCTRL as gear at 1 ps for less than half the CPU
  time. The control inputs keep their 1 kohm sources.

Retimer losing held bits at ss_hot
----------------------------------

* Failure. Once its deck ran through, the lane at ss_hot made 41 errors in
  224 bits, all in DOUT 0, 1, 4, 5, 8, 9, 12 and 13, which are streams 0 and 1
  (lane bench on the change that became commit 8fbf639). The data path on an
  ideal ring stand-in was error-free.
* Cause. A hold race inside rx_retimer. X01 and X11 open on the clock edge at
  which X02 and X12 close, and their sources L0 and L1 already hold the next
  bit at full swing, so S01 and S11 moved within the edge itself. With the
  ring's clock edges at ss_hot (about 60 ps, 12 V/ns at the crossing) X02 and
  X12 lost their bit (figures of the change that became commit 8fbf639). The
  stream bench with the real ring showed 29 errors in 144 bits at ss_hot, all
  in streams 0 and 1 (run on the change that became commit 8fbf639).
* Fix. 40 fF a side on S01 and S11, scaled by cscale, which moves their
  crossings to about 31 ps after the clock crossing (figure of the change that
  became commit 8fbf639). A plan with a quarter period between every handover
  needs ten latches and about 8.4 mA with the converters at tt, against the
  7 mA budget, so the eight latches stay (figures of the change that became
  commit 8fbf639). The retimer, stream and lane benches give no errors at any
  corner (runs on the change that became commit 8fbf639).

Retimer bench blind to the race
-------------------------------

* Failure. The retimer bench passed at ss_hot while the lane failed there.
* Cause. Its clocks had 15 ps edges, much faster than the ring's.
* Fix. The bench drives its clocks with 60 ps edges. On the unfixed retimer
  it then makes 34 errors in 128 bits at ss_hot and none at tt or ff_cold
  (runs on the change that became commit 8fbf639).

Comparator start on a port
--------------------------

* Failure. ngspice warned of an initial condition on a node that does not
  exist, and the comparator had no defined start.
* Cause. The comparator's output is the slice's CMP port, so its inner name
  does not exist in the slice.
* Fix. The start sets SETB, RESETB and OUTB, which are inner nets.

Ring table taken from a VCTRL ramp
----------------------------------

* Failure. A ring table read from a VCTRL ramp of 80 mV/ns in band 4 at tt
  was 3 to 7 MHz low going up and as much high going down (block decks of the
  ring table on the change that became commit 8fbf639).
* Cause. The varactors' inner nodes lag the VCTRL pin by about 35 ps.
  Averaging both directions still left 0.3 to 3.4 MHz (figures of the change
  that became commit 8fbf639).
* Fix. VCTRL steps through the table's points in one transient a group of
  bands, each point settles, and the small remainder is taken out along the
  local gain.

Ring drifting while VBN settles
-------------------------------

* Failure. At fixed VCTRL the ring drifted 330 ppm over the first 4 ns of a
  table run (block decks of the ring table on the change that became
  commit 8fbf639).
* Cause. VBN rose 0.38 mV through the 2 kohm and 2 pF filter of rx_bias, and
  the ring moves about 3.7 GHz per volt of VBN (figures of the change that
  became commit 8fbf639).
* Fix. The table's first point is taken after 2.5 ns, and every band of a
  group runs in one transient, so VBN settles once.

Band select settling
--------------------

* Failure. With 0.4 ns after a band step, bands 2 and 6 at 0.20 V read
  30 MHz low at ss_hot (block decks of the ring table on the change that
  became commit 8fbf639).
* Cause. The select inverters slew the large BAND1 and BAND2 varactors.
* Fix. The table waits 1.5 ns after a step of BAND1 or BAND2 and 0.6 ns
  after BAND0 alone.

Comparator deck under KLU
-------------------------

* Failure. The comparator's offset deck stopped at its first WCLK edge with a
  time step too small at VREF, under KLU and under Sparse at a 5 ps step.
* Cause. Not found. The StrongARM's regeneration against the soft VREF node
  is the likely event.
* Fix. The offset deck runs with Sparse at a 2 ps step.

Block operating points at ff_cold
---------------------------------

* Failure. From the second operating point on, gmin and source stepping
  failed at ff_cold and ngspice fell into a transient that ran for minutes
  (operating deck of the block decks on the change that became
  commit 8fbf639).
* Cause. At -40 C off devices leave nodes floating.
* Fix. The block decks shunt every node with 100 Gohm (about 10 pA), and a
  deck whose operating point draws a current outside its 100 nA bound fails.

FLL stalled outside the hand-over
---------------------------------

* Failure. On the block figures of tt the logic never reached TRACK. The FLL
  settled at a count error of -10 to -12 and timed out three times in 1.5 ms
  (figures of the change that became commit 8fbf639).
* Cause. The gain had been halved at each overshoot until one count's pump
  (one to three WCLK) no longer outweighed the leakage onto the floating
  capacitor during a count (-0.87 nA at 0.35 V with the first gm stage, a
  figure of the change that became commit 8fbf639).
* Fix. The gain is doubled, up to its register value, when the error keeps
  its sign but does not shrink to half. The same figures then reach TRACK
  after six FLL counts, and every case of the logic bench still passes (runs
  on the change that became commit 8fbf639).

Pump length by a combinational multiplier
-----------------------------------------

* Failure. rx_lock_seq took 2271 of the logic's 3795 cells, with a long path
  on WCLK (Yosys's generic synthesis on the change that became
  commit 8fbf639).
* Cause. A 32-bit combinational multiply of the count error by the gain.
* Fix. Shift and add over 16 WCLK cycles, which brought the whole logic
  from 3795 to 2663 cells in Yosys's generic synthesis (on the change that
  became commit 8fbf639).

Sticky flag lagging its restart
-------------------------------

* Failure. A status read right after a REF_LOST restart showed no flag.
* Cause. The events were registered, so the flag set two cycles after the
  return to RESET.
* Fix. The flags take the event in the cycle of the restart.

Statistical eye on a sparse pattern
-----------------------------------

* Failure. The model's bathtub without ISI read 2.9e-10 where the Gaussian
  tail gives 4.9e-10 (the model's unit test of the bathtub without ISI, on the
  change that became commit 8fbf639).
* Cause. PRBS31 from the all-ones seed has a transition density of only 0.30
  over its first 2048 bits.
* Fix. The statistical eye starts PRBS31 from a fixed seed whose density is
  0.50.

Ring frozen beyond its table
----------------------------

* Failure. In the model the ring stopped tuning past the ends of its table.
* Cause. The monotone cubic's end slope can be zero.
* Fix. Beyond the table the frequency follows the slope of the end interval.

Sentence among the figures
--------------------------

* Failure. The lane bench printed its error-rate assumptions as a sentence,
  and the sign-off took the line for a figure it could not read, so no row of
  the bench was judged.
* Cause. Every line of a command bench's output, standard error included,
  is read as a figure. A second try sent the sentence to standard error, and
  the sign-off run still refused the model bench's rows.
* Fix. The bench prints figures only. The jitter that the estimates assume is
  the figure random_jitter_ui_rms, and the rest of the assumption is stated
  beside the results.

Cascode leakage onto the loop capacitor
---------------------------------------

* Failure. In FLL and HOLD the gm stage leaked +10.9 and -8.8 nA onto OUT at
  0.20 and 0.50 V at ss_hot, against the 0.25 nA that acquisition allows
  (figures of the change that became commit 8fbf639, the 10.9 nA from the gm
  bench on the change that became commit 0c658ca).
* Cause. Each output cascode, RVT with 128 fins, was held off only at a
  gate-source voltage of zero and leaked 40 to 70 nA, and the net was the
  difference of the push and pull cascodes (figures of the change that became
  commit 8fbf639).
* Fix. In FLL and HOLD a clamp holds each cascode's source at the far rail,
  so the device at OUT sits at least 0.16 V past off, and the cascodes, FLL
  pump switches and their references are SRAM flavour. The pump and the
  filter's reset switch are two devices in series with the middle node
  clamped when off. The net leakage is at most 0.19 nA over five seeds at
  ss_hot and at tt with 105 C (leakage bench on the change that became
  commit 8fbf639).

Smaller cascodes moving the push to pull ratio
----------------------------------------------

* Failure. Output cascodes of 64 and 36 fins moved the mismatch at 0.20 V by
  4.7 points at ss_hot, and 32 and 24 fins by 3.6 points at tt (gm bench on
  the change that became commit 8fbf639).
* Cause. A denser reference cascode runs nearer triode and its drop grows.
* Fix. The push cascodes stay at 128 fins and the pull cascodes take 36.

Comparator leakage read from a clocked run
------------------------------------------

* Failure. A clocked run of the comparator at a 5 ps step read 0.2 nA of
  average current at its input.
* Cause. The integration's first steps after each clock edge.
* Fix. The leakage bench takes operating points in both WCLK phases and
  averages them, and checks the worst case against one clocked run at a 1 ps
  step.

Model eye narrower than the transistor eye
------------------------------------------

* Failure. The model's eye at the buffer output was 0.653, 0.675 and
  0.586 UI against the transistor lane's 0.763, 0.758 and 0.768 UI at tt,
  ss_hot and ff_cold, so ff_cold missed the 20% of the eye agreement (lane
  bench on the change that became commit f1db65d).
* Cause. The model superposed one large pulse response of the buffer, which
  compresses: 160 mV at the pads gives 306 mV at its output, not the 448 mV
  that its gain would give (figures of the change that became commit f1db65d).
  Superposition then overstates the ISI that a limiting stage passes.
* Fix. The model superposes the pad's pulse response, which is linear, then
  applies the buffer's DC transfer curve and one pole, both measured at the
  corner. The model's eye then lies within 2.2% of the lane's at every
  corner (block decks), and within 4% of a transient of the front end on the
  same bits (figures of the change that became commit f1db65d). The remaining
  3 to 4% comes from the pads and is not explained yet.

Ring table slower than the ring in the slice
--------------------------------------------

* Failure. The model's ring table read 0.67% below the ring in the slice at
  the same band and VCTRL at tt, about 13 mV of VCTRL against the 1 mV of the
  hand-over. The lane's deck from the model's VCTRL then made 46 errors in 224
  bits (lane bench on the change that became commit f1db65d).
* Cause. Two loads of the table's deck differed from the slice. A lumped
  1 fF a side on every phase stood for the gm stage's CAL inputs, which load
  the phases far less when idle (0.51%). The twelve clocked latches on CKI
  and CKQ inject a DC current into the shared VBN, whose mean sits 0.85 mV
  higher in the slice, and the ring gains 7.7 GHz per volt of VBN (0.16%, all
  figures of the change that became commit f1db65d).
* Fix. The table's deck carries the gm stage's real CAL gates and dummy
  pairs. The remaining 0.16% would need the sampling latches and the
  retimer in the deck, at 50 to 90% more CPU time for the ring decks, so the
  lane instead probes the slice once more after one step along the table's
  local gain when the first probe is more than 1 mV off (figures of the change
  that became commit f1db65d).

Leakage operating points at -40 C
---------------------------------

* Failure. At ff_cold the leakage bench's operating point of one mismatch
  seed failed at -40 C through gmin and source stepping, so the bench gave
  no figure. A 100 Gohm shunt on every node converged but added about 50 pA
  at the capacitor, more than a quarter of the bound (leakage bench on the
  change that became commit f1db65d).
* Cause. Stack nodes between two off devices float at -40 C, and a cold
  start leaves Newton far from the solution.
* Fix. Each case at an extreme temperature starts from its own solution at
  25 C with the corner's process and supply, as a nodeset, with Newton
  allowed 1000 iterations, and the bench checks the temperature that each
  deck ran at. Every case then converges without a shunt, and the figures at
  tt and ss_hot moved by less than 1 pA (leakage bench on the change that
  became commit f1db65d).

Offset search on a staircase
----------------------------

* Failure. A PWL staircase rising from below found the latch's flip at
  -0.85 mV for seed 1 at tt, against -1.33 mV after a held 1, and cost 37
  CPU seconds a seed for 40 ns of transient (figures of the change that became
  commit 13484f4).
* Cause. The latch keeps up to 0.5 mV (referred to the pads) of its previous
  decision, and a staircase from below always follows a string of 0 decisions
  (figure of the change that became commit 13484f4).
* Fix. The offset bench searches the flip by short trials, once after a
  decided 0 and once after a decided 1, takes the centre of the two flips as
  the offset and prints half their difference as the latch's memory. A seed
  costs about 6 CPU seconds (offset bench on the change that became
  commit 13484f4).

Centring steps from weak-inversion mirrors
------------------------------------------

* Failure. The first centring pump, with mirrors of 1 to 4 fins, moved its
  step charge from 0.45 to 2.5 times nominal over the five leakage seeds
  (leakage bench on the change that became commit 13484f4).
* Cause. The pump's currents of about 1.6 uA put single narrow devices deep
  in weak inversion, where a threshold shift of 10 mV changes the current by
  a third.
* Fix. Every mirror device is four devices in series of 16 to 100 fins with
  one gate, and the reference has 8 fins with 13 kohm of degeneration. A
  narrower top device in each stack, tried against charge sharing, raised
  the pull current's sigma to 24% and was dropped, because the narrowest
  device sets a weak-inversion stack's current. Stacks eight deep lost two
  thirds of the push step at 0.60 V at ss_hot and were cut to four (figures of
  the change that became commit 13484f4).

Reset PMOS leaking at the top of VFINE
--------------------------------------

* Failure. An RVT reset PMOS of 4 fins leaked 0.26 nA onto the fine
  capacitor at 0.60 V at ss_hot (leakage bench on the change that became
  commit 13484f4).
* Cause. A PMOS switch at VFINE is only VDD less VFINE beyond its off state,
  65 mV at 0.60 V and 0.665 V.
* Fix. The PMOS side of the reset is SRAM with 2 fins. The NMOS side stays
  RVT, because SRAM on both sides slowed the reset beyond 6 us (centring bench
  on the change that became commit 13484f4).

Fine deck stopped by its tolerance
----------------------------------

* Failure. The centring bench's transient stopped with a time step too small.
* Cause. An absolute current tolerance of 1e-15 A, set for the leakage
  operating point, is too tight for a transient with pump currents of 1.6 uA.
* Fix. The operating point keeps that tolerance and the transient runs with
  the default.

Push to pull ratio moving with OUT
----------------------------------

* Failure. With the low-leakage output the push to pull ratio moved 1.70
  points over OUT = 0.30 to 0.40 V at ss_hot at code 4, against 1% about
  VREF, and 9.7 points over 0.20 to 0.50 V (gm bench, the 1.70 points on the
  change that became commit 13484f4 and the 9.7 points from the change that
  became commit f1db65d).
* Cause. On a fixed gate, each output cascode's source follows OUT by about
  30 mV a volt, and the bottom devices sit near triode, so push falls and
  pull rises as OUT climbs. A new fixed bias gained little (1.83 to
  1.38 points in a DC sweep on the change that became commit 13484f4).
* Fix. Each output cascode gate has its own bias branch, which a sense
  device with its gate on OUT moves down by about 30 mV a volt. The spread
  is now at most 0.53 points over every code and corner (gm bench on the
  change that became commit 13484f4). A gain-boosted cascode flattened the DC
  ratio to 0.1% but had not settled 1.3 ns after a pulse began, and was
  dropped (figures of the change that became commit 13484f4).

Sense branches at -40 C
-----------------------

* Failure. The first cut of the output bias branches stopped the leakage
  bench's operating point at ff_cold for one seed in FLL at 0.35 V.
* Cause. The sense branches float between off devices when the stage rests
  in FLL and HOLD, which leaves Newton with an ill-posed start at -40 C.
* Fix. Two switches cut the sense currents in FLL and HOLD, so the branches
  rest at the rails, and every case converges.

Ring slowed by band varactor junctions
--------------------------------------

* Failure. With junction areas on every device, the ring at tt stopped in
  bands 0 and 1 over part of the sweep, and band 7 reached only 2.66 GHz (ring
  bench on the change that became commit 13484f4).
* Cause. The band varactors were PMOS devices with source and drain on the
  ring's stage node, so about 1400 fins of junction, some 0.074 fF a fin,
  sat on every output.
* Fix. The varactors now put their source and drain on a quiet node, the
  select or control net, and only the gate on the stage node. The tuning
  sections are staggered so that the local gain of every band stays within
  2:1 over 0.20 to 0.50 V at every corner, and VFINE drives its own
  sections in the same way (ring bench on the change that became
  commit 13484f4).

Lock point moved by the junctions
---------------------------------

* Failure. With junction areas the pd bench's lock point moved to 0.099,
  0.185 and 0.029 UI at tt, ss_hot and ff_cold, against 0.1 UI (pd bench runs
  on the change that became commit 13484f4).
* Cause. The junctions slowed the window input of every AND gate by about 8 ps
  at ss_hot (figure of the change that became commit 13484f4). The window path
  passes two such inputs and a replica latch, so ERR lengthened against REF.
* Fix. 3 kohm in series with the XOR's B inputs delays the data side by
  about 8 ps, which puts the lock point of ideal pulses within 0.04 UI at
  every corner. The nominal detector then locks at 0.019, 0.053 and 0.079 UI
  (pd bench runs on the change that became commit 13484f4).

Stream bench settling counted in time
-------------------------------------

* Failure. With the slowed ring of the first junction run, the stream bench
  made 66 errors in 144 bits at tt (run on the change that became
  commit 13484f4).
* Cause. The bench settles for a fixed 2 ns, about 20 UI at 2.52 GHz, while
  the latency is 27.5 UI, so the first compared word was taken before any data
  arrived (figures of the same run). The data path itself was right: with that
  word dropped the same run had no error in 128 bits.
* Fix. None was needed once the ring ran at 4 GHz again. The settling time
  stays a fixed time, which holds only near 4 GHz.

CAL pulses set by the gate's own small devices
----------------------------------------------

* Failure. Over the trim bench's 10 seeds, the worst seed stayed 28.0%,
  26.3% and 29.5% from balance after the search at tt, ss_hot and ff_cold,
  against 5%, and four seeds ended at code 7 with CAL_FAIL. The pd bench at
  each seed's code locked up to 0.259 UI from the data centre at tt (trim and
  pd bench runs on the change that became commit 13484f4, the ff_cold trim
  figure first given with commit 636768c).
* Cause. We reran the CAL and PD decks of seed 2 at tt with the threshold
  draws kept on one group of devices at a time (decks of the trim bench on the
  change that became commit 7bca437). The CAL gates' draws moved the CAL
  charge by -3.0 fC a ring period, six trim steps, and the PD charge not at
  all, so the search balanced an error that PD never sees. Most of it came
  from the gate's 2-fin buffer pair, which decided on an AND output that 10 uA
  moved slowly through 22.5 kohm. The mirrors' draws moved CAL and PD alike,
  by 15%, which is what the trim is for.
* First fix. An 8-fin buffer at 80 uA into 3.75 kohm, with AND loads of 32.5
  and 10 kohm, cut seed 2's gate shift to -1.11 fC. The trim then left 14.7%,
  20.6% and 13.1%, and the pd bench 0.184 UI at tt (trim and pd bench runs on
  the change that became commit 7bca437). Buffers of 12 or 16 fins gained
  under 0.3 ps, because the larger gate slows the AND output as much as its
  offset falls. The 2-fin input pairs on the ring, about 2 ps an edge each,
  were left (figures of the change that became commit 7bca437).
* Fix kept. A two-stage slicer of 12 and 16 fins on each ring phase now feeds
  every gate, in place of the dummy pairs, so each phase still sees 12 fins
  and the band frequencies stay as they were. A slicer's offset delays one edge
  of its phase and advances the other, and each phase opens as many pulses of a
  path kind as it closes, so the offset cancels in the summed ERR and REF
  charge. The gates then take 8-fin pairs at 40 uA and a 16-fin buffer at
  160 uA, and the stage draws about 3 mA more, in CAL only (figure of the
  change that became commit 7bca437). The trim bench then left 5.64% at tt,
  with one seed at code 7, and 5.02% at ss_hot (runs on the change that became
  commit 7bca437).

Push ratio moved by a one-fin bias source
-----------------------------------------

* Failure. With the CAL gates fixed, the worst seed still needed more than the
  trim's range at tt, and the mismatch that the trim must correct had a spread
  of about 8% over the seeds (trim bench runs on the change that became
  commit 7bca437).
* Cause. The same split on seed 2's PD deck put 11% of its mismatch on the
  bias branch of the reference push cascode (PD deck of the trim bench on the
  change that became commit 7bca437). Its 10 uA sink from VBN was one fin
  without degeneration, so a 23 mV draw moved VCP, the drain of the push
  mirror's reference device and with it the mirror's ratio. The output
  cascode's own sink, N532, was built the same way.
* Fix. Both sinks now have four fins and 10 kohm of degeneration, as the
  PBIAS reference N130 has, for the same 10 uA.

Trim range at ff_cold
---------------------

* Failure. With the CAL gates and the bias sinks fixed, the trim bench left
  2.83%, 3.93% and 5.60% at tt, ss_hot and ff_cold, and the pd bench 0.087,
  0.102 and 0.208 UI (trim and pd bench runs at the three corners on the
  change that became commit 7bca437, before the attempt below). At ff_cold seed 1
  ends at code 7 with CAL_FAIL, 5.6% short of balance.
* Cause. Push runs about a step short of pull at ff_cold with no mismatch,
  so the seeds' codes crowd the top of the range there (mean 5.7, against
  4.7 at tt and 3.5 at ss_hot), and the trim's 14% either side leaves no room
  for a seed 1.8 sigma out.
* Attempt. A main ERR tail of 45 fins in place of 43, one step more push,
  gave 3.02% and 3.78% at tt and ss_hot (trim bench runs on the same change),
  but seed 1's
  PD deck at ff_cold then found no operating point, with every gmin and
  source stepping failing.
* Fix. That operating point failed on ``pivrel=0.1``, which every deck took
  for the ring's varactors although the PD and detector decks have no ring.
  With their default pivrel the same deck converges by gmin stepping. We kept
  the 45-fin tail, and the trim bench leaves 3.02%, 3.78% and 3.26% at tt,
  ss_hot and ff_cold, with codes from 1 to 7 and no seed at CAL_FAIL (trim
  bench runs on the change that became commit 1026371, and the same in the
  ``.ci/run`` of that commit).

Lock point of one seed beyond what CAL sees
-------------------------------------------

* Failure. With the codes centred, the pd bench locks 0.085, 0.101 and
  0.144 UI from the data centre at tt, ss_hot and ff_cold, against 0.1 UI
  (pd bench runs on the change that became commit 1026371). Seed 1 is the
  worst at every corner, although
  the trim leaves it 0.02%, -0.28% and -1.99% from balance.
* Cause, in part. We reran seed 1's detector deck at tt and code 6 with the
  threshold draws kept on one group of devices at a time (detector decks of
  the pd bench on the change that became commit 1026371). From -0.149 UI with no draws, the push mirror moved
  the lock by +0.102 UI, the pull mirror by +0.078 UI, the PD steering pairs
  by +0.018 UI, the rest of the ERR paths by +0.023 UI and the detector's own
  devices by +0.008 UI. The trim bench's PD deck, fed ideal ERR and REF
  trains, reads the same mirror draws as -5.8% and -4.2% of push, so they
  weigh 0.0175 and 0.0184 UI a percent with real pulses, against 0.0125 UI a
  percent for the nominal stage's 11.9% at code 6 and 0.0118 for the ERR
  tails. The same PD deck with its trains on every other period, as data
  with half its bits changing would give them, reads the stage with no draws
  at 8.45% instead of 11.88%, the push mirror's draws at -6.67% instead of
  -5.84% and the pull mirror's at -5.34% instead of -4.24% (PD decks of the
  trim bench on commit 1026371, for the note of commit 81dacd2). The push to pull ratio thus moves with the density
  of the pulses, although the static idle current into OUT is only -13 nA
  at tt (the lane bench's block decks), and the mirrors' draws weigh more at the data's density than at
  the density of CAL, which pulses every period. At ss_hot, seed 8's
  detector devices moved its lock by +0.082 UI, of which the clock buffer's
  windows gave 0.037 UI and the ERR and REF AND gates 0.021 and 0.017 UI.
* Not fixed. A stage whose ratio does not move with the pulses' density, or
  CAL pulses at the data's density, and larger devices in the windows and
  AND gates are the candidates. lock_offset stands in ``signoff/pending``.

Operating points that turn on the pivot threshold
-------------------------------------------------

* Failure. With the 45-fin ERR tail, the block decks' operating deck at
  ff_cold found no operating point for HOLD at OUT = 0.50 V, and the lane
  bench stopped there (lane bench on the change that became commit 1026371).
* Cause. The deck includes the ring and so takes ``pivrel=0.1``. The same
  deck converges at pivrel 0.05 and 0.2, and its HOLD currents there lie
  within 0.4% of those at 0.1 for the operating points that 0.1 finds.
* Fix. A deck whose operating point fails runs again at pivrel 0.2 and then
  0.05, and keeps the failed log beside the new one. Each command bench
  prints how many decks it ran again (``decks_retried``).

Stream error at doubled wire loads
----------------------------------

* Failure. With 0.30 fF on every local net, the stream bench at ss_hot made
  one error in 144 bits, in DOUT 0, with the ring at 4.12 GHz and a mean
  phase error of -0.091 UI (margin run of commit e7915f0). The lane at the
  same loads made none.
* Cause. Not isolated. DOUT 0 is fed by stream 0, the path of the retimer's
  hold race (finding L1 of the design review), and the stream bench runs its
  ring 3% above 4 GHz, which shortens every retimer window.
* Not fixed. stream_errors at 0.30 fF stands in ``signoff/pending`` under
  wire_loads.

Model bench stopped by a closed front end
-----------------------------------------

* Failure. With the planted buffer fault (one load of rx_input_buffer
  written 1500 ohm), the model bench at ss_hot stopped on "only 0 crossings"
  and gave the jitter tolerance no value, so the fault's row never went from
  met to missed (CI run of commit 13484f4).
* Cause. The buffer's differential output stayed between -0.42 and -0.04 V
  over the whole PRBS7 run, and the eye measurement took an output that never
  crosses as a broken run rather than a closed eye.
* Fix. A buffer output with fewer than four crossings while the pads carry the
  pattern has a closed eye of 0 UI. The model bench checks that the model's
  buffer output crosses the latch's offset before the logic acquires, and
  prints the eye, the statistical eye and the jitter tolerance as zero when it
  does not. The same fault at ss_hot then gives 0 UIpp against 0.35 UIpp.

Leakage deck without an operating point at ff_cold
--------------------------------------------------

* Failure. With the CAL phase slicers in the gm stage, the leakage bench at
  ff_cold ran past its 20 minutes in the ``.ci/run`` of commit 7bca437. The
  room-temperature deck of seed 3 found no operating point: dynamic and true
  gmin stepping and source stepping all failed, and the transient operating
  point crept on for the rest of the time.
* Cause. Not isolated. The slicers' tail and output nodes, idle outside CAL,
  hang on devices that are off, which the deck's current tolerance (abstol
  1e-15) finds hard to resolve.
* Attempts. A shunt of 1e13 ohm on every node let that deck and the whole
  bench finish at ff_cold (0.095 nA, leakage bench run on the change after
  commit 7bca437),
  but in the ``.ci/run`` of the commit that carried it, seed 3 at ss_hot and
  105 C then crept on in its transient operating point for 18 minutes. With
  3e12 ohm, seed 3 at ff_cold and -40 C failed its operating point and seed 1
  at ss_hot and 105 C crept on (leakage bench runs on the change that became
  commit 9f16322). The shunt
  also moves the figure. On the ss_hot deck, 1e12 ohm read 2.4 pA more net
  leakage than 3e12 ohm, and 1e11 ohm 34 pA more. The bench is back without a
  shunt.
* Outcome. Without the shunt, the bench finished at ff_cold in the CI run of
  commit 9f16322 and in a sim run alone on the machine (0.0951 nA and 0.0098
  of a step, leakage bench on the change that became commit 1026371). There,
  seed 3's room-temperature deck fails both
  gmin steppings and finds its operating point by source stepping, so its
  convergence stays narrow. In the run of commit 7bca437, before the slicer
  became one subcircuit and the deck's nodes were ordered anew, source
  stepping had failed on the same deck.

Pull mirror that weighs its pulses by their density
---------------------------------------------------

* Failure. lock_offset stays at 0.085, 0.101 and 0.144 UI at tt, ss_hot and
  ff_cold (``.ci/run`` of commit 1026371). Over the ten seeds the lock points
  average +0.014, -0.011 and +0.058 UI, so ff_cold carries a common shift
  beside seed 1's own.
* Cause. We fed seed 1's trim PD deck at its code with trains on every period,
  as CAL pulses, and on every other period, as data with half its bits
  changing, four measured periods each (PD decks of the trim bench on the
  change that became commit 133ce90). With no
  draws the push excess falls by 3.2, 0.85 and 4.6 points at tt, ss_hot and
  ff_cold at the data's density, which at 0.0125 UI a point is a lock shift of
  +0.040, +0.011 and +0.058 UI, the trend of the seed averages. Current-driven
  sources in place of one mirror stage at a time put the shift on the pull
  path's PMOS stage (N510 and N511): with it ideal the shift is +0.39 points,
  with the NMOS stage ideal -3.0. At CAL's density every mirror carries an
  almost steady current, while data pulses in bursts. Between bursts the
  mirror gates relax through weak inversion, where the drain of N511 swings
  with GATEN and the degeneration no longer damps the threshold draws. The
  draws of seed 1's push and pull mirrors therefore weigh 0.87 and 1.11 points
  more at the data's density than CAL reads them.
* Attempt 1. A standing current of 6, 12 or 20 uA through both mirrors (ideal
  sinks on SUME and SUMF) cut the shift with no draws to 1.4, 0.95 and 0.70
  points at tt. The standing current runs in deep weak inversion in the
  192-fin mirrors, though, and seed 1's push mirror draws move it by 1.24 uA
  of 12 uA. CAL, which pulses every period, weighs that static error half as
  much as data does, so seed 1's uncorrected part grows to 2.7 points for
  each mirror. Rejected.
* Attempt 2. Cascodes on the PMOS pull mirror (128 and 112 SRAM fins, their
  gate from a 16 kohm diode branch as VCP) turned the shift to +0.96, -0.27
  and +2.37 points with N511 at 180 fins. The push excess at seed 1's codes
  then moved to 16.7%, 10.3% and 21.3%, beyond the trim's reach at ff_cold,
  and the pull mirror draws weighed 2.1 points more at the data's density
  instead of 1.1. Rejected.
* Attempt 3. LVT in place of SLVT for N510 and N511 left the shift at 3.3
  points at tt. Rejected.
* Attempt 4. We fed the same PD deck with ideal pulses in the pd bench's
  16-bit pattern, one pulse a transition (PD decks of the trim bench on the
  change that became commit 37238ab).
  Seed 1's push and pull mirror draws then move the push excess by -7.42 and
  -5.65 points at tt, against -5.82 and -4.17 with CAL's pulses. That is the
  0.021 and 0.020 UI that the split runs found, so the pattern stands in for
  the detector. Pulses on paths 0 and 2 alone, every period, read the draws
  at -8.07 and -5.88 points at tt, and within 0.9 points of the data pattern
  at ss_hot and ff_cold as well. CAL on those two paths (the gates of paths
  1 and 3 removed, their CAL inputs tied off, dummy pairs keeping six gate
  loads on every slicer) brought seed 1 to 0.006 UI at tt, but the pd bench
  then locked from -0.132 to +0.019 UI (pd bench at tt on that trial stage,
  on the change that became commit 37238ab, where the same bench on the
  unchanged stage gave the ``.ci/run``'s tt figures to the last digit). With
  two gates of a kind in place of four, each gate's own width error weighs
  twice as much: seed 6 moved five codes and seed 5 three. Rejected.
* Not fixed. The mirrors' weak inversion is set by their headroom at
  OUT = 0.50 V and 0.665 V, so every change that tames the tails moved either
  the static error or the trim range, and CAL needs all four gates of a kind
  to average their widths. CAL pulsing every other period on all four paths
  would make both readings agree, and needs each CAL gate enabled by a
  divider on its closing phase, with a CAL window twice as long. We have not
  built it. lock_offset stands in ``signoff/pending`` with its best figure.

Step limit that ngspice never took
----------------------------------

* Failure. The gm bench took 618 to 639 s a corner in the ``.ci/run`` of
  commit b206644, the longest of the own benches.
* Cause. The deck set its step limit by ``.options maxstep=2p``, which limits
  nothing here: with ``tran 4p`` the deck ran as fast under ``maxstep=2p`` as
  under ``maxstep=4p``. Each ``tran 1p`` set the limit instead, at 1 ps, and
  the earlier comparison of 2 ps against 4 ps changed nothing but that card.
* Fix. Each tran now takes a 2 ps step, with KLU and trapezoidal integration.
  With KLU at the default pivot, the CAL imbalance operating points at
  ff_cold fell back to a transient operating point, which failed and left
  -0.47 steps in place of +0.48. At pivrel 0.2 every operating point
  converged. The deck then ran in 262 to 273 s a corner, three at a time with
  nothing else running, and every figure stayed within 0.1 of a percentage
  point of the 1 ps run
  (ratio_spread_pct 0.2638, 0.6889 and 0.5697% against 0.2649, 0.6885 and
  0.5709%, gm bench runs on the change that became commit 133ce90).

Fine varactors leaking onto VFINE at the low end
------------------------------------------------

* Failure. The ring bench, reading VFINE's gate current at the middle and both
  ends of its range, found the ring's fine varactors driving -0.640, -0.018
  and +0.131 nA into VFINE at 0.10, 0.35 and 0.60 V at ss_hot and 105 C, and
  -0.540 nA at 0.10 V at tt (``.ci/run`` of commit 37238ab). With a step of
  1.61 fC at ss_hot, 0.640 nA moves VFINE by 0.20 of a step in the 512 ns
  between two centring decisions, against the 0.1 that fine_leakage allows
  the centring cell alone.
* Cause. Each of the eight fine varactors is 480 SLVT fins with its gate on a
  ring output near 0.5 V and its source and drain on VFINE. With VFINE low
  the channel is on, and the gate tunnelling current of 3840 fins flows into
  VFINE.
* Not fixed. fine_range_use shows VFINE needing at most 83 mV either side of
  VREF (33% of its range at ss_hot). An exponential between the points at
  0.10 and 0.35 V puts the current there under 0.06 nA, 0.02 of a step, an
  estimate that no run has measured. The fine_leakage row covers rx_centring
  alone, and the ring's share stands under ring_leakage in
  ``signoff/pending``.

Ring deck reading a node voltage for its own vector
---------------------------------------------------

* Failure. With two more operating points for VFINE's gate current, the ring
  bench at tt stopped every later measurement on "indexing a scalar
  (vfine)", and ring_low and ring_high gave no value (``signoff sim`` run of
  the ring bench on the change that became commit 37238ab).
* Cause. Each ``op`` leaves a plot holding the node voltage ``vfine``, which
  hides the control vector of the same name. One ``destroy`` after the three
  operating points removed only the last plot.
* Fix. Each operating point is destroyed before the next, and the ring
  figures then matched the ``.ci/run`` of commit 133ce90 to the last digit.


Ring table points read before VSHIFT settled
--------------------------------------------

* Failure. A cheaper ring deck, with VCTRL held at each point while the bands
  step through, read ring_gain_ratio 1.433 at tt against 1.540 for the deck
  that stepped VCTRL within each band (ring bench runs at tt on the change
  that became commit 1e6ee6e), although the coverage moved by under 0.4 MHz.
* Cause. The older deck read each point 0.5 ns after a VCTRL step. VSHIFT,
  the ring's follower copy of VCTRL on its upper varactors, lags VCTRL, so the
  correction along the local gain from VCTRL alone left points 2 to 7 MHz
  off. With 4 ns of settling the older deck read 1.474, and its ratio fell
  with every longer settling.
* Fix. VCTRL now takes four slow steps of 2 ns, and every other step is a
  band step of 0.4 ns with one ring period read after it. The deck took
  147.5 CPU s at tt against 208.8 s for the older deck under the same load.
  One-period windows leave about 0.5 MHz of time-step error a point, so the
  ratio is known to about 0.03.

gm deck passing a stage with its currents reversed
--------------------------------------------------

* Failure. The gm deck's measurement, run on ideal current sources in place
  of the stage with push and pull swapped, printed ratio_spread_pct 0.45 and
  no error (unit test of the deck's own measurement text on the change that
  became commit 447b472).
* Cause. The spread is a ratio of charges, so it is blind to a common sign,
  and a failed measure kept its old value.
* Fix. Each charge is cleared before its measure, a charge under 1 fC a
  pulse (a quarter of the 3.75 fC design value) counts as a failure, and any
  failure prints ``ratio_spread_pct = failed`` with no spread by code, which
  the row reads as not measured.

Detector segments read before the pattern settles
-------------------------------------------------

* Failure. The detector deck of seed 1 at tt, run with 8 bits of pattern
  replayed before each measured segment in place of 4, locked at 0.0838 and
  0.0923 UI against CKI and CKQ instead of 0.0766 and 0.0851 UI (a direct
  ngspice run of the pd bench's deck on the change that became commit
  191ee55).
* Cause. A segment's charge depends on the segment before it, because the
  gm stage's mirrors and the XOR outputs carry the last data shift's state
  for longer than 4 bits.
* Not fixed. The tails also set the pd bench's CPU time, since the detector
  decks take 10.4 to 11.5 of its 16 to 18 CPU minutes at tt and no segment
  can be dropped or reordered without moving a lock point by more than
  0.005 UI. The lock point's further work takes it with the detector's
  centring, and lock_offset stays in ``signoff/pending``.

Model sampler wider than the transistors'
-----------------------------------------

* Failure. The model took a latch aperture of 0.1 UI from the plan's timing
  budget and sampled the four latches at ideal quarter phases. A transistor
  run of the lane at tt made its first error where the model still kept 0.10
  to 0.14 UI of margin (review K11).
* Attempt. A sampler deck with an 11-bit pattern stepped against the clock
  buffer's edges gave setup 0.0785 UI and hold -0.0785 UI. In the sliding
  PRBS7 run the transistors made their first errors at -0.383 and +0.492 UI
  from the model's centre and the model at -0.435 and +0.492 UI, a
  difference of 0.051 UI against 0.05 (model bench at tt on the change that
  became commit 6dffa42).
* Cause. The model's buffer crossings lay 0.014 UI early on rising and
  0.023 UI late on falling edges, because its pad pulse response was cut
  after 30 UI and left out the baseline wander of the 100 pF coupling
  capacitors. The early error was a run of seven bits and then a
  transition, longer than any run of the 11-bit pattern.
* Fix. The pulse response continues along the coupling tail, the buffer's
  delay beyond the model's is measured in the sampler decks, and a fine
  sampler deck with runs of seven and six bits, as long as PRBS7's, follows
  a coarse one. Setup and hold are taken on the safe side of the decisions.
  Both first errors then fall on the same decisions, -0.400 and +0.475 UI,
  with setup 0.094 UI and hold -0.078 UI (model bench at tt on the same
  change). The sliding run moves 0.008 UI a decision, which bounds the
  comparison's resolution.

gm deck's operating points with behavioural pulse sources
---------------------------------------------------------

* Failure. With the gm deck's 24 PWL pulse trains written as behavioural
  sources of the same trapezoids, to spare the transient a breakpoint at
  every corner, the FLL operating point at ff_cold failed ("Transient op
  failed, timestep too small") and gm_ratio_spread had no value there
  (``.ci/run`` of commit 6dffa42). At tt the same deck had run 267 CPU s
  against 301 s with the same figures.
* Cause. Not isolated. The operating points are the same circuit with the
  sources at their values at time zero, so the sources' form alone changed
  the solver's path at ff_cold.
* Fix. The PWL sources are back. The same deck then found every operating
  point at ff_cold and read ratio_spread_pct 0.5697% against 0.5698% (gm
  bench at ff_cold on the change that became commit 43d45f4).

CAL enable sampled a quarter period after the divider
-----------------------------------------------------

* Failure. In the first arrangement of the half-rate CAL enables, every path's
  flop sampled the divider, which toggles on the 45 degree edge. Path 0's flop
  samples on 135 degrees, and at tt in band 3 the divider's output settled
  36 ps after its clock edge, which left about 27 ps before path 0's edge at
  3.97 GHz and less as the converter and flop slow at ss_hot (CAL deck of the
  trim bench at tt with the enables written out, run by hand on the change
  that became commit 5c502cd).
* Fix. Path 0 now retimes path 2's enable, which changed half a period
  earlier, and takes its inverse. Paths 1 to 3 sample the divider 90 to 270
  degrees after it changes. The same deck then showed ERR0 pulsing every
  other period, each enable changing 48 ps after its gates close, and the
  stagger held from the flops' reset.

gm deck's CAL runs from an operating point in CAL
-------------------------------------------------

* Failure. With the enable flops in the stage, the gm bench's CAL transient
  failed its operating point at tt ("Transient op failed, timestep too
  small"). Its static CAL imbalance, read from operating points in CAL, gave
  0.73% where the stage before had 1.90%, and with node sets on the flops the
  operating point either failed or left path 3 disabled (gm bench runs at tt
  and hand-run operating points on the change that became commit 5c502cd).
* Cause. The flops have no clock edge in an operating point, so each latch
  that the standing clock leaves closed has two stable states and a
  metastable one, and Newton found any of them. A dc value on MODE1 also set
  the transient's operating point in CAL, since ngspice takes the dc value
  there and not the waveform's value at time zero.
* Fix. The flops reset outside CAL, MODE1 has no dc value and rises 20 ps
  into every CAL transient, and the static imbalance is read from 700 ps
  transients with every input held, which start from the reset and see no
  clock edge. The swing reference's gate into the CAL tails grew from one to
  four fins, because through one fin the tails' 300 gate fins reached their
  bias only after 0.6 ns.

CAL gate swing set by the transistors' current
----------------------------------------------

* Failure. The CAL gates' swing is a tail current from VBN times a resistor
  of rscale. At ss, 105 C and 0.665 V with fast passives it fell to 0.17 V,
  the CAL steering pairs lost 3% of their current to DUMP, and the 12-fin ERR
  pair more than the 18-fin REF pair, which reversed the CAL imbalance
  (review K4, and a static deck of one gate driving both pairs, run by hand
  on the change that became commit 5c502cd).
* Attempt. PMOS loads of four fins in triode in place of the buffer's
  resistors swung 0.25 to 0.42 V over the three corners and three crossings
  in the same deck, with the ERR CAL pair at 13 fins, the REF pair's
  density. The pd bench at tt then locked from +0.003 to -0.169 UI
  (lock_offset 0.1689 UI), and each seed's code moved by up to four steps
  from the stage before. We did not keep them.
* Fix. A swing reference sets every CAL gate's and slicer's tail: an
  amplifier drives the tails' gate so that a quarter-size replica of a
  gate's conducting side drops 0.3 / 0.7 of VDD across a resistor of the
  load's kind. It compares midpoints to VDD at about 0.55 V through 1 Mohm
  dividers, which draw 0.4% of the replica's current. The loads stay
  resistors, which carry no threshold draws. The static deck gives 0.23 to
  0.32 V and steering within 0.5% at all six points, with the ERR and REF
  pairs losing alike.

PD and CAL read through different steering pairs
------------------------------------------------

* Failure. With CAL at half rate and charge_mismatch read on a data pattern,
  the trim bench left 7.14% at tt, on seed 2, against 5%, while CAL read that
  seed at 3.08% with its imbalance (trim bench at tt on the change that
  became commit 5c502cd).
* Cause. We reran the CAL and data-pattern decks of seeds 2, 5 and 8 with the
  draws kept on one group of devices at a time (decks of that trim run).
  The push and pull mirrors now move both readings alike, within 0.5 point,
  so half rate has removed the density error of the mirrors. The rest lies
  in devices that one mode alone uses. Each ERR path had a PD pair and a CAL
  pair, and their draws moved the two readings apart by 1.05 and 1.21 points
  on seed 2 and 0.79 and 1.49 on seed 5. The REF paths' pairs added up to
  0.68 more, and the CAL gates themselves +2.12, +1.23 and -1.00 points on
  seeds 2, 5 and 8.
* Fix. Each path now has one steering pair, 13 fins for ERR and 18 for REF,
  which PD and CAL reach through their own transmission gates, and a
  two-device clamp holds it off outside both modes. The trim bench then
  leaves 3.60% at tt, and the pd bench locks from +0.028 to -0.098 UI,
  lock_offset 0.0979 UI (trim and pd bench runs at tt on the change that
  became commit 5c502cd). One CAL gate's buffer device shifted by 10 mV
  moves its CAL charge by 0.023 fC, a fourteenth of a trim step (hand-run
  CAL decks at tt on the same change).

Nominal detector locked early by its REF windows
------------------------------------------------

* Failure. With ideal 2 : 3 weighting of its ERR and REF outputs, the
  nominal detector locked at -0.039, -0.052 and -0.034 UI against CKI at
  tt, ss_hot and ff_cold, against 0.02 UI, with REF pulses 0.947, 0.920 and
  0.955 UI wide (nominal detector deck of the pd bench at the three corners
  on the change that became commit 5c502cd).
* Cause. Each REF pulse passes two AND gates, W3 and REF, and each shortens
  it. Moving W2's edges cannot widen REF on average, because each W2 edge
  opens one W3 window and closes another.
* Attempts. Swapping the inputs of W31 and W33 moved tt to -0.026 UI. A
  resistor of 3 kohm before the closing input of W33 centred the three
  corners within 0.013 UI, but it follows rscale, and the passive crossings
  moved to -0.037 and +0.027 UI. A resistor of 6 kohm overshot to +0.032 UI
  at tt, and a PMOS pass device of two fins to +0.025 UI.
* Fix. Two PMOS pass devices of four fins, gates at VSS, delay the closing
  input of W33 by about 5 ps at tt. They follow the transistors, as the
  offset does. The nominal detector then locks at -0.0049, +0.0005 and
  -0.0088 UI against CKI, worst of CKI and CKQ 0.0095 UI, with W33 still
  falling 10 to 12 ps before Xk can fall. Only REF3 grows, so the lock point
  rests on the four paths sharing the transitions, as PRBS data does.
* Not fixed. At ss with fast passives the nominal lock is -0.021 UI, at ff
  and 105 C -0.045 UI, and at ss and -40 C -0.17 UI, where the gates
  collapse (review K8). W31 falls only 1.6 ps before X1 can, so REF1 is cut
  short when the bit after a transition repeats.
* Solver. The nominal deck found no operating point at ff_cold, with any
  pivot threshold. ``rshunt=1e11`` and ``itl1=1000``, about 7 pA a node,
  let it converge at all three corners with the same figures at tt and
  ss_hot.

Enable flops with no operating point at ff_cold
-----------------------------------------------

* Failure. Every CAL deck of the trim and pd benches at ff_cold failed its
  operating point at each pivot threshold, and the gm bench at ff_cold
  failed the operating points of its PD transients as well (trim, pd and gm
  benches at ff_cold on the change that became commit 5c502cd).
* Cause. Outside CAL the converters that clock the enable flops had no tail
  current, so their mirror nodes rested on leakage alone. One-fin PMOS
  devices that hold them at VDD outside CAL let the nominal CAL deck
  converge, but the drawn seeds and the gm bench still failed. A gm stage
  with the flops replaced by fixed levels converged at ff_cold, and one with
  the swing reference replaced did not, so the flops were the cause. Their
  reset NAND and NOR and their clocked inverters left stack nodes between
  two off devices, which at -40 C rest on leakage alone.
* Fix. The flops feed back through transmission gates, and each reset
  device overrides a one-fin inverter that already agrees with it, so every
  node is driven in both clock phases. The gm stage's operating points at
  ff_cold then converge in PD and HOLD with the figures of the stage with
  fixed levels (operating points run by hand on the same change). The CAL,
  PD and detector decks of the trim and pd benches and the block decks' CAL
  deck also take a shunt of 1e11 ohm on every node, 7 pA at 0.7 V, which
  moves no charge that they read by more than 1e-20 C a period. Decks that
  read leakage keep their own options.
* The gm bench's FLL operating point with FDN at ff_cold still failed at
  pivrel 0.2 on the stage with the new flops, and converges at 0.05, which
  the bench now sets for its FLL operating points (gm bench at ff_cold and
  the same operating points run by hand on the change that became commit
  5c502cd).

Data-pattern PD deck still settling
-----------------------------------

* Failure. The trim bench's PD deck settles one repeat of the 16-bit
  pattern and measures the next. On seed 1 at code 4 at tt the figure still
  moved 0.085 points in the following repeat and 0.22 points over the next
  four, with a time constant of about 3.3 ns inside the stage, so each
  reading carries about 0.3 point of settling (hand-run PD decks of the
  trim bench at tt on the change that became commit 5c502cd).
* Cause. Not isolated. VBN does not move, so the drift lies in the stage's
  own bias nodes.
* Not fixed. Each further settling repeat adds about half of the deck's CPU
  time, and the deck already took the trim bench from 8.4 to 15.6 CPU
  minutes at tt (calibration_cost in ``signoff/pending``). A 16 ps step
  saved only 12%. The 0.3 point stands as a known error of charge_mismatch.

Tests that passed a charge twice too large
------------------------------------------

* Failure. New tests of the nominal detector's charge and of the
  data-pattern PD deck passed with the charge doubled, when the code was
  broken on purpose to check them.
* Cause. ``pytest.approx`` with only ``rel`` also allows an absolute error
  of 1e-12, far more than a charge of a few fC.
* Fix. Those tests compare in fC, or with ``abs=0``, and now fail on a
  factor of 2, a swapped ERR and REF and a flipped sign.

Seeds that CAL misreads at ss_hot with the final flops
------------------------------------------------------

* Failure. With the enable flops on transmission-gate feedback, the
  converters on the swing reference and the node shunt, the trim bench at
  ss_hot reads seeds 5 and 7 at 14.3% and 13.8% on the data pattern, where
  CAL reads them at 3.4% and 2.1% with its imbalance, and seeds 2 and 8 end
  at code 0. The pd bench locks seed 5 at -0.283 UI at ss_hot and at -0.129
  and -0.128 UI at tt and ff_cold, and fails at ss_hot on its lock at
  OUT = 0.20 V (``.ci/run`` of commit 116f908). On the same seeds the stage
  before those changes left 6.65% at ss_hot and locked seed 5 at -0.087 UI
  there (trim and pd bench runs on the change that became commit 5c502cd).
* Cause. Not isolated. The CAL charges step evenly through the codes on
  every seed, so the search reads them as it should. The flops' one-fin
  devices carry draws of 20 mV, and a flop that misses its edge on one path
  would leave that path pulsing at another rate in CAL alone.
* Not fixed. The next step is the split by device group that found the
  steering pairs, on seeds 5 and 7 at ss_hot, with the enables written out.
  lock_offset, charge_mismatch and detector_centring stand in
  ``signoff/pending``.

Retimer losing bits with fast passives
--------------------------------------

* Failure. The retimer bench makes 36 errors in 128 bits at ss, 105 C with
  fast passives, all in paths 2 and 3 (``make crossed`` on commits 7bca437
  and 3dfbd29).
* Cause. Six of the eight latches' handovers close a latch on the edge that
  opens its source. X01, X11, X21 and X31 close as L0 to L3 begin to track
  new data, and X02 and X12 close as X01 and X11 open on bits already held
  at full swing. The hold margin is then a race of latch delay against an RC
  of passives, 11.5 to 11.9 ps at ss_hot and 1.1 to 1.7 ps with fast
  passives, and the 40 fF on S01 and S11 covers only the second kind.
* Attempt, not kept. Ten latches, each clocked one phase after its source
  (four, three, two and one on paths 0 to 3, all ending on CK0), no hold
  capacitor, the dividers on the ring's C180 phase so that the CLK2G edges
  fall inside the window that R3 shares with R0 to R2, and dummy capacitors
  that kept each clock pin 8.6 fF above its former load. The retimer bench
  made no error at the three corners and four crossings, and the stream
  bench none at tt, ss_hot, ff_cold and the two crossings where the ring
  reaches 4 GHz, with 85 to 101 ps between a stream's transition and a
  CLK2G edge (``make crossed`` on commit 37380c0, and sim at tt). The stream
  bench first needed its compared words moved from 2.0 to 2.5 ns, because
  the shorter latency brought in a bit that L0 decided at 0.79 ns, before
  the latches' AC-coupled clock pairs had settled from the defined start.
  The whole run then missed sampling_margin with 0.0504 UI at ss_hot against
  0.05, and read 0.0499 UI at ff_cold (``.ci/run`` of commit 3806321). At
  ss_hot the transistors' first early error fell at -0.446 UI, against
  -0.400 UI in the sign-off run of commit 1fade98, while the model, with a
  setup of 0.114 UI, still erred at the decision at -0.395 UI, which a run
  of seven equal bits leaves 0.05 UI from the next. The latch phases also
  spread from within 0.005 UI of the ideal quarters to within 0.0065 UI at
  tt, so the dummies did not keep the skews, and stat_eye fell from 0.4815 to 0.4745 UI there (sim at
  tt on commits 3dfbd29 and 37380c0).
* Not fixed. The retimer is back to eight latches, and crossed_retimer
  stands in ``signoff/pending``. A second attempt needs dummy loads that
  hold the latch phases and a model whose setup follows the sliding run at
  ss_hot and ff_cold.

Centring bench stopping at ss, -40 C
------------------------------------

* Failure. At ss, -40 C and slow passives the centring bench stopped,
  because the reset from 0.60 V left VFINE 2.04 mV from VREF at 6 us, where
  the bench read it (``make crossed`` on commits 7bca437 and 3dfbd29).
* Cause. The bench ended the reset 2.2 us before RESET does. The reset
  switch's RVT and SRAM devices see about 0.33 V of gate drive near VREF,
  close to their threshold at ss and -40 C.
* Fix. The bench reads the reset at 8.2 us, where RESET's 4096 WCLK end
  with the ring at 4 GHz. VFINE settles within 1 mV in 6.99 us there, and
  the bench finishes with centring_step at 0.117 mV (``make crossed`` on
  commit bc53ea1).

Leakage bench stopping at ss, -40 C
-----------------------------------

* Failure. At ss, -40 C and slow passives the operating point of seed 1,
  case 0 fails, so the leakage bench stops (``make crossed`` on commits
  3dfbd29 and 37380c0). On commit 7bca437 seed 1, case 3 failed there.
* Cause. The point exists. A temperature sweep from the 25 C point in 1 C
  steps converged down to -39 C, with no node moving more than 0.75 mV a
  degree, and KLU converged at -40 C by Newton alone within 0.94 mV of the
  -39 C point (hand-run decks of the bench on commit 3dfbd29). ngspice's
  default Sparse solver fails it at every pivrel, with gmin and source
  stepping. The idle tail and stack nodes of the gm stage hang on off
  devices only. Sparse probably keeps the pivot order that it chose while
  the nodeset held every node, which we did not confirm.
* Not fixed. KLU on every deck started from 25 C passed case 0 but failed
  case 1 at the same point, and failed seed 2, case 3 at ff, -40 C with slow
  passives, where Sparse passes (``make crossed`` on that change, which was
  not kept). The bench keeps Sparse, and the point stands in
  ``signoff/pending`` under crossed_unfinished.
