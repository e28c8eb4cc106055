ring oscillator bands, local gain, fine tuning and temperature tracking, loaded as in the slice
* SUPPLY AND BIAS
* The ring has its own supply source so that its current can be read alone.
VDD VDD 0 {vdd}
VDDX VDDX 0 {vdd}
I1 VDDX IREF 20u
Xbias IREF VBN VREF VDDX 0 rx_bias

* CONTROL
* VCTRL comes through 1 kohm like the loop filter's series resistor, and the band bits through
* 1 kohm like a CMOS driver, since ideal band sources stopped the transient with a collapsed
* time step. VFINE comes from an ideal source, as from the centring capacitor. The control
* section writes the steps of each run into these sources.
VTUNE TUNE 0 PWL(0 0.2 1n 0.2)
RTUNE TUNE VCTRL 1k
VFINE VFINE 0 PWL(0 0.35 1n 0.35)
VBAND0 BANDSOURCE0 0 PWL(0 0 1n 0)
RBAND0 BANDSOURCE0 BAND0 1k
VBAND1 BANDSOURCE1 0 PWL(0 0 1n 0)
RBAND1 BANDSOURCE1 BAND1 1k
VBAND2 BANDSOURCE2 0 PWL(0 0 1n 0)
RBAND2 BANDSOURCE2 BAND2 1k

* RING
Xring VCTRL VFINE BAND0 BAND1 BAND2 C0P C0N C45P C45N C90P C90N C135P C135N VBN VDD 0 rx_ring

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
* Pivot on larger entries than the default and shunt every node with 1 Tohm. The varactors'
* internal nodes make the matrix ill-conditioned at ff_cold, and without both the operating
* point failed there. The shunts add less than 1 pA to any node. Sparse stopped the transient
* at a step of VCTRL with a collapsed time step, and KLU carries it through.
.options klu pivrel=0.1 rshunt=1e12
.csparam supply = {vdd}

.control
set noaskquit
* TIMING
* Each run starts with 2.5 ns of ring start-up, after which VBN still falls about 0.3 mV over
* 40 ns at tt. A point then settles and has a window that holds one whole period from its first
* crossing down to 3.1 GHz. At tt a band step settles within 0.5 MHz in 0.4 ns, and a VFINE step
* of 0.125 V within 1.5 MHz in 0.3 ns, which moves fine_use_pct by about 0.1 point. A VCTRL step
* of 75 mV settles within 0.3 MHz only after 2 ns, and each point is still taken back to its
* nominal VCTRL along the local gain. Every run takes a 4 ps step. It reads every band about 0.1%
* slower than a 2 ps step, alike, and takes 45% less time. A period read on that step is off by
* up to 0.5 MHz as its crossings fall between time points, yet windows of two periods read the
* same gain ratio within 0.01 at tt.
let start = 2.5e-9
let tune_settle = 2.0e-9
let band_settle = 0.4e-9
let fine_settle = 0.3e-9
let window = 0.5e-9
let periods = 1
let crossings = 2*periods + 1
let edge = 20e-12
let vtune = vector(5)*0.075 + 0.20
let vfine = vector(5)*0.125 + 0.10
let vref = 0.35
let target = 4e9

* RESULTS
let measured = vector(40)*0
let reached = vector(40)*0
let table = vector(40)*0
let gains = vector(40)*0
let flow = vector(8)*0
let fhigh = vector(8)*0
let scan = vector(30)*0
let wstart = vector(40)*0
let wband = vector(40)*0
let wpoint = vector(40)*0
let currents = vector(5)*0
let middle = vector(3)*0
let top = vector(2)*0
let swing = 1
let failed = 0
let fine_failed = 0

* DC CURRENTS AT BAND 0 AND VCTRL 0.20 V
* VFINE's gate current is read at the middle and both ends of its range.
op
let currents[0] = -i(vdd)*1e3
let currents[1] = -i(vtune)*1e9
let currents[2] = -i(vfine)*1e9
destroy
let slot = 3
foreach volts 0.10 0.60
  alter @vfine[pwl] = [ 0 $volts 1n $volts ]
  op
  let currents[slot] = -i(vfine)*1e9
  destroy
  let slot = slot + 1
