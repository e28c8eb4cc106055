Design notes
============

Each note records a design failure met while building the slice, with its
cause and the fix that was kept.

Channel loss set by the pad swing
---------------------------------

* Failure. A ladder fitted to 4.0 dB at 8 GHz gave about 190 mVppd at the pad
  for a Nyquist pattern from the 240 mVppd transmitter, above the 150 mVppd
  against which the receiver is specified.
* Cause. A 1010 pattern carries its fundamental with 4/pi of the swing, so
  4 dB of loss leaves 0.63 x 1.27 of 240 mVppd, not 150 mVppd.
* Fix. The skin and dielectric losses were raised until the Nyquist pattern
  gives 150 mVppd at the pad. The channel then has 6.5 dB of loss at 8 GHz,
  which meets the specification's least loss of 4 dB with margin and hands the
  receiver the swing that it is specified against.

Slow offset from the off-die coupling capacitors
------------------------------------------------

* Failure. The transmitter started on the level of its first bit, and the
  pads carried a differential offset that decayed over about a microsecond.
* Cause. The operating point charged the coupling capacitors to the first
  bit's level rather than to the pattern's mean.
* Fix. Each side of the transmitter starts at the pattern's mean before the
  first bit.

Behavioural ring with no operating point
----------------------------------------

* Failure. The first behavioural lane spent minutes on a 2.5 ns run.
* Cause. The ring's phase was a current integrated on a capacitor with no DC
  path, so the operating point had no solution.
* Fix. The phase comes from an XSPICE integrator, whose output has an initial
  value in the operating point.

Comparator holding its old decision
-----------------------------------

* Failure. The comparator kept its previous decision for inputs of plus and
  minus 2 mV.
* Cause. The gates of a NAND set-reset latch loaded the two StrongARM outputs
  unequally, depending on the latch's state.
* Fix. Both StrongARM outputs drive equal inverters ahead of a NOR latch. The
  comparator now resolves 0.1 mV.

Input buffer gain at the slow corner
------------------------------------

* Failure. With 240-fin input devices the buffer's gain fell to 1.92 at
  ss_hot.
* Cause. The output common mode fixes the load drop near 0.15 V, so the gain
  is close to gm/Id times 0.15 V whatever the current.
* Fix. The input pair was widened to 400 fins a side, which works in weak
  inversion and gives a gain of 2.41 at ss_hot.

Latch losing its state after the clock edge
-------------------------------------------

* Failure. The first latch (12-fin cross pair, 32-fin clock devices,
  0.49 mA) lost its decision after the falling clock edge.
* Cause. The hold clock device sat in triode, so the cross-coupled loop gain
  stayed below one.
* Fix. A 64-fin cross pair over a larger hold clock device.

Latch following the data while holding at ss_hot
------------------------------------------------

* Failure. At ss_hot the latch followed D during hold in 17 of 34 decisions.
* Cause. The AC-coupled clock swings only about 0.14 V about VBN at the clock
  pair, so the off device still passes a ninth of the on current a fin at
  105 C, and the input pair steers it.
* Fix. The hold clock device is twice the track device, under a 64-fin cross
  pair. The worst swing at ss_hot rose from 0.22 V to 0.33 V.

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
  their edges met, inside the windows of k = 2 and 3, which take W2 swapped.
* Cause. The XOR output passes through its threshold whenever both inputs
  move together.
* Fix. An AND combiner with the rising edge on its slower W input, which
  cannot glitch.

XOR output falling before the windows close
-------------------------------------------

* Failure. ERR and REF were cut short in a pattern-dependent way, which moved
  the lock point by 0.1 UI.
* Cause. Xk fell at CKk rising, through Qk, before the window clocks closed
  the AND gates.
* Fix. Qk drives the slow input of the XOR, whose followers carry 2 fF, and
  Qk+1 the fast one. The XOR outputs carry 11 fF, which sets the lock point.

Tail-less gates with resistor loads at ss_hot
---------------------------------------------

* Failure. XOR and AND gates with resistor loads swung only 0.2 V at ss_hot,
  short of the gm stage's 0.3 V input.
* Cause. With no tail the current follows the follower level, which falls at
  the slow corner.
* Fix. PMOS loads with their gates at VSS, which hold the swing at 0.29 to
  0.32 V over the corners.

Clock driver pair pulling its tail down
---------------------------------------

* Failure. A 24-fin clock driver pair at 1 mA swung 0.19 V.
* Cause. The pair needed so much gate drive that the tail node fell to
  0.09 V.
* Fix. A 96-fin pair, which swings 0.32 V.

Retimer landing on CK90
-----------------------

* Failure. The plan retimes the four bits to CK180, which needs ten latches
  and about 1.6 mA beyond the 7 mA budget of the retimer and converters.
