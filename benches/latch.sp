rx_latch bench: swing, delays and PRBS7 decisions at 16 Gb/s
* SUPPLY AND BIAS
VDD VDD 0 {vdd}
VDD1 VDD1 0 {vdd}
I1 VDD IREF 20u
Xb IREF VBN VREF VDD 0 rx_bias

* CLOCK
* 4 GHz, rising crossing at 0 and falling at 125p, 0.3 V a side with 15 ps edges. Start at
* the common mode so that the coupling capacitors inside the latch need no settling.
VCKP CLKP 0 PWL(0 {vdd-0.15} 7.5p {vdd} 117.5p {vdd} 132.5p {vdd-0.3} 242.5p {vdd-0.3} 257.5p {vdd}) r=7.5p
VCKN CLKN 0 PWL(0 {vdd-0.15} 7.5p {vdd-0.3} 117.5p {vdd-0.3} 132.5p {vdd} 242.5p {vdd} 257.5p {vdd-0.3}) r=7.5p

* PRBS7 DATA
* 0.3 Vppd about vdd-0.15, bit n on [31.25p + n UI, 31.25p + (n+1) UI), so that every
* falling clock edge sits at a bit centre. Sequence of the x^7+x^6+1 register from all ones:
* 0000001000001100001010001111001000101100111010100111110100001110001001001101101011011110110001101001011101110011001010101111111
VPRBSP DATAP 0 PWL(
+ 0p {vdd-0.075} 23.75p {vdd-0.075} 38.75p {vdd-0.225} 398.75p {vdd-0.225} 413.75p {vdd-0.075} 461.25p {vdd-0.075}
+ 476.25p {vdd-0.225} 773.75p {vdd-0.225} 788.75p {vdd-0.075} 898.75p {vdd-0.075} 913.75p {vdd-0.225} 1148.75p {vdd-0.225}
+ 1163.75p {vdd-0.075} 1211.25p {vdd-0.075} 1226.25p {vdd-0.225} 1273.75p {vdd-0.225} 1288.75p {vdd-0.075} 1336.25p {vdd-0.075}
+ 1351.25p {vdd-0.225} 1523.75p {vdd-0.225} 1538.75p {vdd-0.075} 1773.75p {vdd-0.075} 1788.75p {vdd-0.225} 1898.75p {vdd-0.225}
+ 1913.75p {vdd-0.075} 1961.25p {vdd-0.075} 1976.25p {vdd-0.225} 2148.75p {vdd-0.225} 2163.75p {vdd-0.075} 2211.25p {vdd-0.075}
+ 2226.25p {vdd-0.225} 2273.75p {vdd-0.225} 2288.75p {vdd-0.075} 2398.75p {vdd-0.075} 2413.75p {vdd-0.225} 2523.75p {vdd-0.225}
+ 2538.75p {vdd-0.075} 2711.25p {vdd-0.075} 2726.25p {vdd-0.225} 2773.75p {vdd-0.225} 2788.75p {vdd-0.075} 2836.25p {vdd-0.075}
+ 2851.25p {vdd-0.225} 2898.75p {vdd-0.225} 2913.75p {vdd-0.075} 2961.25p {vdd-0.075} 2976.25p {vdd-0.225} 3086.25p {vdd-0.225}
+ 3101.25p {vdd-0.075} 3398.75p {vdd-0.075} 3413.75p {vdd-0.225} 3461.25p {vdd-0.225} 3476.25p {vdd-0.075} 3523.75p {vdd-0.075}
+ 3538.75p {vdd-0.225} 3773.75p {vdd-0.225} 3788.75p {vdd-0.075} 3961.25p {vdd-0.075} 3976.25p {vdd-0.225} 4148.75p {vdd-0.225}
+ 4163.75p {vdd-0.075} 4211.25p {vdd-0.075} 4226.25p {vdd-0.225} 4336.25p {vdd-0.225} 4351.25p {vdd-0.075} 4398.75p {vdd-0.075}
+ 4413.75p {vdd-0.225} 4523.75p {vdd-0.225} 4538.75p {vdd-0.075} 4648.75p {vdd-0.075} 4663.75p {vdd-0.225} 4711.25p {vdd-0.225}
+ 4726.25p {vdd-0.075} 4836.25p {vdd-0.075} 4851.25p {vdd-0.225} 4898.75p {vdd-0.225} 4913.75p {vdd-0.075} 4961.25p {vdd-0.075}
+ 4976.25p {vdd-0.225} 5023.75p {vdd-0.225} 5038.75p {vdd-0.075} 5148.75p {vdd-0.075} 5163.75p {vdd-0.225} 5211.25p {vdd-0.225}
+ 5226.25p {vdd-0.075} 5461.25p {vdd-0.075} 5476.25p {vdd-0.225} 5523.75p {vdd-0.225} 5538.75p {vdd-0.075} 5648.75p {vdd-0.075}
+ 5663.75p {vdd-0.225} 5836.25p {vdd-0.225} 5851.25p {vdd-0.075} 5961.25p {vdd-0.075} 5976.25p {vdd-0.225} 6023.75p {vdd-0.225}
+ 6038.75p {vdd-0.075} 6086.25p {vdd-0.075} 6101.25p {vdd-0.225} 6211.25p {vdd-0.225} 6226.25p {vdd-0.075} 6273.75p {vdd-0.075}
+ 6288.75p {vdd-0.225} 6336.25p {vdd-0.225} 6351.25p {vdd-0.075} 6523.75p {vdd-0.075} 6538.75p {vdd-0.225} 6586.25p {vdd-0.225}
+ 6601.25p {vdd-0.075} 6773.75p {vdd-0.075} 6788.75p {vdd-0.225} 6898.75p {vdd-0.225} 6913.75p {vdd-0.075} 7023.75p {vdd-0.075}
+ 7038.75p {vdd-0.225} 7148.75p {vdd-0.225} 7163.75p {vdd-0.075} 7211.25p {vdd-0.075} 7226.25p {vdd-0.225} 7273.75p {vdd-0.225}
+ 7288.75p {vdd-0.075} 7336.25p {vdd-0.075} 7351.25p {vdd-0.225} 7398.75p {vdd-0.225} 7413.75p {vdd-0.075} 7461.25p {vdd-0.075}
+ 7476.25p {vdd-0.225} 7523.75p {vdd-0.225} 7538.75p {vdd-0.075} 7961.25p {vdd-0.075}
+ ) r=23.75p
VPRBSN DATAN 0 PWL(
+ 0p {vdd-0.225} 23.75p {vdd-0.225} 38.75p {vdd-0.075} 398.75p {vdd-0.075} 413.75p {vdd-0.225} 461.25p {vdd-0.225}
+ 476.25p {vdd-0.075} 773.75p {vdd-0.075} 788.75p {vdd-0.225} 898.75p {vdd-0.225} 913.75p {vdd-0.075} 1148.75p {vdd-0.075}
+ 1163.75p {vdd-0.225} 1211.25p {vdd-0.225} 1226.25p {vdd-0.075} 1273.75p {vdd-0.075} 1288.75p {vdd-0.225} 1336.25p {vdd-0.225}
+ 1351.25p {vdd-0.075} 1523.75p {vdd-0.075} 1538.75p {vdd-0.225} 1773.75p {vdd-0.225} 1788.75p {vdd-0.075} 1898.75p {vdd-0.075}
+ 1913.75p {vdd-0.225} 1961.25p {vdd-0.225} 1976.25p {vdd-0.075} 2148.75p {vdd-0.075} 2163.75p {vdd-0.225} 2211.25p {vdd-0.225}
+ 2226.25p {vdd-0.075} 2273.75p {vdd-0.075} 2288.75p {vdd-0.225} 2398.75p {vdd-0.225} 2413.75p {vdd-0.075} 2523.75p {vdd-0.075}
+ 2538.75p {vdd-0.225} 2711.25p {vdd-0.225} 2726.25p {vdd-0.075} 2773.75p {vdd-0.075} 2788.75p {vdd-0.225} 2836.25p {vdd-0.225}
+ 2851.25p {vdd-0.075} 2898.75p {vdd-0.075} 2913.75p {vdd-0.225} 2961.25p {vdd-0.225} 2976.25p {vdd-0.075} 3086.25p {vdd-0.075}
+ 3101.25p {vdd-0.225} 3398.75p {vdd-0.225} 3413.75p {vdd-0.075} 3461.25p {vdd-0.075} 3476.25p {vdd-0.225} 3523.75p {vdd-0.225}
+ 3538.75p {vdd-0.075} 3773.75p {vdd-0.075} 3788.75p {vdd-0.225} 3961.25p {vdd-0.225} 3976.25p {vdd-0.075} 4148.75p {vdd-0.075}
+ 4163.75p {vdd-0.225} 4211.25p {vdd-0.225} 4226.25p {vdd-0.075} 4336.25p {vdd-0.075} 4351.25p {vdd-0.225} 4398.75p {vdd-0.225}
+ 4413.75p {vdd-0.075} 4523.75p {vdd-0.075} 4538.75p {vdd-0.225} 4648.75p {vdd-0.225} 4663.75p {vdd-0.075} 4711.25p {vdd-0.075}
+ 4726.25p {vdd-0.225} 4836.25p {vdd-0.225} 4851.25p {vdd-0.075} 4898.75p {vdd-0.075} 4913.75p {vdd-0.225} 4961.25p {vdd-0.225}
+ 4976.25p {vdd-0.075} 5023.75p {vdd-0.075} 5038.75p {vdd-0.225} 5148.75p {vdd-0.225} 5163.75p {vdd-0.075} 5211.25p {vdd-0.075}
+ 5226.25p {vdd-0.225} 5461.25p {vdd-0.225} 5476.25p {vdd-0.075} 5523.75p {vdd-0.075} 5538.75p {vdd-0.225} 5648.75p {vdd-0.225}
+ 5663.75p {vdd-0.075} 5836.25p {vdd-0.075} 5851.25p {vdd-0.225} 5961.25p {vdd-0.225} 5976.25p {vdd-0.075} 6023.75p {vdd-0.075}
+ 6038.75p {vdd-0.225} 6086.25p {vdd-0.225} 6101.25p {vdd-0.075} 6211.25p {vdd-0.075} 6226.25p {vdd-0.225} 6273.75p {vdd-0.225}
+ 6288.75p {vdd-0.075} 6336.25p {vdd-0.075} 6351.25p {vdd-0.225} 6523.75p {vdd-0.225} 6538.75p {vdd-0.075} 6586.25p {vdd-0.075}
+ 6601.25p {vdd-0.225} 6773.75p {vdd-0.225} 6788.75p {vdd-0.075} 6898.75p {vdd-0.075} 6913.75p {vdd-0.225} 7023.75p {vdd-0.225}
+ 7038.75p {vdd-0.075} 7148.75p {vdd-0.075} 7163.75p {vdd-0.225} 7211.25p {vdd-0.225} 7226.25p {vdd-0.075} 7273.75p {vdd-0.075}
+ 7288.75p {vdd-0.225} 7336.25p {vdd-0.225} 7351.25p {vdd-0.075} 7398.75p {vdd-0.075} 7413.75p {vdd-0.225} 7461.25p {vdd-0.225}
+ 7476.25p {vdd-0.075} 7523.75p {vdd-0.075} 7538.75p {vdd-0.225} 7961.25p {vdd-0.225}
+ ) r=23.75p

