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
