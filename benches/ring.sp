ring oscillator bands and tuning, loaded as in the slice
* SUPPLY AND BIAS
* The ring has its own supply source so that its current can be read alone.
VDD VDD 0 {vdd}
VDDX VDDX 0 {vdd}
I1 VDDX IREF 20u
Xbias IREF VBN VREF VDDX 0 rx_bias

* CONTROL
* VCTRL comes through 1 kohm like the loop filter's series resistor. Band bits are static CMOS levels.
VTUNE TUNE 0 0.2
RTUNE TUNE VCTRL 1k
VBAND0 BAND0 0 0
VBAND1 BAND1 0 0
VBAND2 BAND2 0 0

* RING
Xring VCTRL BAND0 BAND1 BAND2 C0P C0N C45P C45N C90P C90N C135P C135N VBN VDD 0 rx_ring

* LOADS
* Clock buffer on C0 and C90. Its outputs carry the clock pins of the latches they drive
* (CKI five and CKQ seven, 2.5 fF a pin on average) and the window pins of the AND gates.
Xclock C0P C0N C90P C90N CKIP CKIN CKQP CKQN W2IP W2IN W2QP W2QN W30P W30N W31P W31N
+ W32P W32N W33P W33N VBN VDDX 0 rx_clock_buffer
CCKIP CKIP 0 {12f*cscale}
CCKIN CKIN 0 {12f*cscale}
CCKQP CKQP 0 {18f*cscale}
CCKQN CKQN 0 {18f*cscale}
CW2IP W2IP 0 {5f*cscale}
CW2IN W2IN 0 {5f*cscale}
CW2QP W2QP 0 {5f*cscale}
CW2QN W2QN 0 {5f*cscale}
CW30P W30P 0 {3f*cscale}
CW30N W30N 0 {3f*cscale}
CW31P W31P 0 {3f*cscale}
CW31N W31N 0 {3f*cscale}
CW32P W32P 0 {3f*cscale}
CW32N W32N 0 {3f*cscale}
CW33P W33P 0 {3f*cscale}
CW33N W33N 0 {3f*cscale}
* gm stage CAL inputs, 1 fF a side on every phase.
CCAL0P C0P 0 {1f*cscale}
CCAL0N C0N 0 {1f*cscale}
CCAL45P C45P 0 {1f*cscale}
CCAL45N C45N 0 {1f*cscale}
CCAL90P C90P 0 {1f*cscale}
CCAL90N C90N 0 {1f*cscale}
CCAL135P C135P 0 {1f*cscale}
CCAL135N C135N 0 {1f*cscale}
* Converter to the dividers, with 1 fF for the divider clock input.
Xconvert C0P C0N CLK VBN VDDX 0 rx_cml_to_cmos
CDIVIDER CLK 0 {1f*cscale}

* START-UP
* Stage 1 starts unbalanced, because the balanced operating point would hold the ring still.
.ic v(C0P)=0.7 v(C0N)=0.4
* Pivot on larger entries than the default. The varactors' internal nodes make the matrix
* ill-conditioned at ff_cold, and with the default threshold the operating point fails for
* some bands and VCTRL values.
.option pivrel=0.1
.csparam supply = {vdd}

.control
set noaskquit
let vtune = vector(2)
let vtune[0] = 0.20
let vtune[1] = 0.50
let flow = vector(8)*0
let fhigh = vector(8)*0
let swing = 1
let middle = vector(3)*0
let failed = 0

* DC CURRENTS AT BAND 0
let currents = vector(2)
op
let currents[0] = -i(vdd)*1e3
let currents[1] = -i(vtune)*1e9
destroy
let ring_current_ma = currents[0]
let vctrl_current_na = currents[1]

