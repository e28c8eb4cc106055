pd bench: gm charge of the phase detector against data phase

* SUPPLY AND BIAS
V1 VDD 0 {vdd}
I1 VDD IREF 20u
Xb IREF VBN VREF VDD 0 rx_bias

* RING STAND-IN
* Ring stages 1 and 3 as CML phases at 4 GHz with 15 ps edges behind the ring's load resistance. They start
* balanced, so the AC-coupled latch clocks begin at their running bias.
VC0P C0PS 0 pwl(0p {vdd-0.15} 156.25p {vdd-0.15} 163.75p {vdd} 273.75p {vdd} 288.75p {vdd-0.3} 398.75p {vdd-0.3} 413.75p {vdd}) r=163.75p
VC0N C0NS 0 pwl(0p {vdd-0.15} 281.25p {vdd-0.15} 288.75p {vdd} 398.75p {vdd} 413.75p {vdd-0.3} 523.75p {vdd-0.3} 538.75p {vdd}) r=288.75p
RC0P C0PS C0P 400
RC0N C0NS C0N 400
VC90P C90PS 0 pwl(0p {vdd-0.15} 218.75p {vdd-0.15} 226.25p {vdd} 336.25p {vdd} 351.25p {vdd-0.3} 461.25p {vdd-0.3} 476.25p {vdd}) r=226.25p
VC90N C90NS 0 pwl(0p {vdd-0.15} 343.75p {vdd-0.15} 351.25p {vdd} 461.25p {vdd} 476.25p {vdd-0.3} 586.25p {vdd-0.3} 601.25p {vdd}) r=351.25p
RC90P C90PS C90P 400
RC90N C90NS C90N 400

