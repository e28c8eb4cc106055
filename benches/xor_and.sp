xor_and bench: delays, pulse swing and supply current of rx_xor and rx_and

* SUPPLY AND BIAS
* The XOR and the first AND take VDD through their own 0 V sources, which read their current.
V1 VDD 0 {vdd}
VXOR VDD VDDX 0
VAND VDD VDDA 0
I1 VDD IREF 20u
Xb IREF VBN VREF VDD 0 rx_bias

* LATCH OUTPUT STAND-INS
* A and B are CML sources with 15 ps edges behind the latch load of 430 ohm, with period
* 8 UI. A follows B by 1 UI, so Y carries 1 UI pulses that B starts and A ends.
VBP BPS 0 pulse({vdd-0.35} {vdd} 200p 15p 15p 235p 500p)
VBN1 BNS 0 pulse({vdd} {vdd-0.35} 200p 15p 15p 235p 500p)
VAP APS 0 pulse({vdd-0.35} {vdd} 262.5p 15p 15p 235p 500p)
VAN ANS 0 pulse({vdd} {vdd-0.35} 262.5p 15p 15p 235p 500p)
RBP BPS BP 430
RBN BNS BN 430
RAP APS AP 430
RAN ANS AN 430

* WINDOW STAND-INS
* The window is high 1 UI in 4, as W30 to W33, behind the AND load of 750 ohm. The open
* window is a divider from VDD.
VWP WPS 0 pulse({vdd-0.3} {vdd} 340p 15p 15p 47.5p 250p)
VWN WNS 0 pulse({vdd} {vdd-0.3} 340p 15p 15p 47.5p 250p)
RWP WPS WP 750
RWN WNS WN 750
ROP VDD OPENN 750
ROL OPENN 0 {750*(vdd-0.3)/0.3}

* DEVICES UNDER TEST
* The XOR drives the A inputs of two ANDs, as in the detector. The first AND has its window
* open, the second passes the window with A held high.
Xxor AP AN BP BN XP XN VBN VDDX 0 rx_xor
Xerror XP XN VDD OPENN EP EN VBN VDDA 0 rx_and
Xreference XP XN WP WN FP FN VBN VDD 0 rx_and
Xwindow VDD OPENN WP WN GP GN VBN VDD 0 rx_and

* GM STAGE LOAD
* E and F pulses reach two ERR and REF inputs of the gm stage, in PD mode at trim code 4.
* Its other inputs sit low.
VLOWP LOWP 0 {vdd-0.3}
Xgm EP EN LOWP VDD LOWP VDD LOWP VDD GP GN FP FN LOWP VDD LOWP VDD LOWP VDD LOWP VDD LOWP VDD LOWP VDD
+ 0 0 0 0 VDD 0 0 OUT VBN VDD 0 rx_gm_stage
VOUT OUT 0 0.35

* At -40 C the kit's devices leak so little that the gm stage's idle nodes float, and the
* operating point failed with a singular matrix. A 10 Gohm shunt on every node, 70 pA at most, cures it.
.options rshunt=1e10

.control
set num_threads=1
tran 0.25p 1.3n 0.5n 1p
linearize v(ap) v(an) v(bp) v(bn) v(xp) v(xn) v(ep) v(en) v(wp) v(wn) v(gp) v(gn) i(vxor) i(vand)
let step = time[1] - time[0]
let last = length(time) - 1
let moment = time[0, last - 1] + step / 2
let inside = moment ge 0.7n
let failed = 0

* EDGES
* first rising and falling crossing after 0.7 ns of each differential signal
let high = v(bp) gt v(bn)
let edge = inside and not high[0, last - 1] and high[1, last]
let b_rise = vecmin(edge * moment + (1 - edge))
let high = v(ap) gt v(an)
let edge = inside and not high[0, last - 1] and high[1, last]
let a_rise = vecmin(edge * moment + (1 - edge))
let high = v(xp) gt v(xn)
let edge = inside and not high[0, last - 1] and high[1, last]
let x_rise = vecmin(edge * moment + (1 - edge))
let edge = inside and high[0, last - 1] and not high[1, last]
let x_fall = vecmin(edge * moment + (1 - edge))
let high = v(ep) gt v(en)
let edge = inside and not high[0, last - 1] and high[1, last]
let e_rise = vecmin(edge * moment + (1 - edge))
let high = v(wp) gt v(wn)
let edge = inside and not high[0, last - 1] and high[1, last]
let w_rise = vecmin(edge * moment + (1 - edge))
let edge = inside and high[0, last - 1] and not high[1, last]
let w_fall = vecmin(edge * moment + (1 - edge))
let high = v(gp) gt v(gn)
let edge = inside and not high[0, last - 1] and high[1, last]
let g_rise = vecmin(edge * moment + (1 - edge))
let edge = inside and high[0, last - 1] and not high[1, last]
let g_fall = vecmin(edge * moment + (1 - edge))
if (b_rise ge 1) or (a_rise ge 1) or (x_rise ge 1) or (x_fall ge 1) or (e_rise ge 1)
  let failed = 1
end
if (w_rise ge 1) or (w_fall ge 1) or (g_rise ge 1) or (g_fall ge 1) or (x_fall le x_rise)
  let failed = 1
end

* FIGURES
let xor_delay_b_ps = (x_rise - b_rise) * 1e12
let xor_delay_a_ps = (x_fall - a_rise) * 1e12
let and_delay_a_ps = (e_rise - x_rise) * 1e12
let and_delay_w_ps = (g_rise - w_rise) * 1e12
let and_width_change_ps = ((g_fall - g_rise) - (w_fall - w_rise)) * 1e12
let pulse = (time ge x_rise) and (time le x_fall)
let xor_pulse_swing_v = vecmax((v(xp) - v(xn)) * pulse)
let and_swing_v = vecmax(v(gp) - v(gn))
let xor_supply_ma = mean(i(vxor)) * 1e3
let and_supply_ma = mean(i(vand)) * 1e3
if failed > 0
  echo "xor_and: an edge was not found"
  quit 1
end
echo "xor_delay_b_ps = $&xor_delay_b_ps"
echo "xor_delay_a_ps = $&xor_delay_a_ps"
echo "xor_pulse_swing_v = $&xor_pulse_swing_v"
echo "and_delay_a_ps = $&and_delay_a_ps"
echo "and_delay_w_ps = $&and_delay_w_ps"
echo "and_width_change_ps = $&and_width_change_ps"
echo "and_swing_v = $&and_swing_v"
echo "xor_supply_ma = $&xor_supply_ma"
echo "and_supply_ma = $&and_supply_ma"
.endc
.end
