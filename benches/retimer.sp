rx_retimer bench: four sampling latches on a 16 Gb/s PRBS7, retimed bits and their edge
* SUPPLY AND BIAS
VDD VDD 0 {vdd}
VDDR VDDR 0 {vdd}
VDDC VDDC 0 {vdd}
I1 VDD IREF 20u
Xb IREF VBN VREF VDD 0 rx_bias

* CLOCKS
* CKI rises at 0 and falls at 125p, CKQ one UI later, 0.3 V a side, each through 300 ohm
* a side like the clock buffer's loads. Both start at the common mode so that the coupling
* capacitors in the latches need no settling.
* Give the clocks 60 ps edges, as slow as the ring's at ss_hot. With 15 ps edges this bench
* missed a hold race between retimer latches that open and close on the same edge.
VCIP SCKIP 0 PWL(0 {vdd-0.15} 30p {vdd} 95p {vdd} 155p {vdd-0.3} 220p {vdd-0.3} 280p {vdd}) r=30p
VCIN SCKIN 0 PWL(0 {vdd-0.15} 30p {vdd-0.3} 95p {vdd-0.3} 155p {vdd} 220p {vdd} 280p {vdd-0.3}) r=30p
VCQP SCKQP 0 PWL(0 {vdd-0.15} 30p {vdd} 95p {vdd} 155p {vdd-0.3} 220p {vdd-0.3} 280p {vdd}) r=30p td=62.5p
VCQN SCKQN 0 PWL(0 {vdd-0.15} 30p {vdd-0.3} 95p {vdd-0.3} 155p {vdd} 220p {vdd} 280p {vdd-0.3}) r=30p td=62.5p
RCIP SCKIP CKIP 300
RCIN SCKIN CKIN 300
RCQP SCKQP CKQP 300
RCQN SCKQN CKQN 300

* PRBS7 DATA
* 0.3 Vppd about vdd-0.15 through 300 ohm a side, bit n on [31.25p + n UI, 31.25p + (n+1) UI),
* so that L0 decides bits 1, 5, 9 and so on at the falling edges of CKI. Sequence of the
* x^7+x^6+1 register from all ones:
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
RDP DATAP DP 300
RDN DATAN DN 300

* SAMPLING LATCHES AND DETECTOR XOR GATES
XL0 DP DN CKIP CKIN Q0P Q0N VBN VDD 0 rx_latch
XL1 DP DN CKQP CKQN Q1P Q1N VBN VDD 0 rx_latch
XL2 DP DN CKIN CKIP Q2P Q2N VBN VDD 0 rx_latch
XL3 DP DN CKQN CKQP Q3P Q3N VBN VDD 0 rx_latch
XX0 Q0P Q0N Q1P Q1N X0P X0N VBN VDD 0 rx_xor
XX1 Q1P Q1N Q2P Q2N X1P X1N VBN VDD 0 rx_xor
XX2 Q2P Q2N Q3P Q3N X2P X2N VBN VDD 0 rx_xor
XX3 Q3P Q3N Q0P Q0N X3P X3N VBN VDD 0 rx_xor

* RETIMER AND CONVERTERS
XR Q0P Q0N Q1P Q1N Q2P Q2N Q3P Q3N CKIP CKIN CKQP CKQN
+ R0P R0N R1P R1N R2P R2N R3P R3N VBN VDDR 0 rx_retimer
XC0 R0P R0N D0 VBN VDDC 0 rx_cml_to_cmos
XC1 R1P R1N D1 VBN VDDC 0 rx_cml_to_cmos
XC2 R2P R2N D2 VBN VDDC 0 rx_cml_to_cmos
XC3 R3P R3N D3 VBN VDDC 0 rx_cml_to_cmos
CD0 D0 0 {1f*cscale}
CD1 D1 0 {1f*cscale}
CD2 D2 0 {1f*cscale}
CD3 D3 0 {1f*cscale}

.control
tran 1p 9.6n 0 1p