* BANDS AT BOTH ENDS OF VCTRL
let band = 0
while band < 8
  let bit0 = band % 2
  let bit1 = floor(band/2) % 2
  let bit2 = floor(band/4)
  let level0 = bit0*supply
  let level1 = bit1*supply
  let level2 = bit2*supply
  alter vband0 dc = $&level0
  alter vband1 dc = $&level1
  alter vband2 dc = $&level2
  let side = 0
  while side < 2
    let level = vtune[side]
    alter vtune dc = $&level
    tran 2p 3n
    * Four periods from the third rising crossing, after start-up.
    let vdiff = v(c0p) - v(c0n)
    let tfirst = -1
    let tlast = -1
    let vmax = -1
    let vmin = 1
    meas tran tfirst when vdiff=0 rise=3
    meas tran tlast when vdiff=0 rise=7
    meas tran vmax max v(c0p) from=2n to=3n
    meas tran vmin min v(c0p) from=2n to=3n
    let ghz = 0
    if tfirst > 0 & tlast > tfirst
      let ghz = 4/(tlast - tfirst)/1e9
    else
      let failed = failed + 1
    end
    if vmax - vmin < swing & ghz > 0
      let swing = vmax - vmin
    end
    if side = 0
      let flow[band] = ghz
    else
      let fhigh[band] = ghz
    end

    * Phase spacing, levels and VCTRL ripple in the middle band
    if band = 4 & side = 0 & ghz > 0
      let vquad = v(c90p) - v(c90n)
      let tzero = -1
      let tquad = -1
      let vcmax = -1
      let vcmin = 1
      meas tran tzero when vdiff=0 rise=5
      meas tran tquad when vquad=0 rise=5
      meas tran vcmax max v(vctrl) from=2n to=3n
      meas tran vcmin min v(vctrl) from=2n to=3n
      let lag = (tquad - tzero)*ghz*1e9
      let lag = lag - floor(lag)
      let middle[0] = (lag - 0.25)*1000/ghz
      let middle[1] = (vcmax - vcmin)*1e3
      let middle[2] = (vmax + vmin)/2
    end
    echo "band $&band vctrl $&level ghz $&ghz swing $&swing"
    destroy
    let side = side + 1
  end
  let band = band + 1
end

* FIGURES
* A step is the distance between band centres. The overlap is how far band k reaches past
* the low end of band k+1.
let overlap_min_pct = 1000
let step_max_ghz = 0
let band = 0
while band < 7
  let spacing = (flow[band+1] + fhigh[band+1] - flow[band] - fhigh[band])/2
  let overlap = fhigh[band] - flow[band+1]
  let pct = 100*overlap/spacing
  if spacing <= 0
    let pct = -100
  end
  if pct < overlap_min_pct
    let overlap_min_pct = pct
  end
  if spacing > step_max_ghz
    let step_max_ghz = spacing
  end
  let band = band + 1
end

* Coverage is the run of overlapping bands that reaches 4 GHz.
let covered_low_ghz = flow[0]
let covered_high_ghz = fhigh[0]
let band = 1
while band < 8
  if flow[band] <= covered_high_ghz
    if fhigh[band] > covered_high_ghz
      let covered_high_ghz = fhigh[band]
    end
  else
    if covered_high_ghz < 4
      let covered_low_ghz = flow[band]
      let covered_high_ghz = fhigh[band]
    end
  end
  let band = band + 1
end

let max_ghz = vecmax(flow)
if vecmax(fhigh) > max_ghz
  let max_ghz = vecmax(fhigh)
end
let gain_ghz_per_v = (fhigh[4] - flow[4])/(vtune[1] - vtune[0])
let swing_min_v = swing
let cases_failed = failed

echo "covered_low_ghz = $&covered_low_ghz"
echo "covered_high_ghz = $&covered_high_ghz"
echo "overlap_min_pct = $&overlap_min_pct"
echo "step_max_ghz = $&step_max_ghz"
echo "max_ghz = $&max_ghz"
echo "gain_ghz_per_v = $&gain_ghz_per_v"
echo "swing_min_v = $&swing_min_v"
echo "cases_failed = $&cases_failed"
echo "ring_current_ma = $&ring_current_ma"
let quadrature_error_ps = middle[0]
let vctrl_ripple_mv = middle[1]
let common_mode_v = middle[2]
echo "quadrature_error_ps = $&quadrature_error_ps"
echo "vctrl_ripple_mv = $&vctrl_ripple_mv"
echo "common_mode_v = $&common_mode_v"
echo "vctrl_current_na = $&vctrl_current_na"
let band = 0
while band < 8
  let low = flow[band]
  let high = fhigh[band]
  echo "band{$&band}_low_ghz = $&low"
  echo "band{$&band}_high_ghz = $&high"
  let band = band + 1
end
.endc
.end
