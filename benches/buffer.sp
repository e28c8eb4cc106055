input buffer with termination, from 50 ohm sources into four latches
* SUPPLIES AND BIAS
VDD VDD 0 {vdd}
VDDX VDDX 0 {vdd}
I1 VDDX IREF 20u
Xb IREF VBN VREF VDDX 0 rx_bias

* LINE
* Start each source at the PRBS mean so the off-die coupling capacitors hold the
* pads at the termination CM from the first bit.
VSP SRCP 0 dc 0 ac 0.5 PWL(
+ 0.0p 0m 242.5p 0m 257.5p -75m 617.5p -75m 632.5p 75m 680.0p 75m 695.0p -75m 992.5p -75m
+ 1007.5p 75m 1117.5p 75m 1132.5p -75m 1367.5p -75m 1382.5p 75m 1430.0p 75m 1445.0p -75m
+ 1492.5p -75m 1507.5p 75m 1555.0p 75m 1570.0p -75m 1742.5p -75m 1757.5p 75m 1992.5p 75m
+ 2007.5p -75m 2117.5p -75m 2132.5p 75m 2180.0p 75m 2195.0p -75m 2367.5p -75m 2382.5p 75m
+ 2430.0p 75m 2445.0p -75m 2492.5p -75m 2507.5p 75m 2617.5p 75m 2632.5p -75m 2742.5p -75m
+ 2757.5p 75m 2930.0p 75m 2945.0p -75m 2992.5p -75m 3007.5p 75m 3055.0p 75m 3070.0p -75m
+ 3117.5p -75m 3132.5p 75m 3180.0p 75m 3195.0p -75m 3305.0p -75m 3320.0p 75m 3617.5p 75m
+ 3632.5p -75m 3680.0p -75m 3695.0p 75m 3742.5p 75m 3757.5p -75m 3992.5p -75m 4007.5p 75m
+ 4180.0p 75m 4195.0p -75m 4367.5p -75m 4382.5p 75m 4430.0p 75m 4445.0p -75m 4555.0p -75m
+ 4570.0p 75m 4617.5p 75m 4632.5p -75m 4742.5p -75m 4757.5p 75m 4867.5p 75m 4882.5p -75m
+ 4930.0p -75m 4945.0p 75m 5055.0p 75m 5070.0p -75m 5117.5p -75m 5132.5p 75m 5180.0p 75m
+ 5195.0p -75m 5242.5p -75m 5257.5p 75m 5367.5p 75m 5382.5p -75m 5430.0p -75m 5445.0p 75m
+ 5680.0p 75m 5695.0p -75m 5742.5p -75m 5757.5p 75m 5867.5p 75m 5882.5p -75m 6055.0p -75m
+ 6070.0p 75m 6180.0p 75m 6195.0p -75m 6242.5p -75m 6257.5p 75m 6305.0p 75m 6320.0p -75m
+ 6430.0p -75m 6445.0p 75m 6492.5p 75m 6507.5p -75m 6555.0p -75m 6570.0p 75m 6742.5p 75m
+ 6757.5p -75m 6805.0p -75m 6820.0p 75m 6992.5p 75m 7007.5p -75m 7117.5p -75m 7132.5p 75m
+ 7242.5p 75m 7257.5p -75m 7367.5p -75m 7382.5p 75m 7430.0p 75m 7445.0p -75m 7492.5p -75m
+ 7507.5p 75m 7555.0p 75m 7570.0p -75m 7617.5p -75m 7632.5p 75m 7680.0p 75m 7695.0p -75m
+ 7742.5p -75m 7757.5p 75m 8180.0p 75m 8195.0p -75m 8555.0p -75m 8570.0p 75m 8617.5p 75m
+ 8632.5p -75m 8930.0p -75m 8945.0p 75m 9055.0p 75m 9070.0p -75m
+ )
VSN SRCN 0 dc 0 ac -0.5 PWL(
+ 0.0p 0m 242.5p 0m 257.5p 75m 617.5p 75m 632.5p -75m 680.0p -75m 695.0p 75m 992.5p 75m
+ 1007.5p -75m 1117.5p -75m 1132.5p 75m 1367.5p 75m 1382.5p -75m 1430.0p -75m 1445.0p 75m
+ 1492.5p 75m 1507.5p -75m 1555.0p -75m 1570.0p 75m 1742.5p 75m 1757.5p -75m 1992.5p -75m
+ 2007.5p 75m 2117.5p 75m 2132.5p -75m 2180.0p -75m 2195.0p 75m 2367.5p 75m 2382.5p -75m
+ 2430.0p -75m 2445.0p 75m 2492.5p 75m 2507.5p -75m 2617.5p -75m 2632.5p 75m 2742.5p 75m
+ 2757.5p -75m 2930.0p -75m 2945.0p 75m 2992.5p 75m 3007.5p -75m 3055.0p -75m 3070.0p 75m
+ 3117.5p 75m 3132.5p -75m 3180.0p -75m 3195.0p 75m 3305.0p 75m 3320.0p -75m 3617.5p -75m
+ 3632.5p 75m 3680.0p 75m 3695.0p -75m 3742.5p -75m 3757.5p 75m 3992.5p 75m 4007.5p -75m
+ 4180.0p -75m 4195.0p 75m 4367.5p 75m 4382.5p -75m 4430.0p -75m 4445.0p 75m 4555.0p 75m
+ 4570.0p -75m 4617.5p -75m 4632.5p 75m 4742.5p 75m 4757.5p -75m 4867.5p -75m 4882.5p 75m
+ 4930.0p 75m 4945.0p -75m 5055.0p -75m 5070.0p 75m 5117.5p 75m 5132.5p -75m 5180.0p -75m
+ 5195.0p 75m 5242.5p 75m 5257.5p -75m 5367.5p -75m 5382.5p 75m 5430.0p 75m 5445.0p -75m
+ 5680.0p -75m 5695.0p 75m 5742.5p 75m 5757.5p -75m 5867.5p -75m 5882.5p 75m 6055.0p 75m
+ 6070.0p -75m 6180.0p -75m 6195.0p 75m 6242.5p 75m 6257.5p -75m 6305.0p -75m 6320.0p 75m
+ 6430.0p 75m 6445.0p -75m 6492.5p -75m 6507.5p 75m 6555.0p 75m 6570.0p -75m 6742.5p -75m
+ 6757.5p 75m 6805.0p 75m 6820.0p -75m 6992.5p -75m 7007.5p 75m 7117.5p 75m 7132.5p -75m
+ 7242.5p -75m 7257.5p 75m 7367.5p 75m 7382.5p -75m 7430.0p -75m 7445.0p 75m 7492.5p 75m
+ 7507.5p -75m 7555.0p -75m 7570.0p 75m 7617.5p 75m 7632.5p -75m 7680.0p -75m 7695.0p 75m
+ 7742.5p 75m 7757.5p -75m 8180.0p -75m 8195.0p 75m 8555.0p 75m 8570.0p -75m 8617.5p -75m
+ 8632.5p 75m 8930.0p 75m 8945.0p -75m 9055.0p -75m 9070.0p 75m
+ )
RSP SRCP LINEP 50
RSN SRCN LINEN 50
CACP LINEP PADP 10n
CACN LINEN PADN 10n
CPADP PADP 0 {150f*cscale}
CPADN PADN 0 {150f*cscale}