* DATA
* The 32-bit pattern at 16 Gb/s and 0.3 Vppd, the least that the input buffer gives,
* behind its 150 ohm load. Each of the three segments replays the pattern's tail and
* then the whole pattern, with the data moved 0.15 UI later than in the segment before.
VDP DPS 0 pwl(0p {vdd-0.15} 246.5p {vdd-0.15} 254p {vdd-0.075} 364p {vdd-0.075} 379p {vdd-0.225}
+ 551.5p {vdd-0.225} 566.5p {vdd-0.075} 676.5p {vdd-0.075} 691.5p {vdd-0.225} 739p {vdd-0.225} 754p
+ {vdd-0.075} 989p {vdd-0.075} 1004p {vdd-0.225} 1239p {vdd-0.225} 1254p {vdd-0.075} 1301.5p
+ {vdd-0.075} 1316.5p {vdd-0.225} 1426.5p {vdd-0.225} 1441.5p {vdd-0.075} 1614p {vdd-0.075} 1629p
+ {vdd-0.225} 1676.5p {vdd-0.225} 1691.5p {vdd-0.075} 1739p {vdd-0.075} 1754p {vdd-0.225} 1801.5p
+ {vdd-0.225} 1816.5p {vdd-0.075} 1864p {vdd-0.075} 1879p {vdd-0.225} 2051.5p {vdd-0.225} 2066.5p
+ {vdd-0.075} 2114p {vdd-0.075} 2129p {vdd-0.225} 2176.5p {vdd-0.225} 2191.5p {vdd-0.075} 2364p
+ {vdd-0.075} 2379p {vdd-0.225} 2551.5p {vdd-0.225} 2566.5p {vdd-0.075} 2676.5p {vdd-0.075} 2691.5p
+ {vdd-0.225} 2739p {vdd-0.225} 2754p {vdd-0.075} 2989p {vdd-0.075} 3004p {vdd-0.225} 3248.5p
+ {vdd-0.225} 3263.5p {vdd-0.075} 3498.5p {vdd-0.075} 3513.5p {vdd-0.225} 3748.5p {vdd-0.225}
+ 3763.5p {vdd-0.075} 3811p {vdd-0.075} 3826p {vdd-0.225} 3936p {vdd-0.225} 3951p {vdd-0.075}
+ 4123.5p {vdd-0.075} 4138.5p {vdd-0.225} 4186p {vdd-0.225} 4201p {vdd-0.075} 4248.5p {vdd-0.075}
+ 4263.5p {vdd-0.225} 4311p {vdd-0.225} 4326p {vdd-0.075} 4373.5p {vdd-0.075} 4388.5p {vdd-0.225}
+ 4561p {vdd-0.225} 4576p {vdd-0.075} 4623.5p {vdd-0.075} 4638.5p {vdd-0.225} 4686p {vdd-0.225}
+ 4701p {vdd-0.075} 4873.5p {vdd-0.075} 4888.5p {vdd-0.225} 5061p {vdd-0.225} 5076p {vdd-0.075}
+ 5186p {vdd-0.075} 5201p {vdd-0.225} 5248.5p {vdd-0.225} 5263.5p {vdd-0.075} 5498.5p {vdd-0.075}
+ 5513.5p {vdd-0.225} 5758p {vdd-0.225} 5773p {vdd-0.075} 6008p {vdd-0.075} 6023p {vdd-0.225} 6258p
+ {vdd-0.225} 6273p {vdd-0.075} 6320.5p {vdd-0.075} 6335.5p {vdd-0.225} 6445.5p {vdd-0.225} 6460.5p
+ {vdd-0.075} 6633p {vdd-0.075} 6648p {vdd-0.225} 6695.5p {vdd-0.225} 6710.5p {vdd-0.075} 6758p
+ {vdd-0.075} 6773p {vdd-0.225} 6820.5p {vdd-0.225} 6835.5p {vdd-0.075} 6883p {vdd-0.075} 6898p
+ {vdd-0.225} 7070.5p {vdd-0.225} 7085.5p {vdd-0.075} 7133p {vdd-0.075} 7148p {vdd-0.225} 7195.5p
+ {vdd-0.225} 7210.5p {vdd-0.075} 7383p {vdd-0.075} 7398p {vdd-0.225} 7570.5p {vdd-0.225} 7585.5p
+ {vdd-0.075} 7695.5p {vdd-0.075} 7710.5p {vdd-0.225} 7758p {vdd-0.225} 7773p {vdd-0.075} 8008p
+ {vdd-0.075} 8023p {vdd-0.225})
VDN DNS 0 pwl(0p {vdd-0.15} 246.5p {vdd-0.15} 254p {vdd-0.225} 364p {vdd-0.225} 379p {vdd-0.075}
+ 551.5p {vdd-0.075} 566.5p {vdd-0.225} 676.5p {vdd-0.225} 691.5p {vdd-0.075} 739p {vdd-0.075} 754p
+ {vdd-0.225} 989p {vdd-0.225} 1004p {vdd-0.075} 1239p {vdd-0.075} 1254p {vdd-0.225} 1301.5p
+ {vdd-0.225} 1316.5p {vdd-0.075} 1426.5p {vdd-0.075} 1441.5p {vdd-0.225} 1614p {vdd-0.225} 1629p
+ {vdd-0.075} 1676.5p {vdd-0.075} 1691.5p {vdd-0.225} 1739p {vdd-0.225} 1754p {vdd-0.075} 1801.5p
+ {vdd-0.075} 1816.5p {vdd-0.225} 1864p {vdd-0.225} 1879p {vdd-0.075} 2051.5p {vdd-0.075} 2066.5p
+ {vdd-0.225} 2114p {vdd-0.225} 2129p {vdd-0.075} 2176.5p {vdd-0.075} 2191.5p {vdd-0.225} 2364p
+ {vdd-0.225} 2379p {vdd-0.075} 2551.5p {vdd-0.075} 2566.5p {vdd-0.225} 2676.5p {vdd-0.225} 2691.5p
+ {vdd-0.075} 2739p {vdd-0.075} 2754p {vdd-0.225} 2989p {vdd-0.225} 3004p {vdd-0.075} 3248.5p
+ {vdd-0.075} 3263.5p {vdd-0.225} 3498.5p {vdd-0.225} 3513.5p {vdd-0.075} 3748.5p {vdd-0.075}
+ 3763.5p {vdd-0.225} 3811p {vdd-0.225} 3826p {vdd-0.075} 3936p {vdd-0.075} 3951p {vdd-0.225}
+ 4123.5p {vdd-0.225} 4138.5p {vdd-0.075} 4186p {vdd-0.075} 4201p {vdd-0.225} 4248.5p {vdd-0.225}
+ 4263.5p {vdd-0.075} 4311p {vdd-0.075} 4326p {vdd-0.225} 4373.5p {vdd-0.225} 4388.5p {vdd-0.075}
+ 4561p {vdd-0.075} 4576p {vdd-0.225} 4623.5p {vdd-0.225} 4638.5p {vdd-0.075} 4686p {vdd-0.075}
+ 4701p {vdd-0.225} 4873.5p {vdd-0.225} 4888.5p {vdd-0.075} 5061p {vdd-0.075} 5076p {vdd-0.225}
+ 5186p {vdd-0.225} 5201p {vdd-0.075} 5248.5p {vdd-0.075} 5263.5p {vdd-0.225} 5498.5p {vdd-0.225}
+ 5513.5p {vdd-0.075} 5758p {vdd-0.075} 5773p {vdd-0.225} 6008p {vdd-0.225} 6023p {vdd-0.075} 6258p
+ {vdd-0.075} 6273p {vdd-0.225} 6320.5p {vdd-0.225} 6335.5p {vdd-0.075} 6445.5p {vdd-0.075} 6460.5p
+ {vdd-0.225} 6633p {vdd-0.225} 6648p {vdd-0.075} 6695.5p {vdd-0.075} 6710.5p {vdd-0.225} 6758p
+ {vdd-0.225} 6773p {vdd-0.075} 6820.5p {vdd-0.075} 6835.5p {vdd-0.225} 6883p {vdd-0.225} 6898p
+ {vdd-0.075} 7070.5p {vdd-0.075} 7085.5p {vdd-0.225} 7133p {vdd-0.225} 7148p {vdd-0.075} 7195.5p
+ {vdd-0.075} 7210.5p {vdd-0.225} 7383p {vdd-0.225} 7398p {vdd-0.075} 7570.5p {vdd-0.075} 7585.5p
+ {vdd-0.225} 7695.5p {vdd-0.225} 7710.5p {vdd-0.075} 7758p {vdd-0.075} 7773p {vdd-0.225} 8008p
+ {vdd-0.225} 8023p {vdd-0.075})
RDP DPS DP 150
RDN DNS DN 150

