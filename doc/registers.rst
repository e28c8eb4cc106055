Registers and sequencer
=======================

The logic ``rx_logic`` runs on WCLK (ring / 8). It holds the lock sequencer,
the trim search, the frequency count, the centring decisions, the PRBS checker
and ten 16-bit registers, which set and report the sequence.

Ports
-----

Every output comes from a flip-flop with a reset value, so it is defined from
the first wclk edge after ``reset_n`` is asserted.

.. list-table::
   :header-rows: 1
   :widths: 16 6 8 70

   * - Port
     - Dir
     - Width
     - Meaning
   * - wclk
     - in
     - 1
     - Word clock, ring / 8, from 275 to 900 MHz as the ring sweeps its bands.
   * - clk1g
     - in
     - 1
     - Demux clock, ring / 4. wclk is clk1g divided by two, and dout changes
       on the rising edge of clk1g.
   * - reset_n
     - in
     - 1
     - Asynchronous reset, active low.
   * - refclk
     - in
     - 1
     - 125 MHz reference, asynchronous to wclk.
   * - cmp
     - in
     - 1
     - Comparator, 1 when the loop capacitor is above VREF. It changes just
       after a wclk edge.
   * - dout
     - in
     - 16
     - Demux word, bit 0 the earliest.
   * - reg_address
     - in
     - 4
     - Register address.
   * - reg_write
     - in
     - 1
     - Write strobe.
   * - reg_write_data
     - in
     - 16
     - Write data.
   * - reg_read_data
     - out
     - 16
     - The register at reg_address, one wclk after the address.
   * - band
     - out
     - 3
     - Ring band. A higher code gives a higher frequency.
   * - trim
     - out
     - 3
     - UP/DN trim. A higher code gives more push (I_E).
   * - mode
     - out
     - 2
     - {MODE1, MODE0}. 0 is PD, 1 FLL, 2 CAL and 3 HOLD.
   * - fup
     - out
     - 1
     - FLL pump up, which raises VCTRL and speeds the ring up.
   * - fdn
     - out
     - 1
     - FLL pump down.
   * - lfrst
     - out
     - 1
     - Forces the loop capacitor to VREF.
   * - cup
     - out
     - 1
     - Centring pump up, one wclk long, which raises VFINE and speeds the
       ring up.
   * - cdn
     - out
     - 1
     - Centring pump down, one wclk long.
   * - crst
     - out
     - 1
     - Forces VFINE to VREF, the midpoint of its range.
   * - word
     - out
     - 32
     - Received word, bit 0 the earliest. word[15:0] is the earlier dout
       word.
   * - locked
     - out
     - 1
     - In TRACK, after a count within the hand-over limit and, with
       CENTRING set, once the centring decisions have seen cmp change.

Register port
-------------

The port is synchronous to wclk. A write takes ``reg_address`` and
``reg_write_data`` on the rising edge of wclk at which ``reg_write`` is high.
``reg_read_data`` gives the register at ``reg_address`` one wclk later. Bits
not listed read as zero and ignore writes, and addresses 0xA to 0xF read as
zero.

Access is one of the following:

* RW, read and write.
* RO, read only. A write has no effect unless the table says so.
* W1C, read, and cleared by writing one to the bit. An event in the same
  cycle as the write keeps the bit set.
* WO, write only, reads as zero. Writing one acts once.

Register map
------------