linearize v(datap) v(datan) v(ckip) v(ckin) v(r0p) v(r0n) v(r1p) v(r1n) v(r2p) v(r2n) v(r3p) v(r3n) i(VDDR) i(VDDC)

* CURRENT
let retimer_supply = -1e3 * i(VDDR)
let converter_supply = -1e3 * i(VDDC)
let retimer_ma = mean(retimer_supply[1000,9500])
let converter_ma = mean(converter_supply[1000,9500])
let total_ma = retimer_ma + converter_ma
echo "retimer_ma = $&retimer_ma"
echo "converter_ma = $&converter_ma"
echo "total_ma = $&total_ma"

* RETIMED BITS
* Group j holds bits 1+4j to 4+4j and shows on R0 to R3 from the CKQ rising edge at
* 312.5p + j x 250p. Sample each R 2.5 UI after that edge, clear of the CKQ falling edge,
* and compare it with the bit sent at the centre of its UI.
let bits_compared = 0
let wrong_bits = 0
let worst_mv = 1000
let j = 4
while j lt 36
  let sample = 469 + 250 * j
  let k = 0
  while k lt 4
    let centre = 125 + 250 * j + 62.5 * k
    let sent = v(datap)[centre] - v(datan)[centre]
    if k eq 0
      let decided = v(r0p)[sample] - v(r0n)[sample]
    end
    if k eq 1
      let decided = v(r1p)[sample] - v(r1n)[sample]
    end
    if k eq 2
      let decided = v(r2p)[sample] - v(r2n)[sample]
    end
    if k eq 3
      let decided = v(r3p)[sample] - v(r3n)[sample]
    end
    if sent * decided le 0
      let wrong_bits = wrong_bits + 1
    end
    let worst_mv = min(worst_mv, 1e3 * abs(decided))
    let bits_compared = bits_compared + 1
    let k = k + 1
  end
  let j = j + 1
end
echo "bits_compared = $&bits_compared"
echo "wrong_bits = $&wrong_bits"
echo "worst_r_mv = $&worst_mv"

* COMMON EDGE
* Every crossing of R0 to R3 after 1 ns, as a phase in [-125p, 125p) of the 250 ps clock,
* against the rising crossing of CKI at the latch pins.
let n = length(time)
let t0 = time[1000,n-2]
let edges = 0
let phase_sum = 0
let phase_max = -1
let phase_min = 1
let lane = 0
while lane lt 5
  if lane eq 0
    let x = v(ckip) - v(ckin)
  end
  if lane eq 1
    let x = v(r0p) - v(r0n)
  end
  if lane eq 2
    let x = v(r1p) - v(r1n)
  end
  if lane eq 3
    let x = v(r2p) - v(r2n)
  end
  if lane eq 4
    let x = v(r3p) - v(r3n)
  end
  let x0 = x[1000,n-2]
  let x1 = x[1001,n-1]
  if lane eq 0
    let crossing = (x0 lt 0) * (x1 ge 0)
  else
    let crossing = (x0 * x1 le 0) * (x0 ne x1)
  end
  let tc = t0 + 1e-12 * x0 / (x0 - x1 + 1 - crossing)
  let shifted = tc + 125e-12
  let phase = shifted - 250e-12 * floor(shifted / 250e-12) - 125e-12
  let count = mean(crossing) * length(crossing)
  if lane eq 0
    let clock_phase = mean(phase * crossing) * length(crossing) / count
  else
    let edges = edges + count
    let phase_sum = phase_sum + mean(phase * crossing) * length(crossing)
    let phase_max = max(phase_max, vecmax(phase * crossing - (1 - crossing)))
    let phase_min = min(phase_min, vecmin(phase * crossing + (1 - crossing)))
  end
  let lane = lane + 1
end
let edge_ps = 1e12 * (phase_sum / edges - clock_phase)
let edge_spread_ps = 1e12 * (phase_max - phase_min)
echo "r_edges = $&edges"
echo "edge_after_cki_ps = $&edge_ps"
echo "edge_spread_ps = $&edge_spread_ps"
.endc
.end
