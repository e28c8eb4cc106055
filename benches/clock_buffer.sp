clock_buffer bench: clock drive and window timing of rx_clock_buffer

* SUPPLY AND BIAS
* The clock buffer takes VDD through its own 0 V source, which reads its current.
V1 VDD 0 {vdd}
VCLOCK VDD VDDC 0
I1 VDD IREF 20u
Xb IREF VBN VREF VDD 0 rx_bias

* RING STAND-IN
* Ring stages 1 and 3 as CML phases at 4 GHz with 15 ps edges behind the ring's load
* resistance. They start balanced, so the AC-coupled latch clocks begin at their running bias.
VC0P C0PS 0 pwl(0p {vdd-0.15} 156.25p {vdd-0.15} 163.75p {vdd} 273.75p {vdd} 288.75p {vdd-0.3}
+ 398.75p {vdd-0.3} 413.75p {vdd}) r=163.75p
VC0N C0NS 0 pwl(0p {vdd-0.15} 281.25p {vdd-0.15} 288.75p {vdd} 398.75p {vdd} 413.75p {vdd-0.3}
+ 523.75p {vdd-0.3} 538.75p {vdd}) r=288.75p
VC90P C90PS 0 pwl(0p {vdd-0.15} 218.75p {vdd-0.15} 226.25p {vdd} 336.25p {vdd} 351.25p {vdd-0.3}
+ 461.25p {vdd-0.3} 476.25p {vdd}) r=226.25p
VC90N C90NS 0 pwl(0p {vdd-0.15} 343.75p {vdd-0.15} 351.25p {vdd} 461.25p {vdd} 476.25p {vdd-0.3}
+ 586.25p {vdd-0.3} 601.25p {vdd}) r=351.25p
RC0P C0PS C0P 400
RC0N C0NS C0N 400
RC90P C90PS C90P 400
RC90N C90NS C90N 400

* DEVICE UNDER TEST
Xclock C0P C0N C90P C90N CKIP CKIN CKQP CKQN W2IP W2IN W2QP W2QN W30P W30N W31P W31N
+ W32P W32N W33P W33N VBN VDDC 0 rx_clock_buffer

* CLOCK LOADS
* Four sampling latches on a steady input behind the input buffer's 150 ohm, and the retimer.
VDATP DATPS 0 {vdd-0.075}
VDATN DATNS 0 {vdd-0.225}
RDATP DATPS DP 150
RDATN DATNS DN 150
Xlatch0 DP DN CKIP CKIN Q0P Q0N VBN VDD 0 rx_latch
Xlatch1 DP DN CKQP CKQN Q1P Q1N VBN VDD 0 rx_latch
Xlatch2 DP DN CKIN CKIP Q2P Q2N VBN VDD 0 rx_latch
Xlatch3 DP DN CKQN CKQP Q3P Q3N VBN VDD 0 rx_latch
Xretimer Q0P Q0N Q1P Q1N Q2P Q2N Q3P Q3N CKIP CKIN CKQP CKQN R0P R0N R1P R1N R2P R2N R3P R3N
+ VBN VDD 0 rx_retimer

* WINDOW LOADS
* The eight detector ANDs with A held high, so that each output is its window.
ROP VDD OPENN 750
ROL OPENN 0 {750*(vdd-0.3)/0.3}
Xerror0 VDD OPENN W2IP W2IN E0P E0N VBN VDD 0 rx_and
Xerror1 VDD OPENN W2QP W2QN E1P E1N VBN VDD 0 rx_and
Xerror2 VDD OPENN W2IN W2IP E2P E2N VBN VDD 0 rx_and
Xerror3 VDD OPENN W2QN W2QP E3P E3N VBN VDD 0 rx_and
Xreference0 VDD OPENN W30P W30N F0P F0N VBN VDD 0 rx_and
Xreference1 VDD OPENN W31P W31N F1P F1N VBN VDD 0 rx_and
Xreference2 VDD OPENN W32P W32N F2P F2N VBN VDD 0 rx_and
Xreference3 VDD OPENN W33P W33N F3P F3N VBN VDD 0 rx_and

.control
set num_threads=1
tran 0.25p 1.6n 0.9n 1p
linearize v(c0p) v(c0n) v(ckip) v(ckin) v(ckqp) v(ckqn) v(w2ip) v(w2in) v(w2qp) v(w2qn) v(w30p) v(w30n) v(w31p) v(w31n) v(w32p) v(w32n) v(w33p) v(w33n) i(vclock)
let step = time[1] - time[0]
let last = length(time) - 1
let moment = time[0, last - 1] + step / 2
let failed = 0