.. list-table::
   :header-rows: 1
   :widths: 8 14 14 6 8 8 42

   * - Address
     - Name
     - Field
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x0
     - CONTROL
     - ENABLE
     - 0
     - 1
     - RW
     - Runs the sequencer. While it is 0 the sequencer stays in RESET.
   * -
     -
     - OVERRIDE
     - 1
     - 0
     - RW
     - Drives band, trim, mode, lfrst and crst from MANUAL, holds fup, fdn,
       cup and cdn low and keeps the sequencer in RESET.
   * -
     -
     - PRBS31
     - 2
     - 0
     - RW
     - Checks PRBS31 (x^31 + x^28 + 1), else PRBS7 (x^7 + x^6 + 1). A change
       drops sync.
   * -
     -
     - CLEAR
     - 3
     - 0
     - WO
     - Clears PRBS_ERRORS and RESTARTS. The same write also sets bits 0 to
       2 and 4, so they must be written with their intended values.
   * -
     -
     - CENTRING
     - 4
     - 1
     - RW
     - Runs the centring decisions in TRACK. While it is 0, cup and cdn
       stay low, VFINE holds and LOCKED follows the count alone.
   * - 0x1
     - MANUAL
     - BAND
     - 2:0
     - 4
     - RW
     - Ring band while OVERRIDE is set.
   * -
     -
     - TRIM
     - 5:3
     - 4
     - RW
     - UP/DN trim while OVERRIDE is set.
   * -
     -
     - MODE
     - 7:6
     - 3
     - RW
     - {MODE1, MODE0} while OVERRIDE is set. 0 is PD, 1 FLL, 2 CAL and 3
       HOLD.
   * -
     -
     - LFRST
     - 8
     - 1
     - RW
     - Loop capacitor reset while OVERRIDE is set.
   * -
     -
     - CRST
     - 9
     - 1
     - RW
     - VFINE reset while OVERRIDE is set.
   * - 0x2
     - STATUS
     - STATE
     - 2:0
     - 0
     - RO
     - Sequencer state. 0 is RESET, 1 BAND, 2 CAL, 3 FLL and 4 TRACK.
   * -
     -
     - LOCKED
     - 3
     - 0
     - RO
     - As the port locked.
   * -
     -
     - REF_LOST
     - 4
     - 0
     - W1C
     - A count ran out of its bound of 32768 WCLK.
   * -
     -
     - CAL_FAIL
     - 5
     - 0
     - W1C
     - The trim search reached code 0 or 7 with no change of the
       comparator.
   * -
     -
     - FLL_TIMEOUT
     - 6
     - 0
     - W1C
     - The FLL did not reach the hand-over limit in 12 counts.
   * -
     -
     - LOCK_LOST
     - 7
     - 0
     - W1C
     - A count in TRACK was further from 16384 than LOCK_LIMIT.
   * -
     -
     - BAND_TIMEOUT
     - 8
     - 0
     - W1C
     - The band search needed more than 5 counts.
   * -
     -
     - CENTRED
     - 9
     - 0
     - RO
     - The centring decisions have seen cmp change in this TRACK.
   * - 0x3
     - CODES
     - BAND
     - 2:0
     - 4
     - RO
     - Band held by the sequencer, the band found once BAND has ended.
   * -
     -
     - TRIM
     - 5:3
     - 4
     - RO
     - Trim held by the sequencer, the code under test during CAL and the
       code found after it.
   * - 0x4
     - COUNT_ERROR
     - ERROR
     - 15:0
     - 0
     - RO
     - Last count less 16384, two's complement. Positive means the ring is
       fast.
   * - 0x5
     - FLL_GAIN
     - GAIN
     - 15:0
     - 37
     - RW
     - WCLK cycles of FLL pump per count of error, unsigned with 4 fraction
       bits. The reset value is 2.3125.
   * - 0x6
     - LOCK_LIMIT
     - LIMIT
     - 15:0
     - 32
     - RW
     - Largest count error in TRACK before LOCK_LOST.
   * - 0x7
     - PRBS_ERRORS
     - ERRORS
     - 15:0
     - 0
     - RO
     - Mismatched bits while in sync, saturating at 65535. Any write
       clears it.
   * - 0x8
     - PRBS_STATUS
     - SYNC
     - 0
     - 0
     - RO
     - The checker is in sync with the pattern.
   * - 0x9
     - RESTARTS
     - RESTARTS
     - 15:0
     - 0
     - RO
     - Restarts of the sequencer, saturating at 65535. Any write clears it.