* DEVICE UNDER TEST
Xt PADP PADN VDD 0 rx_termination
Xbuf PADP PADN OUTP OUTN VBN VDD 0 rx_input_buffer

* LATCH LOAD
* Four latches on CK0, CK90, CK180 and CK270 at 4 GHz, 0.3 V CML clocks behind 300 ohm.
VK0P K0P 0 PULSE({vdd} {vdd-0.3} 125p 15p 15p 110p 250p)
VK0N K0N 0 PULSE({vdd-0.3} {vdd} 125p 15p 15p 110p 250p)
VK1P K1P 0 PULSE({vdd} {vdd-0.3} 187.5p 15p 15p 110p 250p)
VK1N K1N 0 PULSE({vdd-0.3} {vdd} 187.5p 15p 15p 110p 250p)
RK0P K0P C0P 300
RK0N K0N C0N 300
RK1P K1P C1P 300
RK1N K1N C1N 300
RK2P K0N C2P 300
RK2N K0P C2N 300
RK3P K1N C3P 300
RK3N K1P C3N 300
XL0 OUTP OUTN C0P C0N Q0P Q0N VBN VDDX 0 rx_latch
XL1 OUTP OUTN C1P C1N Q1P Q1N VBN VDDX 0 rx_latch
XL2 OUTP OUTN C2P C2N Q2P Q2N VBN VDDX 0 rx_latch
XL3 OUTP OUTN C3P C3N Q3P Q3N VBN VDDX 0 rx_latch
CQ0P Q0P 0 3f
CQ0N Q0N 0 3f
CQ1P Q1P 0 3f
CQ1N Q1N 0 3f
CQ2P Q2P 0 3f
CQ2N Q2N 0 3f
CQ3P Q3P 0 3f
CQ3N Q3N 0 3f

.control
* OPERATING POINT
op
let idd = -i(vdd) * 1e3
let outcm = (v(outp) + v(outn)) / 2
let padcm = (v(padp) + v(padn)) / 2
echo "idd_ma = $&idd"
echo "out_cm_v = $&outcm"
echo "pad_cm_v = $&padcm"

* SMALL SIGNAL
ac dec 40 100meg 200g
let gpad = vdb(outp, outn) - vdb(padp, padn)
let gline = vdb(outp, outn) - vdb(srcp, srcn)
meas ac gpad0 find gpad at=100meg
meas ac gline0 find gline at=100meg
let gpadrel = gpad - gpad0 + 3
let glinerel = gline - gline0 + 3
meas ac fpad when gpadrel=0 fall=1
meas ac fline when glinerel=0 fall=1
let bw = fpad / 1e9
let bwline = fline / 1e9
echo "gain_db = $&gpad0"
echo "bandwidth_ghz = $&bw"
echo "line_bandwidth_ghz = $&bwline"

* PRBS7 SWING
* Bits start at 0.25 ns. The window holds 127 bits from bit 16, one whole period.
tran 1.25p 9.3n 0 1p
let vd = v(outp) - v(outn)
let vdpad = v(padp) - v(padn)
meas tran vmax max vd from=1.25n to=9.1875n
meas tran vmin min vd from=1.25n to=9.1875n
meas tran pmax max vdpad from=1.25n to=9.1875n
meas tran pmin min vdpad from=1.25n to=9.1875n
let swing = (vmax - vmin) * 1e3
let padswing = (pmax - pmin) * 1e3
echo "swing_mvppd = $&swing"
echo "pad_swing_mvppd = $&padswing"

* EYE OPENING
* Scan 50 sampling phases across the UI and keep the smallest magnitude of each.
linearize vd
let best = 0
let phase = 0
repeat 50
  let worst = 1
  let bit = 0
  repeat 127
    let sample = abs(vd[1000 + 50 * bit + phase])
    if sample lt worst
      let worst = sample
    end
    let bit = bit + 1
  end
  if worst gt best
    let best = worst
  end
  let phase = phase + 1
end
let eye = 2 * best * 1e3
echo "eye_height_mvppd = $&eye"
.endc
.end