end
alter @vfine[pwl] = [ 0 0.35 1n 0.35 ]

* BAND SWEEP SCHEDULE
* VCTRL holds each of its five points while the bands step through them, up in one pass and
* down in the next, so that only four steps of VCTRL need its long settling. VSHIFT, the
* follower's copy of VCTRL on the upper varactor section, lags VCTRL, and a correction along the
* local gain from VCTRL alone left points 2 to 7 MHz off at tt when each band took its five
* points 0.5 ns apart. That sweep read the gain ratio 1.54, where this one reads 1.43 with 2 ns
* and 1.47 with 4 ns after each VCTRL step. After the last pass, at VCTRL 0.50 V in band 7, VFINE
* goes to 0.60 V for the ring's highest frequency.
set tunepoints = ( 0 0.2 )
set finepoints = ( 0 0.35 )
set bit0points = ( 0 0 )
set bit1points = ( 0 0 )
set bit2points = ( 0 0 )
let now = 0
let count = 0
let last = 0
let point = 0
while point < 5
  let position = 0
  while position < 8
    let band = position
    if point % 2 = 1
      let band = 7 - position
    end
    let ramp = now + edge
    if count = 0
      let settle = start
    else
      if position = 0
        let settle = tune_settle
        let old = vtune[point - 1]
        let new = vtune[point]
        set tunepoints = ( $tunepoints $&now $&old $&ramp $&new )
      else
        let settle = band_settle
        let old0 = (last % 2)*supply
        let old1 = (floor(last/2) % 2)*supply
        let old2 = floor(last/4)*supply
        let new0 = (band % 2)*supply
        let new1 = (floor(band/2) % 2)*supply
        let new2 = floor(band/4)*supply
        set bit0points = ( $bit0points $&now $&old0 $&ramp $&new0 )
        set bit1points = ( $bit1points $&now $&old1 $&ramp $&new1 )
        set bit2points = ( $bit2points $&now $&old2 $&ramp $&new2 )
      end
    end
    let wstart[count] = now + settle
    let wband[count] = band
    let wpoint[count] = point
    let now = now + settle + window
    let last = band
    let count = count + 1
    let position = position + 1
  end
  let point = point + 1
end
let ramp = now + edge
set finepoints = ( $finepoints $&now 0.35 $&ramp 0.6 )
let topstart = now + fine_settle
let stop = topstart + window

* BAND SWEEP
alter @vtune[pwl] = [ $tunepoints ]
alter @vfine[pwl] = [ $finepoints ]
alter @vband0[pwl] = [ $bit0points ]
alter @vband1[pwl] = [ $bit1points ]
alter @vband2[pwl] = [ $bit2points ]
save v(c0p) v(c0n) v(c90p) v(c90n) v(vctrl)
tran 2p $&stop 0 4p
let vdiff = v(c0p) - v(c0n)
let vquad = v(c90p) - v(c90n)