* TRACK AND HOLD STEPS
* Data toggles once a clock period at 0.15 V differential: during hold (clock to Q),
* half a UI after the rising edge (transparent), and half a UI before the falling edge.
VHP HOLDP 0 PWL(0 {vdd-0.225} 180p {vdd-0.225} 195p {vdd-0.075} 430p {vdd-0.075} 445p {vdd-0.225} 680p {vdd-0.225}) r=180p
VHN HOLDN 0 PWL(0 {vdd-0.075} 180p {vdd-0.075} 195p {vdd-0.225} 430p {vdd-0.225} 445p {vdd-0.075} 680p {vdd-0.075}) r=180p
VTP TRACKP 0 PWL(0 {vdd-0.225} 23.75p {vdd-0.225} 38.75p {vdd-0.075} 273.75p {vdd-0.075} 288.75p {vdd-0.225} 523.75p {vdd-0.225}) r=23.75p
VTN TRACKN 0 PWL(0 {vdd-0.075} 23.75p {vdd-0.075} 38.75p {vdd-0.225} 273.75p {vdd-0.225} 288.75p {vdd-0.075} 523.75p {vdd-0.075}) r=23.75p
VCP CENTREP 0 PWL(0 {vdd-0.225} 86.25p {vdd-0.225} 101.25p {vdd-0.075} 336.25p {vdd-0.075} 351.25p {vdd-0.225} 586.25p {vdd-0.225}) r=86.25p
VCN CENTREN 0 PWL(0 {vdd-0.075} 86.25p {vdd-0.075} 101.25p {vdd-0.225} 336.25p {vdd-0.225} 351.25p {vdd-0.075} 586.25p {vdd-0.075}) r=86.25p