* CLOCK EDGES
* CK0 falls in the ring at 1031.25 ps and reaches the latches a buffer delay later.
let inside = moment ge 1.0n
let high = v(c0p) gt v(c0n)
let edge = inside and high[0, last - 1] and not high[1, last]
let ring_fall = vecmin(edge * moment + (1 - edge))
let high = v(ckip) gt v(ckin)
let edge = inside and high[0, last - 1] and not high[1, last]
let clock_fall = vecmin(edge * moment + (1 - edge))
let edge = inside and not high[0, last - 1] and high[1, last]
let clock_rise = vecmin(edge * moment + (1 - edge))
let high = v(ckqp) gt v(ckqn)
let edge = inside and high[0, last - 1] and not high[1, last]
let quadrature_fall = vecmin(edge * moment + (1 - edge))
if (ring_fall ge 1) or (clock_fall ge 1) or (clock_rise ge 1) or (quadrature_fall ge 1)
  let failed = 1
end

* WINDOWS
* W2I rises at CK0 falling and falls at CK0 rising. W3k is measured from its first
* rise after 1.0 ns to the fall that follows.
let high = v(w2ip) gt v(w2in)
let edge = inside and not high[0, last - 1] and high[1, last]
let w2_rise = vecmin(edge * moment + (1 - edge))
let edge = (moment gt w2_rise) and high[0, last - 1] and not high[1, last]
let w2_fall = vecmin(edge * moment + (1 - edge))
let w3_total = 0
let high = v(w30p) gt v(w30n)
let edge = inside and not high[0, last - 1] and high[1, last]
let w3_rise = vecmin(edge * moment + (1 - edge))
let edge = (moment gt w3_rise) and high[0, last - 1] and not high[1, last]
let w3_total = w3_total + vecmin(edge * moment + (1 - edge)) - w3_rise
let high = v(w31p) gt v(w31n)
let edge = inside and not high[0, last - 1] and high[1, last]
let w3_rise = vecmin(edge * moment + (1 - edge))
let edge = (moment gt w3_rise) and high[0, last - 1] and not high[1, last]
let w3_total = w3_total + vecmin(edge * moment + (1 - edge)) - w3_rise
let high = v(w32p) gt v(w32n)
let edge = inside and not high[0, last - 1] and high[1, last]
let w3_rise = vecmin(edge * moment + (1 - edge))
let edge = (moment gt w3_rise) and high[0, last - 1] and not high[1, last]
let w3_total = w3_total + vecmin(edge * moment + (1 - edge)) - w3_rise
let high = v(w33p) gt v(w33n)
let edge = inside and not high[0, last - 1] and high[1, last]
let w3_rise = vecmin(edge * moment + (1 - edge))
let edge = (moment gt w3_rise) and high[0, last - 1] and not high[1, last]
let w3_total = w3_total + vecmin(edge * moment + (1 - edge)) - w3_rise
if (w2_rise ge 1) or (w2_fall ge 1) or (w3_total gt 0.5n) or (w3_total le 0)
  let failed = 1
end

* FIGURES
let clock_delay_ps = (clock_fall - ring_fall) * 1e12
let clock_swing_v = vecmax(v(ckip) - v(ckin))
let clock_duty = 1 - (clock_rise - clock_fall) / 250p
let quadrature_error_ps = (quadrature_fall - clock_fall - 62.5p) * 1e12
let w2_width_ui = (w2_fall - w2_rise) / 62.5p
let w2_delay_ps = (w2_rise - clock_fall) * 1e12
let w3_width_ui = w3_total / 4 / 62.5p
let clock_buffer_ma = mean(i(vclock)) * 1e3
if failed > 0
  echo "clock_buffer: an edge was not found"
  quit 1
end
echo "clock_delay_ps = $&clock_delay_ps"
echo "clock_swing_v = $&clock_swing_v"
echo "clock_duty = $&clock_duty"
echo "quadrature_error_ps = $&quadrature_error_ps"
echo "w2_delay_ps = $&w2_delay_ps"
echo "w2_width_ui = $&w2_width_ui"
echo "w3_width_ui = $&w3_width_ui"
echo "clock_buffer_ma = $&clock_buffer_ma"
.endc
.end