* Whole periods from the first crossing of each window, and the mean of VCTRL over them
let w = 0
while w < 40
  let from = wstart[w]
  let until = from + window
  let crossing_first = -1
  let crossing_last = -1
  meas tran crossing_first when vdiff=0 cross=1 from=$&from to=$&until
  meas tran crossing_last when vdiff=0 cross=$&crossings from=$&from to=$&until
  if crossing_first > 0 & crossing_last > crossing_first
    meas tran vctrl_mean avg v(vctrl) from=$&crossing_first to=$&crossing_last
    meas tran level_high max v(c0p) from=$&crossing_first to=$&crossing_last
    meas tran level_low min v(c0p) from=$&crossing_first to=$&crossing_last
    let index = wband[w]*5 + wpoint[w]
    let measured[index] = periods/(crossing_last - crossing_first)
    let reached[index] = vctrl_mean
    if level_high - level_low < swing
      let swing = level_high - level_low
    end
    * Phase spacing, levels and VCTRL ripple in band 4 at VCTRL 0.20 V, where the band step
    * leaves VCTRL unmoved
    if index = 20
      let rising_first = -1
      let quadrature_first = -1
      meas tran rising_first when vdiff=0 rise=1 from=$&from to=$&until
      meas tran quadrature_first when vquad=0 rise=1 from=$&rising_first to=$&until
      meas tran vctrl_high max v(vctrl) from=$&crossing_first to=$&crossing_last
      meas tran vctrl_low min v(vctrl) from=$&crossing_first to=$&crossing_last
      let lag = (quadrature_first - rising_first)*measured[index]
      let lag = lag - floor(lag)
      let middle[0] = (lag - 0.25)*1e12/measured[index]
      let middle[1] = (vctrl_high - vctrl_low)*1e3
      let middle[2] = (level_high + level_low)/2
      if rising_first < from | quadrature_first < rising_first
        let failed = failed + 1
      end
    end
  else
    let failed = failed + 1
  end
  let w = w + 1
end
let crossing_first = -1
let crossing_last = -1
meas tran crossing_first when vdiff=0 cross=1 from=$&topstart to=$&stop
meas tran crossing_last when vdiff=0 cross=$&crossings from=$&topstart to=$&stop
if crossing_first > 0 & crossing_last > crossing_first
  meas tran vctrl_mean avg v(vctrl) from=$&crossing_first to=$&crossing_last
  let top[0] = periods/(crossing_last - crossing_first)
  let top[1] = vctrl_mean
else
  let failed = failed + 1
end
destroy

* TABLE AND LOCAL GAIN
* Each point moves from the VCTRL it reached to its nominal VCTRL along the local gain, found
* from the reached points. The local gain is then taken again at the nominal points, second
* order at the ends as well.
let band = 0
while band < 8
  let base = band*5
  let k = 0
  while k < 5
    let pivot = k
    if k = 0
      let pivot = 1
    end
    if k = 4
      let pivot = 3
    end
    let x0 = reached[base + pivot - 1]
    let x1 = reached[base + pivot]
    let x2 = reached[base + pivot + 1]
    let y0 = measured[base + pivot - 1]
    let y1 = measured[base + pivot]
    let y2 = measured[base + pivot + 1]
    let x = reached[base + k]
    * Slope at x of the parabola through the three points
    if x0 < x1 & x1 < x2 & y0 > 0 & y1 > 0 & y2 > 0
      let slope = y0*(2*x - x1 - x2)/((x0 - x1)*(x0 - x2)) + y1*(2*x - x0 - x2)/((x1 - x0)*(x1 - x2)) + y2*(2*x - x0 - x1)/((x2 - x0)*(x2 - x1))
      let table[base + k] = measured[base + k] + slope*(vtune[k] - x)
    else
      let failed = failed + 1
    end
    let k = k + 1
  end
  let spacing = vtune[1] - vtune[0]
  let gains[base] = (-3*table[base] + 4*table[base + 1] - table[base + 2])/(2*spacing)
  let gains[base + 1] = (table[base + 2] - table[base])/(2*spacing)
  let gains[base + 2] = (table[base + 3] - table[base + 1])/(2*spacing)
  let gains[base + 3] = (table[base + 4] - table[base + 2])/(2*spacing)
  let gains[base + 4] = (table[base + 2] - 4*table[base + 3] + 3*table[base + 4])/(2*spacing)
  let flow[band] = table[base]/1e9
  let fhigh[band] = table[base + 4]/1e9
  let band = band + 1
end
let top_ghz = (top[0] + gains[39]*(vtune[4] - top[1]))/1e9