* LATCHES UNDER TEST
* Each latch sees its data and clock through 300 ohm a side. Each Q carries what it drives
* in the slice: the A input of one XOR gate, the B input of another, and a retimer latch.
* The other XOR inputs sit at a static CML level.
VLEVP LEVP 0 {vdd}
VLEVN LEVN 0 {vdd-0.3}
.subckt latch_test SDP SDN QP QN CLKP CLKN LEVP LEVN VBN VDUT VDD
RDP SDP DP 300
RDN SDN DN 300
RCP CLKP CKP 300
RCN CLKN CKN 300
XDUT DP DN CKP CKN QP QN VBN VDUT 0 rx_latch
RLP CLKN LCKP 300
RLN CLKP LCKN 300
XRETIME QP QN LCKP LCKN LQP LQN VBN VDD 0 rx_latch
RAP LEVP AP 300
RAN LEVN AN 300
XXORA QP QN AP AN YAP YAN VBN VDD 0 rx_xor
XXORB AP AN QP QN YBP YBN VBN VDD 0 rx_xor
.ends
X1 DATAP DATAN Q1P Q1N CLKP CLKN LEVP LEVN VBN VDD1 VDD latch_test
X2 HOLDP HOLDN Q2P Q2N CLKP CLKN LEVP LEVN VBN VDD VDD latch_test
X3 TRACKP TRACKN Q3P Q3N CLKP CLKN LEVP LEVN VBN VDD VDD latch_test
X4 CENTREP CENTREN Q4P Q4N CLKP CLKN LEVP LEVN VBN VDD VDD latch_test