Sequencer
---------

After reset, and after every restart, the sequencer walks through the states
below. Counts are made by ``rx_freq_count``. A count is the number of WCLK
cycles in 4096 cycles of the 125 MHz reference, which is 16384 at a ring of
4.000 GHz and 61 ppm a count. Its window opens at the first reference cycle
after the sequencer starts it. The count error is the count less 16384.

.. list-table::
   :header-rows: 1
   :widths: 10 10 8 8 42 22

   * - State
     - mode
     - lfrst
     - crst
     - Action
     - Ends
   * - RESET
     - HOLD
     - 1
     - 1
     - Band 4, trim 4, VFINE at VREF. Waits 4096 WCLK for the loop capacitor
       to settle at VREF through its 25 kohm source.
     - BAND
   * - BAND
     - HOLD
     - 1
     - 0
     - Binary search of the band from bit 2 down, one count a step. A count
       below 16384 keeps the bit. The sequencer keeps the band whose count
       lies nearest 16384, and counts that band's neighbour towards 16384
       when it has not been counted yet.
     - CAL, or BAND_TIMEOUT when a sixth count would be needed
   * - CAL
     - CAL or HOLD
     - see below
     - 0
     - Trim search by ``rx_updn_cal``.
     - FLL
   * - FLL
     - FLL
     - 0
     - 0
     - Count. Within 4 of 16384 ends the FLL. Otherwise FUP (count low) or
       FDN (count high) for N WCLK, then count again.
     - TRACK, or FLL_TIMEOUT after 12 counts
   * - TRACK
     - PD
     - 0
     - 0
     - Counts go on and the centring decisions run. LOCKED is set once a
       count has come within 4 and the decisions have seen cmp change.
     - LOCK_LOST when a count is further than LOCK_LIMIT

With a ring whose frequency rises with the band, the binary search ends with
the nearest band and its neighbour both counted, so BAND takes three counts,
or four when every count was high and band 0 is counted last. A search over
every set of counts, rising with the band or not, ends within four counts, so
the limit of five counts and BAND_TIMEOUT are a guard that the search as built
never reaches.

Trim search
~~~~~~~~~~~

Each step of CAL holds the capacitor at VREF in HOLD with lfrst high for
4096 WCLK, runs 4096 WCLK of CAL pulses with lfrst low, each path pulsing
every other ring period, then holds for 4 WCLK before it reads cmp. The hold
lets the comparator's decision on the final capacitor voltage pass its
synchroniser. A reading of 1 means that push won.

* The search starts at code 4. If push wins there, it steps down one code a
  step until push loses and keeps the code above. Otherwise it steps up until
  push wins and keeps that code. The kept code is the lowest code at which
  push wins during CAL, where the gm stage adds its half-step imbalance.
* If the search reaches code 0 or 7 with no change, it keeps that code, sets
  CAL_FAIL and goes on.
* The search takes at most five steps. It ends with one more 4096-WCLK hold
  with lfrst high, so that the FLL starts from VREF, where the band was
  chosen.

FLL step
~~~~~~~~

The pump length is N = min(1024, abs(e) x G) WCLK, rounded to the nearest cycle
and at least one, where e is the count error and G the gain. G starts at
FLL_GAIN for each FLL. When the error changes sign from one count to the
next, the ring has overshot at a local gain above the one that the default
was sized for, so G is halved, down to 1/16. When the error keeps its sign
but does not shrink to half, G is doubled, up to FLL_GAIN, because leakage
onto the floating capacitor during the count then outweighs a pump that was
halved too far. The
default of 2.3125 is sized for the least local ring gain measured
(0.47 GHz/V), at which one WCLK of pump (5 uA for 2 ns on 45 pF) moves the
count by 0.43 counts. The length is multiplied out by shift and add, so the
pump starts 17 WCLK after the count ends.

Centring
~~~~~~~~