* TEMPERATURE CASES
* VCTRL = 0.35 V stands for VREF. The band whose frequency there lies nearest 4 GHz at the
* corner's temperature, kept within 1 to 6 so that it has both neighbours, runs with them at
* -40 C and at 105 C, each with VFINE through five points.
let centre = 1
let distance = 1e12
let band = 1
while band < 7
  if abs(table[band*5 + 2] - target) < distance
    let distance = abs(table[band*5 + 2] - target)
    let centre = band
  end
  let band = band + 1
end
let temperatures = vector(2)
let temperatures[0] = -40
let temperatures[1] = 105
let case = 0
while case < 2
  let celsius = temperatures[case]
  option temp = $&celsius
  set finepoints = ( 0 0.1 )
  let first = centre - 1
  let level0 = (first % 2)*supply
  let level1 = (floor(first/2) % 2)*supply
  let level2 = floor(first/4)*supply
  set bit0points = ( 0 $&level0 )
  set bit1points = ( 0 $&level1 )
  set bit2points = ( 0 $&level2 )
  let now = 0
  let count = 0
  let last = 0
  let slot = 0
  while slot < 3
    let band = centre - 1 + slot
    let position = 0
    while position < 5
      let point = position
      if slot = 1
        let point = 4 - position
      end
      let settle = fine_settle
      let ramp = now + edge
      if count = 0
        let settle = start
      else
        if position = 0
          let settle = band_settle
          let before = band - 1
          let old0 = (before % 2)*supply
          let old1 = (floor(before/2) % 2)*supply
          let old2 = floor(before/4)*supply
          let new0 = (band % 2)*supply
          let new1 = (floor(band/2) % 2)*supply
          let new2 = floor(band/4)*supply
          set bit0points = ( $bit0points $&now $&old0 $&ramp $&new0 )
          set bit1points = ( $bit1points $&now $&old1 $&ramp $&new1 )
          set bit2points = ( $bit2points $&now $&old2 $&ramp $&new2 )
        else
          let old = vfine[last]
          let new = vfine[point]
          set finepoints = ( $finepoints $&now $&old $&ramp $&new )
        end
      end
      let wstart[count] = now + settle
      let wband[count] = slot
      let wpoint[count] = point
      let now = now + settle + window
      let last = point
      let count = count + 1
      let position = position + 1
    end
    let slot = slot + 1
  end
  alter @vtune[pwl] = [ 0 $&vref 1n $&vref ]
  alter @vfine[pwl] = [ $finepoints ]
  alter @vband0[pwl] = [ $bit0points ]
  alter @vband1[pwl] = [ $bit1points ]
  alter @vband2[pwl] = [ $bit2points ]
  tran 2p $&now 0 4p
  let vdiff = v(c0p) - v(c0n)
  let w = 0
  while w < 15
    let from = wstart[w]
    let until = from + window
    let crossing_first = -1
    let crossing_last = -1
    meas tran crossing_first when vdiff=0 cross=1 from=$&from to=$&until
    meas tran crossing_last when vdiff=0 cross=$&crossings from=$&from to=$&until
    if crossing_first > 0 & crossing_last > crossing_first
      let index = case*15 + wband[w]*5 + wpoint[w]
      let scan[index] = periods/(crossing_last - crossing_first)
    else
      let fine_failed = fine_failed + 1
    end
    let w = w + 1
  end
  destroy
  let case = case + 1
end