* CLOCK BUFFER
Xclock C0P C0N C90P C90N CKIP CKIN CKQP CKQN W2IP W2IN W2QP W2QN W30P W30N W31P W31N
+ W32P W32N W33P W33N VBN VDD 0 rx_clock_buffer

* SAMPLING LATCHES
Xlatch0 DP DN CKIP CKIN Q0P Q0N VBN VDD 0 rx_latch
Xlatch1 DP DN CKQP CKQN Q1P Q1N VBN VDD 0 rx_latch
Xlatch2 DP DN CKIN CKIP Q2P Q2N VBN VDD 0 rx_latch
Xlatch3 DP DN CKQN CKQP Q3P Q3N VBN VDD 0 rx_latch

* RETIMER
Xretimer Q0P Q0N Q1P Q1N Q2P Q2N Q3P Q3N CKIP CKIN CKQP CKQN R0P R0N R1P R1N R2P R2N R3P R3N
+ VBN VDD 0 rx_retimer
* CML-to-CMOS converter inputs, about 0.2 fF a side
CR0P R0P 0 0.2f
CR0N R0N 0 0.2f
CR1P R1P 0 0.2f
CR1N R1N 0 0.2f
CR2P R2P 0 0.2f
CR2N R2N 0 0.2f
CR3P R3P 0 0.2f
CR3N R3N 0 0.2f

* PHASE DETECTOR
Xxor0 Q0P Q0N Q1P Q1N X0P X0N VBN VDD 0 rx_xor
Xxor1 Q1P Q1N Q2P Q2N X1P X1N VBN VDD 0 rx_xor
Xxor2 Q2P Q2N Q3P Q3N X2P X2N VBN VDD 0 rx_xor
Xxor3 Q3P Q3N Q0P Q0N X3P X3N VBN VDD 0 rx_xor
Xerror0 X0P X0N W2IP W2IN E0P E0N VBN VDD 0 rx_and
Xerror1 X1P X1N W2QP W2QN E1P E1N VBN VDD 0 rx_and
Xerror2 X2P X2N W2IN W2IP E2P E2N VBN VDD 0 rx_and
Xerror3 X3P X3N W2QN W2QP E3P E3N VBN VDD 0 rx_and
Xreference0 X0P X0N W30P W30N F0P F0N VBN VDD 0 rx_and
Xreference1 X1P X1N W31P W31N F1P F1N VBN VDD 0 rx_and
Xreference2 X2P X2N W32P W32N F2P F2N VBN VDD 0 rx_and
Xreference3 X3P X3N W33P W33N F3P F3N VBN VDD 0 rx_and

* GM STAGE
* PD mode, trim code 4 as after reset, output held at mid-range VCTRL. The ring phases
* serve only CAL, so they sit at a steady CML level.
VLOWP LOWP 0 {vdd-0.3}
Xgm E0P E0N E1P E1N E2P E2N E3P E3N F0P F0N F1P F1N F2P F2N F3P F3N LOWP VDD LOWP VDD LOWP VDD
+ LOWP VDD 0 0 0 0 VDD 0 0 OUT VBN VDD 0 rx_gm_stage
VOUT OUT 0 0.35

