centring pump bench: step against VFINE and pulse width, up and down asymmetry, reset settling
* The ring's fine varactors load VFINE with an ideal 0.2 pF, their junctions included.

.param start=0.35 short=1.1n long=2.5n edge=20p
.param upfirst=2n downfirst=6n uplast=10n downlast=15n
.param reset=0 resetrise=1n

* SUPPLY AND BIAS
* The pump has its own supply source so that its current can be read alone.
VDD VDD 0 {vdd}
VDDX VDDX 0 {vdd}
I1 VDDX IREF 20u
Xbias IREF VBN VREF VDDX 0 rx_bias
VHALF HALF 0 {vdd/2}

* DRIVERS
* Each control comes from a PWL source through two inverters, as from a logic flop, and
* carries 2 fF of wire.
VUP UPSOURCE 0 PWL(0 0 {upfirst} 0 {upfirst+edge} {vdd} {upfirst+short} {vdd} {upfirst+short+edge} 0
+ {uplast} 0 {uplast+edge} {vdd} {uplast+long} {vdd} {uplast+long+edge} 0)
VDN DOWNSOURCE 0 PWL(0 0 {downfirst} 0 {downfirst+edge} {vdd} {downfirst+short} {vdd} {downfirst+short+edge} 0
+ {downlast} 0 {downlast+edge} {vdd} {downlast+long} {vdd} {downlast+long+edge} 0)
VRST RESETSOURCE 0 PWL(0 0 {resetrise} 0 {resetrise+edge} {vdd*reset})
NUP1 UPMIDDLE UPSOURCE VDDX VDDX pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
NUP2 UPMIDDLE UPSOURCE 0 0 nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
NUP3 CUP UPMIDDLE VDDX VDDX pmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
NUP4 CUP UPMIDDLE 0 0 nmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
NDN1 DOWNMIDDLE DOWNSOURCE VDDX VDDX pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
NDN2 DOWNMIDDLE DOWNSOURCE 0 0 nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
NDN3 CDN DOWNMIDDLE VDDX VDDX pmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
NDN4 CDN DOWNMIDDLE 0 0 nmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
NRST1 RESETMIDDLE RESETSOURCE VDDX VDDX pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
NRST2 RESETMIDDLE RESETSOURCE 0 0 nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}
NRST3 CRST RESETMIDDLE VDDX VDDX pmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
NRST4 CRST RESETMIDDLE 0 0 nmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}
CUP CUP 0 {2f*cscale}
CDN CDN 0 {2f*cscale}
CRST CRST 0 {2f*cscale}

* PUMP AND LOAD
X1 CUP CDN CRST VFINE VREF VBN VDD 0 rx_centring
CRING VFINE 0 {0.2p*cscale}
.ic v(VFINE)={start}

.control
set num_threads=1
let steps = vector(12)*0
let slot = 0
let failed = 0

* STEPS
* Up and down steps of 1.1 ns, then of 2.5 ns, from each start. Each step is read 0.1 ns
* before the next pulse. A step is a few parts in 1e4 of VFINE, yet the default tolerances
* give the same steps within 0.1 uV as reltol = 1e-5. A step counts positive when it moves
* VFINE the way that its pulse commands, up for CUP and down for CDN.
foreach volts 100 350 600
  let level = $volts / 1000
  alterparam start = $&level
  alterparam reset = 0
  reset
  tran 5p 20n
  * Preset each read below any VFINE, since a failed measure keeps its old value
  let s0 = -1
  let s1 = -1
  let s2 = -1
  let s3 = -1
  let s4 = -1
  meas tran s0 find v(vfine) at=1.9n
  meas tran s1 find v(vfine) at=5.9n
  meas tran s2 find v(vfine) at=9.9n
  meas tran s3 find v(vfine) at=14.9n
  meas tran s4 find v(vfine) at=19.9n
  if s0 > 0 & s1 > 0 & s2 > 0 & s3 > 0 & s4 > 0
    let upshort = 1000 * (s1 - s0)
    let downshort = 1000 * (s1 - s2)
    let uplong = 1000 * (s3 - s2)
    let downlong = 1000 * (s3 - s4)
    let asymmetryshort = 200 * (upshort - downshort) / (upshort + downshort)
    let asymmetrylong = 200 * (uplong - downlong) / (uplong + downlong)
    echo up_mv_{$volts}_short = $&upshort
    echo down_mv_{$volts}_short = $&downshort
    echo up_mv_{$volts}_long = $&uplong
    echo down_mv_{$volts}_long = $&downlong
    echo asymmetry_pct_{$volts}_short = $&asymmetryshort
    echo asymmetry_pct_{$volts}_long = $&asymmetrylong
    let steps[slot] = upshort
    let steps[slot + 1] = downshort
    let steps[slot + 2] = uplong
    let steps[slot + 3] = downlong
  else
    let failed = failed + 1
  end
  let slot = slot + 4
  if $volts = 350
    * Pulse widths at the pump's pins, and its idle supply current
    let upcross = v(cup) - v(half)
    let widthshort = -1
    let widthlong = -1
    let supply = 1
    meas tran widthshort trig upcross val=0 rise=1 targ upcross val=0 fall=1
    meas tran widthlong trig upcross val=0 rise=2 targ upcross val=0 fall=2
    meas tran supply avg i(vdd) from=0.5n to=1.9n
    if widthshort > 0 & widthlong > 0 & supply < 1
      let shortns = widthshort * 1e9
      let longns = widthlong * 1e9
      let supplyua = -supply * 1e6
      echo width_ns_short = $&shortns
      echo width_ns_long = $&longns
      echo supply_ua = $&supplyua
    else
      echo "pulse widths or supply current not measured"
    end
  end
end

* The row takes the largest step in magnitude, so that a pump wired backwards reads its real
* size, and the sign is a figure of its own, -1 when any step moves VFINE the other way.
if failed = 0
  let step_max_mv = vecmax(abs(steps))
  let step_min_mv = vecmin(abs(steps))
  let step_sign = 1
  if vecmin(steps) <= 0
    let step_sign = -1
  end
  echo step_max_mv = $&step_max_mv
  echo step_min_mv = $&step_min_mv
  echo step_sign = $&step_sign
else
  echo "steps not read at $&failed starts, no step figures"
end

* RESET
* From each end of the range, CRST rises at 1 ns and stays high. VFINE has settled within
* 1 mV of VREF, and the offset is read at 8.2 us, where RESET's 4096 WCLK end at 4 GHz. At ss,
* -40 C and slow passives the reset from 0.60 V needs more than 6 us.
foreach volts 100 600
  let level = $volts / 1000
  alterparam start = $&level
  alterparam reset = 1
  reset
  tran 1n 8.2u
  let offset = v(vfine) - v(vref)
  let settled = -1
  let held = 1
  if $volts = 100
    meas tran settled when offset = -1m rise=1
  else
    meas tran settled when offset = 1m fall=1
  end
  meas tran held find offset at=8.2u
  if settled > 1n & abs(held) < 1
    let settleus = (settled - 1n) * 1e6
    let heldmv = held * 1000
    echo reset_settle_us_{$volts} = $&settleus
    echo reset_offset_mv_{$volts} = $&heldmv
  else
    echo "reset from $volts mV not measured"
  end
end
.endc