In TRACK the detector holds the ring at a quarter of the data rate wherever
that leaves VCTRL, up to half a band step from VREF after the FLL and further
as the die warms or cools. The centring decisions of ``rx_centring_ctl`` bring
the loop capacitor back to VREF through VFINE, the ring's slow second control.
The trim is then used at VREF, where it was found, and each band only has to
cover process and supply.

* Every 256 WCLK a decision reads the synchronised cmp. A 1 (capacitor above
  VREF) sends one wclk pulse on cup, which raises VFINE and speeds the ring up,
  so that the detector lowers VCTRL. A 0 sends one pulse on cdn.
* The first decision comes 256 WCLK after the sequencer enters TRACK.
* CENTRED is set when two successive decisions read different values of cmp,
  which is the first crossing of VREF by the capacitor. LOCKED waits for it,
  so it is reported only once VCTRL is back at VREF.
* crst is high in RESET alone. VFINE then holds through BAND, CAL and FLL,
  because no pulse is sent before TRACK.

One pulse moves VFINE by at most 0.154, 0.154 and 0.160 mV at tt, ss_hot and
ff_cold. These are the largest steps that the centring bench reads over pulses
of 1.1 and 2.5 ns from VFINE at 0.10, 0.35 and 0.60 V (``.ci/run`` of commit
1fade98 in a fresh clone, schematic). At one decision every 256 WCLK, the
decisions move VFINE by at most 0.30, 0.30 and 0.31 V a millisecond. The ring
bench of the same run reads band steps of at most 81, 70 and 87 MHz
(schematic), so half a band step is at most 40.5, 35 and 43.5 MHz.

The ring frequency that one pulse moves, the drift that the decisions follow
and the time to return from half a band step all scale with the ring's fine
gain about VREF. The ring bench prints that gain, but no run on record holds
its figure, so this note states none of the three.

Restarts and time-outs
~~~~~~~~~~~~~~~~~~~~~~

A restart returns the sequencer to RESET, increments RESTARTS and sets the
flag of its cause in STATUS. The causes are:

* REF_LOST, when a count runs out in BAND, FLL or TRACK. Every count is
  bounded at 32768 WCLK from its start, so a missing reference ends each
  count and acquisition starts again by itself once the reference returns.
* BAND_TIMEOUT, when the band search would need more than 5 counts.
* FLL_TIMEOUT, when the twelfth count of the FLL is still outside the
  hand-over limit.
* LOCK_LOST, when a count in TRACK lies further from 16384 than LOCK_LIMIT.

Clearing ENABLE or setting OVERRIDE holds the sequencer in RESET without
counting a restart.

.. list-table:: Durations at WCLK of 500 MHz
   :header-rows: 1

   * - Step
     - WCLK
     - Time
   * - RESET
     - 4096
     - 8.2 us
   * - One count
     - about 16384
     - 32.8 us
   * - Bound of one count
     - 32768
     - 65.5 us
   * - One trim step
     - 6148
     - 12.3 us
   * - Longest FLL pump
     - 1024
     - 2.0 us
   * - Centring decision interval
     - 256
     - 0.51 us

Clocks and reset
----------------

``reset_n`` asserts every flip-flop at once and is released by a
two-flip-flop synchroniser in each clock domain (wclk, the falling edge of
clk1g, and refclk). The crossings are kept in named places:

* The reference toggles a flip-flop on refclk, which ``rx_freq_count``
  synchronises into wclk with two flip-flops. Each change is one reference
  cycle.
* cmp is synchronised into wclk by two flip-flops in ``rx_logic``.
* The gearbox captures dout on the falling edge of clk1g and moves the pair to
  wclk on its rising edge. wclk is clk1g divided by two, so this transfer is
  synchronous and has half a clk1g period.

band, trim, mode, lfrst, crst, fup, fdn, cup and cdn pass through one output
register after the override selection, so they follow the sequencer and the
centring decisions by one WCLK.