.control
tran 1p 33n 0 1p
linearize v(datap) v(datan) v(q1p) v(q1n) i(VDD1) v(x2.ckp) v(x2.ckn) v(q2p) v(q2n) v(x3.dp) v(x3.dn) v(q3p) v(q3n) v(x4.ckp) v(x4.ckn) v(q4p) v(q4n)

* CURRENT
let supply = -1e3 * i(VDD1)
let idd_ma = mean(supply[625,32500])
echo "idd_ma = $&idd_ma"

* EDGE TIMES
* The time step is 1 ps, so an index is a time in ps. Each window below holds exactly one
* crossing of its signal in the given direction (1 rising, 2 falling, 0 either), found by
* linear interpolation. Windows that do not hold exactly one crossing are counted.
let ck2 = v(x2.ckp) - v(x2.ckn)
let qd2 = v(q2p) - v(q2n)
let d3 = v(x3.dp) - v(x3.dn)
let qd3 = v(q3p) - v(q3n)
let ck4 = v(x4.ckp) - v(x4.ckn)
let qd4 = v(q4p) - v(q4n)
let held_a = qd4[2219]
let held_b = qd4[2469]
let starts = vector(12)
let directions = vector(12)
compose starts values 1900 1950 2150 2200 1950 1950 2200 2200 2100 2050 2350 2300
compose directions values 1 0 1 0 0 0 0 0 2 1 2 2
let edges = vector(12)
let bad_windows = 0
let i = 0
while i lt 12
  if i eq 0 or i eq 2
    let x = ck2
  end
  if i eq 1 or i eq 3
    let x = qd2
  end
  if i eq 4 or i eq 6
    let x = d3
  end
  if i eq 5 or i eq 7
    let x = qd3
  end
  if i eq 8 or i eq 10
    let x = ck4
  end
  if i eq 9
    let x = qd4 - 0.9 * held_a
  end
  if i eq 11
    let x = qd4 - 0.9 * held_b
  end
  let a = starts[i]
  let b = a + 200
  if i eq 8 or i eq 10
    let b = a + 100
  end
  if i eq 9 or i eq 11
    let b = a + 169
  end
  let x0 = x[a,b-1]
  let x1 = x[a+1,b]
  let d = (directions[i] eq 1) - (directions[i] eq 2)
  let c = (x0 * x1 le 0) * (x0 ne x1) * (d * (x1 - x0) ge 0)
  let count = mean(c) * length(c)
  if count ne 1
    let bad_windows = bad_windows + 1
  else
    let k = vector(b - a) + a
    let edges[i] = mean((k + x0 / (x0 - x1 + 1 - c)) * c) * length(c)
  end
  let i = i + 1
