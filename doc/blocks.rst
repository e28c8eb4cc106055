Block interfaces
================

Every block of the receive slice is one hand-written SPICE subcircuit in
``circuits/``, one file a block, named as its cell. The slice top
``rx_slice`` wires them and is included by the benches. This note fixes the
ports and signal levels that the blocks share.

Conventions
-----------

* Transistors are the kit's BSIM-CMG devices, ``nmos_lvt`` and ``pmos_lvt``
  unless a comment gives the reason for another threshold. Instance names
  start with ``N``, and size is set by ``nfin`` alone.
* Resistors are written ``{VALUE*rscale}`` and capacitors ``{VALUE*cscale}``.
* Every net inside a block and every output net carries a wire load
  ``{cwire*cscale}`` to VSS. ``cwire`` is 0.15 fF. It comes from
  ``circuits/wire_single.sp`` through the sign-off variable ``wire_load``,
  and ``make wires`` sets it to ``doubled`` (0.30 fF).
* Every device carries the junction area and perimeter of its source and
  drain, ``nfin`` times the figures of one fin in ``circuits/junction.sp``,
  because the kit's cards leave them at zero.
* No ideal source, switch, delay or amplifier is used inside a block. IREF
  (20 uA into ``rx_bias``) is the only current that the bench supplies.
* CML nets are differential pairs named ``<NAME>P`` and ``<NAME>N``. The high
  level is VDD and the low level is about 0.3 V below it, so the common mode
  is about 0.55 V. Latch outputs swing at least 0.3 V on each side.
* A CML signal is high when its P side is above its N side. A clock phase is
  high when its P side is above its N side, and a phase of 180 degrees is the
  pair swapped.
* CMOS nets swing from VSS to VDD.
* Tails and current sources are mirrored from ``VBN`` of ``rx_bias``, a
  2-fin diode carrying IREF (20 uA). An ``nmos_lvt`` whose gate is at VBN
  carries about 7 uA a fin at a drain of 0.1 V and 10 uA a fin at 0.7 V.
* Clock and window inputs of the lower pair of a two-level gate may be
  AC-coupled inside the block and biased from VBN through a large resistor,
  so that the lower pair sources sit at VSS with no tail.
* At most two levels of devices stand under a load resistor.

Timing at lock
--------------

The ring runs at 4 GHz (one UI is 62.5 ps). The sampling clocks CK0, CK90,
CK180 and CK270 are one UI apart. Latch Lk tracks while CKk is high and holds
while it is low. The falling edge of CKk lies at the centre of the bit that
Lk decides. CK180 is CK0 swapped and CK270 is CK90 swapped.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports, in order
   * - rx_bias
     - IREF VBN VREF VDD VSS
   * - rx_termination
     - PADP PADN VDD VSS
   * - rx_input_buffer
     - INP INN OUTP OUTN VBN VDD VSS
   * - rx_latch
     - DP DN CKP CKN QP QN VBN VDD VSS
   * - rx_xor
     - AP AN BP BN YP YN VBN VDD VSS
   * - rx_and
     - AP AN WP WN YP YN VBN VDD VSS
   * - rx_clock_buffer
     - C0P C0N C90P C90N CKIP CKIN CKQP CKQN W2IP W2IN W2QP W2QN
       W30P W30N W31P W31N W32P W32N W33P W33N VBN VDD VSS
   * - rx_retimer
     - Q0P Q0N Q1P Q1N Q2P Q2N Q3P Q3N CKIP CKIN CKQP CKQN
       R0P R0N R1P R1N R2P R2N R3P R3N VBN VDD VSS
   * - rx_cml_to_cmos
     - INP INN OUT VBN VDD VSS
   * - rx_divider
     - CLK CLK2G CLK1G WCLK VDD VSS
   * - rx_demux
     - D0 D1 D2 D3 CLK2G CLK1G DOUT0 ... DOUT15 VDD VSS
   * - rx_gm_stage
     - E0P E0N E1P E1N E2P E2N E3P E3N F0P F0N F1P F1N F2P F2N F3P F3N
       C0P C0N C45P C45N C90P C90N C135P C135N MODE0 MODE1 TRIM0 TRIM1
       TRIM2 FUP FDN OUT VBN VDD VSS
   * - rx_loop_filter
     - VCTRL CAP LFRST VREF VDD VSS
   * - rx_comparator
     - INP INN CLK OUT VDD VSS
   * - rx_ring
     - VCTRL BAND0 BAND1 BAND2 C0P C0N C45P C45N C90P C90N C135P C135N
       VBN VDD VSS

Signals
-------

.. list-table::
   :header-rows: 1

   * - Signal
     - Meaning
   * - C0, C45, C90, C135
     - ring stages 1 to 4, 45 degrees apart (CML)
   * - CKI, CKQ
     - buffered CK0 and CK90 for the sampling and retiming latches
   * - W2I, W2Q
     - window "Lk holding" for k = 0 and 1 (CK0 and CK90 low), delayed
       through a replica latch and a replica XOR; k = 2 and 3 take them swapped
   * - W30 to W33
     - window "Lk and Lk+1 holding" (CKk and CKk+1 low), through the same
       replicas
   * - E0 to E3 (ERRk)
     - Xk AND W2k, with Xk = Qk XOR Qk+1; high 1.5 UI a transition at lock
   * - F0 to F3 (REFk)
     - Xk AND W3k; high 1.0 UI a transition at lock
   * - R0 to R3
     - retimed L0 to L3, all changing once every 4 UI on the same edge
   * - D0 to D3
     - R0 to R3 after the CML-to-CMOS converters
   * - MODE1, MODE0
     - 00 PD, 01 FLL, 10 CAL, 11 HOLD (CMOS)
   * - OUT of rx_gm_stage
     - pushes 40 uA during each ERR pulse and pulls 60 uA during each REF
       pulse into VCTRL in PD mode