* Cause. Each path must hold its bit across the final latch's transparent
  phase, and the paths start one UI apart.
* Fix. Eight latches (three, two, two and one on paths 0 to 3), all ending on
  latches clocked by CK90, so R0 to R3 change together on CKQ rising.

Deselected gm pairs left floating
---------------------------------

* Failure. 7% to 20% of the gm stage's charge was lost.
* Cause. Series select switches left the idle pair's source floating, and
  VDD leaked through it into the summing node.
* Fix. The mode switches act on the pair gates, so every pair sits on its
  tail.

Stacked calibration pairs losing charge
---------------------------------------

* Failure. CAL pulses formed by stacked steering pairs moved 3.5% less
  charge than the detector's pulses.
* Cause. The middle node's charge was lost at every opening.
* Fix. Single-level AND gates on the ring phases, a buffer that restores the
  detector's levels, and a CAL pair identical to the PD pair.

Dump side of the gm pairs at VDD
--------------------------------

* Failure. The charge of a pulse fell by 2% for each 30 ps of edge time.
* Cause. The dump side at VDD and the signal side near 0.45 V switched at
  different thresholds.
* Fix. The dump sides go to PMOS diodes held at the summing node's voltage.

Push mirror in triode
---------------------

* Failure. Two overlapping ERR pulses pushed 60 uA instead of 80 uA.
* Cause. The push mirror's cascode bias left 0.05 V on the bottom device.
* Fix. About 0.1 V on the bottom device from a 13 kohm replica, and
  192-fin mirrors.

Leakage of the gm stage at 105 C
--------------------------------

* Failure. The gm stage leaked 340 nA in FLL idle and 70 to 90 nA in HOLD at
  ss_hot.
* Cause. SLVT output devices.
* Fix. The FLL pump drives OUT directly with the mirrors cut off, the output
  cascodes are RVT, and the pairs are LVT. HOLD leakage is now at most
  10.9 nA at ss_hot (gm bench), still above the 0.25 nA that acquisition
  needs (review case S1).

Ring that did not oscillate
---------------------------

* Failure. The first ring settled to DC.
* Cause. A 32-fin pair at 0.5 mA a side had a gain of 0.85.
* Fix. A 160-fin pair in moderate inversion, with a gain of about 2.7.

Ring tuning below the VCTRL range
---------------------------------

* Failure. The ring's frequency hardly moved above 0.35 V.
* Cause. The C-V step of lvt varactors lies below 0.20 to 0.50 V.
* Fix. nmos_slvt varactors, whose step lies about 50 mV higher.

Band steps with binary weights
------------------------------

* Failure. The top band steps came out about three times the bottom ones.
* Cause. Binary capacitor weights give equal steps in period, not in
  frequency.
* Fix. Three two-bit terms on their own select nets reshape the band table.

Band overlap at ss_hot
----------------------

* Failure. A ring whose bands started at 2.8 GHz at tt overlapped by only 4%
  at ss_hot.
* Cause. The band capacitance is MOS varactors, which follow the output
  common mode rather than cscale, so the ring moves far less over the
  corners than R x C would, and tuning is smaller at ss_hot.
* Fix. The bands start at 3.18 GHz at tt with 74% overlap, which keeps 53% at
  ss_hot, and ff_cold still reaches down to 3.24 GHz.

Operating point of the ring at ff_cold
--------------------------------------

* Failure. In about 15% of band and VCTRL cases at ff_cold the operating
  point went to NaN after gmin and source stepping failed.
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

* Failure. The CML-to-CMOS converter gave a 44.7% duty cycle at 7.2 GHz.
* Cause. Its mirror node balanced at 0.24 V, below the first inverter's
  threshold.
* Fix. An 8-fin mirror and a 1:1 inverter, which give 51.3%.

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
* Cause. Not found yet. The first band at each corner converges, and the
  failure follows the band select logic and the varactors that it switches.
* Fix. Not found yet. In a development run the KLU solver carried band 3
  through, but the lane then failed the same way in band 2. The lane rows at
  the extremes stay open.

Time step collapse at 8 ns
--------------------------

* Failure. The 20 ns lane deck stopped at 7.98 ns with a time step of
  1e-24 s, first at tt (at the LFRST source) and then at ss_hot (at the ring's
  band select net SELECT1).
* Cause. Not found yet. At tt the failure went away once every control input
  was driven through 1 kohm, as a real driver would, rather than straight
  from an ideal source. Both failures fall within a few ps of the same
  instant, which points at an event of the whole slice rather than a block.
* Fix. The control inputs keep their 1 kohm sources. The ss_hot failure stays
  open with the lane rows at the extremes.