end

* CLOCK TO Q
* Data is set during hold, and Q follows the rising edge, once each way.
let clock_to_q_ps = max(edges[1] - edges[0], edges[3] - edges[2])

* D TO Q WHILE TRANSPARENT
* The gain is taken 10 ps before each falling edge, 1.35 UI after the data moved.
let d_to_q_ps = max(edges[5] - edges[4], edges[7] - edges[6])
let track_gain = (qd3[2115] - qd3[2365]) / (d3[2115] - d3[2365])

* REGENERATION
* Time from the falling edge until Q holds 90% of the level it shows 1.5 UI after that edge,
* data having moved by 0.15 V differential half a UI before the edge.
let regeneration_ps = max(edges[9] - edges[8], edges[11] - edges[10])
echo "clock_to_q_ps = $&clock_to_q_ps"
echo "d_to_q_ps = $&d_to_q_ps"
echo "track_gain = $&track_gain"
echo "regeneration_ps = $&regeneration_ps"
echo "bad_windows = $&bad_windows"

* PRBS7 DECISIONS
* Compare Q1 1 UI after each of 127 falling edges with the bit sent at that edge, and take
* the swing a side as the worst gap between the high and the low level of each output.
let decisions = 0
let wrong_decisions = 0
let qp_high = 1
let qp_low = 0
let qn_high = 1
let qn_low = 0
let m = 2
while m lt 129
  let edge = 125 + 250 * m
  let sample = edge + 62
  let sent = v(datap)[edge] - v(datan)[edge]
  let decided = v(q1p)[sample] - v(q1n)[sample]
  if sent * decided le 0
    let wrong_decisions = wrong_decisions + 1
  end
  if sent gt 0
    let qp_high = min(qp_high, v(q1p)[sample])
    let qn_low = max(qn_low, v(q1n)[sample])
  else
    let qp_low = max(qp_low, v(q1p)[sample])
    let qn_high = min(qn_high, v(q1n)[sample])
  end
  let decisions = decisions + 1
  let m = m + 1
end
let swing_v = min(qp_high - qp_low, qn_high - qn_low)
echo "swing_v = $&swing_v"
echo "decisions = $&decisions"
echo "wrong_decisions = $&wrong_decisions"
.endc
.end