* VFINE NEEDED
* At each temperature end the band nearest 4 GHz at VREF is picked among the three. The
* target lies half a band step above and below that band's frequency at VREF, the step being
* the one to the neighbour on that side, or on the other side where the scan ends. VFINE is
* the root of the parabola through the three points nearest the target, at the same
* temperature and at the other end. An inverse parabola missed by 50 mV near the top of the
* range, where the fine varactor's capacitance levels off. Past either end of the range the
* end slope carries it on, and a level end puts it at 1 V or -0.3 V.
let spacing = vfine[1] - vfine[0]
let needed_low = 1
let needed_high = 0
let picks = vector(2)
let case = 0
while case < 2
  let pick = 0
  let distance = 1e12
  let slot = 0
  while slot < 3
    if abs(scan[case*15 + slot*5 + 2] - target) < distance
      let distance = abs(scan[case*15 + slot*5 + 2] - target)
      let pick = slot
    end
    let slot = slot + 1
  end
  let picks[case] = centre - 1 + pick
  let reference = scan[case*15 + pick*5 + 2]
  * A pick at the end of the scan, with a band outside it that could lie nearer, is not a case
  * that the scan can judge.
  if (pick = 0 & centre > 1) | (pick = 2 & centre < 6)
    let inner = scan[case*15 + 5 + 2]
    if distance > abs(reference - inner)/2
      let fine_failed = fine_failed + 1
    end
  end
  let side = -1
  while side < 2
    let neighbour = pick + side
    if neighbour < 0 | neighbour > 2
      let neighbour = pick - side
    end
    let goal = reference + side*abs(scan[case*15 + neighbour*5 + 2] - reference)/2
    let other = 0
    while other < 2
      let base = ((case + other) % 2)*15 + pick*5
      if goal > scan[base + 4]
        let volts = 1
        if scan[base + 4] > scan[base + 3]
          let volts = vfine[4] + (goal - scan[base + 4])*spacing/(scan[base + 4] - scan[base + 3])
        end
      else
        if goal < scan[base]
          let volts = -0.3
          if scan[base + 1] > scan[base]
            let volts = vfine[0] - (scan[base] - goal)*spacing/(scan[base + 1] - scan[base])
          end
        else
          let k = 1
          while k < 3 & goal > (scan[base + k] + scan[base + k + 1])/2
            let k = k + 1
          end
          let f0 = scan[base + k - 1]
          let f1 = scan[base + k]
          let f2 = scan[base + k + 1]
          let slope = (f2 - f0)/(2*spacing)
          let curve = (f2 - 2*f1 + f0)/(2*spacing*spacing)
          let rest = f1 - goal
          let discriminant = slope*slope - 4*curve*rest
          let volts = 1
          if discriminant >= 0 & slope > 0
            let volts = vfine[k] - 2*rest/(slope + sqrt(discriminant))
          end
        end
      end
      if volts < needed_low
        let needed_low = volts
      end
      if volts > needed_high
        let needed_high = volts
      end
      let other = other + 1
    end
    let side = side + 2
  end
  let case = case + 1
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
  let pct = -100
  if spacing > 0
    let pct = 100*overlap/spacing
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

* The ring's highest frequency is band 7 at VCTRL 0.50 V and VFINE 0.60 V.
let max_ghz = vecmax(fhigh)
if top_ghz > max_ghz
  let max_ghz = top_ghz
end
let gain_ghz_per_v = (fhigh[4] - flow[4])/(vtune[4] - vtune[0])
let gain_ratio_max = 0
let band = 0
while band < 8
  let least = 1e15
  let most = 0
  let k = 0
  while k < 5
    if gains[band*5 + k] < least
      let least = gains[band*5 + k]
    end
    if gains[band*5 + k] > most
      let most = gains[band*5 + k]
    end
    let k = k + 1
  end
  let ratio = 100
  if least > 0
    let ratio = most/least
  end
  if ratio > gain_ratio_max
    let gain_ratio_max = ratio
  end
  let band = band + 1
end
let gain_min_ghz_per_v = vecmin(gains)/1e9
let gain_max_ghz_per_v = vecmax(gains)/1e9

* Fine gain over the middle of VFINE's range, and the drift at VREF from -40 C to 105 C
let fine_gain_low_ghz_per_v = 1e3
let fine_gain_high_ghz_per_v = 0
let drift_max_mhz = 0
let slot = 0
while slot < 3
  let case = 0
  while case < 2
    let base = case*15 + slot*5
    let slope = (scan[base + 3] - scan[base + 1])/(vfine[3] - vfine[1])/1e9
    if slope < fine_gain_low_ghz_per_v
      let fine_gain_low_ghz_per_v = slope
    end
    if slope > fine_gain_high_ghz_per_v
      let fine_gain_high_ghz_per_v = slope
    end
    let case = case + 1
  end
  let drift = abs(scan[slot*5 + 2] - scan[15 + slot*5 + 2])/1e6
  if drift > drift_max_mhz
    let drift_max_mhz = drift
  end
  let slot = slot + 1