.control
set num_threads=1
tran 0.25p 8250p 1150p 1p
linearize i(vout) v(ckip) v(ckin) v(dp) v(dn) v(e0p) v(e0n) v(e1p) v(e1n) v(e2p) v(e2n) v(e3p) v(e3n) v(f0p) v(f0n) v(f1p) v(f1n) v(f2p) v(f2n) v(f3p) v(f3n)
let step = time[1] - time[0]
let last = length(time) - 1
let moment = time[0, last - 1] + step / 2
let clock_high = v(ckip) gt v(ckin)
let data_high = v(dp) gt v(dn)
let clock_fall = clock_high[0, last - 1] and not clock_high[1, last]
let data_cross = data_high[0, last - 1] ne data_high[1, last]
let error_high = (v(e0p) gt v(e0n)) + (v(e1p) gt v(e1n)) + (v(e2p) gt v(e2n)) + (v(e3p) gt v(e3n))
let reference_high = (v(f0p) gt v(f0n)) + (v(f1p) gt v(f1n)) + (v(f2p) gt v(f2n)) + (v(f3p) gt v(f3n))
* results start out of range, so that a segment left unmeasured voids the run
let phase = vector(3) * 0 + 9
let gm_charge = vector(3) * 0 + 9
let error_width = vector(3) * 0 + 9
let reference_width = vector(3) * 0 + 9
let failed = 0
* PHASE SEGMENTS
* segment 0, data -3.5 ps
let window = (time ge 1250p) and (time lt 3250p)
let inside = (moment ge 1250p) and (moment lt 3250p)
let first_clock = vecmin((clock_fall and inside) * moment + (1 - (clock_fall and inside)))
let first_data = vecmin((data_cross and inside) * moment + (1 - (data_cross and inside)))
if (first_clock ge 1) or (first_data ge 1)
  let failed = 1
end
let offset = (first_clock - first_data) / 6.25e-11 - 0.5
let phase[0] = offset - floor(offset + 0.5)
let gm_charge[0] = mean(i(vout) * window) * length(time) * step / 16
let error_width[0] = mean(error_high * window) * length(time) * step / 16
let reference_width[0] = mean(reference_high * window) * length(time) * step / 16
* segment 1, data 6 ps
let window = (time ge 3750p) and (time lt 5750p)
let inside = (moment ge 3750p) and (moment lt 5750p)
let first_clock = vecmin((clock_fall and inside) * moment + (1 - (clock_fall and inside)))
let first_data = vecmin((data_cross and inside) * moment + (1 - (data_cross and inside)))
if (first_clock ge 1) or (first_data ge 1)
  let failed = 1
end
let offset = (first_clock - first_data) / 6.25e-11 - 0.5
let phase[1] = offset - floor(offset + 0.5)
let gm_charge[1] = mean(i(vout) * window) * length(time) * step / 16
let error_width[1] = mean(error_high * window) * length(time) * step / 16
let reference_width[1] = mean(reference_high * window) * length(time) * step / 16
* segment 2, data 15.5 ps
let window = (time ge 6250p) and (time lt 8250p)
let inside = (moment ge 6250p) and (moment lt 8250p)
let first_clock = vecmin((clock_fall and inside) * moment + (1 - (clock_fall and inside)))
let first_data = vecmin((data_cross and inside) * moment + (1 - (data_cross and inside)))
if (first_clock ge 1) or (first_data ge 1)
  let failed = 1
end
let offset = (first_clock - first_data) / 6.25e-11 - 0.5
let phase[2] = offset - floor(offset + 0.5)
let gm_charge[2] = mean(i(vout) * window) * length(time) * step / 16
let error_width[2] = mean(error_high * window) * length(time) * step / 16
let reference_width[2] = mean(reference_high * window) * length(time) * step / 16
* LOCK POINT
* charge a transition, from the gm stage and from 40 uA of ERR against 60 uA of REF
let pulse_charge = 40u * error_width - 60u * reference_width
let phase_mean = mean(phase)
let spread = mean((phase - phase_mean) * (phase - phase_mean))
let slope = mean((phase - phase_mean) * (gm_charge - mean(gm_charge))) / spread
let crossing = phase_mean - mean(gm_charge) / slope
let pulse_slope = mean((phase - phase_mean) * (pulse_charge - mean(pulse_charge))) / spread
let pulse_crossing = phase_mean - mean(pulse_charge) / pulse_slope
let lock_offset_ui = abs(crossing)
let gain_ua_per_ui = 0.5 * slope / 6.25e-11 * 1e6
let pulse_offset_ui = abs(pulse_crossing)
let error_width_ui = error_width / 6.25e-11
let reference_width_ui = reference_width / 6.25e-11
let gm_charge_fc = gm_charge * 1e15
let pulse_charge_fc = pulse_charge * 1e15
print phase error_width_ui reference_width_ui pulse_charge_fc gm_charge_fc
* a failed edge search, a segment left unmeasured or a line that does not rise voids the run
if (failed > 0) or (vecmax(abs(phase)) ge 0.5) or (vecmax(error_width) ge 1n) or (slope le 0)
  echo "pd: the sweep gave no lock point"
  quit 1
end
echo "lock_offset_ui = $&lock_offset_ui"
echo "gain_ua_per_ui = $&gain_ua_per_ui"
echo "pulse_offset_ui = $&pulse_offset_ui"
.endc
.end