end
let fine_needed_low_v = needed_low
let fine_needed_high_v = needed_high
let fine_use_pct = 100*abs(needed_high - 0.35)/0.25
if abs(needed_low - 0.35) > abs(needed_high - 0.35)
  let fine_use_pct = 100*abs(needed_low - 0.35)/0.25
end
let fine_band_cold = picks[0]
let fine_band_hot = picks[1]
let swing_min_v = swing
let cases_failed = failed + fine_failed
let ring_current_ma = currents[0]
let vctrl_current_na = currents[1]
let vfine_current_na_350 = currents[2]
let vfine_current_na_100 = currents[3]
let vfine_current_na_600 = currents[4]
let quadrature_error_ps = middle[0]
let vctrl_ripple_mv = middle[1]
let common_mode_v = middle[2]

* PRINTS
* A window without its crossings, or a band whose points fit no parabola, withholds every figure
* that it feeds, so that its row fails for want of a figure rather than pass on a zero. The
* fine figures also rest on the band sweep, which picks their bands.
echo "cases_failed = $&cases_failed"
echo "ring_current_ma = $&ring_current_ma"
echo "vctrl_current_na = $&vctrl_current_na"
echo "vfine_current_na_100 = $&vfine_current_na_100"
echo "vfine_current_na_350 = $&vfine_current_na_350"
echo "vfine_current_na_600 = $&vfine_current_na_600"
if failed = 0
  echo "covered_low_ghz = $&covered_low_ghz"
  echo "covered_high_ghz = $&covered_high_ghz"
  echo "overlap_min_pct = $&overlap_min_pct"
  echo "step_max_ghz = $&step_max_ghz"
  echo "max_ghz = $&max_ghz"
  echo "gain_ghz_per_v = $&gain_ghz_per_v"
  echo "gain_ratio_max = $&gain_ratio_max"
  echo "gain_min_ghz_per_v = $&gain_min_ghz_per_v"
  echo "gain_max_ghz_per_v = $&gain_max_ghz_per_v"
  echo "swing_min_v = $&swing_min_v"
  echo "quadrature_error_ps = $&quadrature_error_ps"
  echo "vctrl_ripple_mv = $&vctrl_ripple_mv"
  echo "common_mode_v = $&common_mode_v"
  let band = 0
  while band < 8
    let low = flow[band]
    let high = fhigh[band]
    echo "band{$&band}_low_ghz = $&low"
    echo "band{$&band}_high_ghz = $&high"
    let k = 0
    while k < 5
      let millivolts = floor(vtune[k]*1000 + 0.5)
      let slope = gains[band*5 + k]/1e9
      echo "band{$&band}_gain{$&millivolts}_ghz_per_v = $&slope"
      let k = k + 1
    end
    let band = band + 1
  end
else
  echo "band sweep failed in $&failed cases, its figures withheld"
end
if failed + fine_failed = 0
  echo "fine_gain_low_ghz_per_v = $&fine_gain_low_ghz_per_v"
  echo "fine_gain_high_ghz_per_v = $&fine_gain_high_ghz_per_v"
  echo "drift_max_mhz = $&drift_max_mhz"
  echo "fine_band_cold = $&fine_band_cold"
  echo "fine_band_hot = $&fine_band_hot"
  echo "fine_needed_low_v = $&fine_needed_low_v"
  echo "fine_needed_high_v = $&fine_needed_high_v"
  echo "fine_use_pct = $&fine_use_pct"
else
  echo "fine scan failed in $&cases_failed cases, its figures withheld"
end
.endc
.end
