gm stage bench: charge per transition, trim, ratio about VREF, CAL balance and imbalance, HOLD leakage, FLL pump
* OUT is held by VOUT, so i(VOUT) is the current that the stage pushes into the loop filter.
* E and F are CML pulse trains through 1 kohm, one pulse a path every 4 UI (every transition),
* ERRk 1.5 UI wide and REFk 1.0 UI wide ending together, paths one UI apart as at lock.
* TRIM steps through codes 0 to 7 in one run, one code every two ring periods: the first
* period settles and the second is integrated.
* The ratio's spread about VREF is read at 0.30, 0.35 and 0.40 V and at every code. The CAL
* imbalance is read at the operating point, with path 3 steered on in PD and in CAL.

.param ui=62.5p edge=15p period=250p start=50p
.param eon=1 fon=1 vout=0.35 mode0=0 mode1=0 fup=0 fdn=0
.param e3static=0 f3static=0 c90static=0 trim0=0 trim1=0 trim2=0 hold1=1 ringon=1 sweep=1
.param slot=500p first=500p
.param errlow={vdd-0.3} errhigh={vdd-0.3+0.3*eon} reflow={vdd-0.3} refhigh={vdd-0.3+0.3*fon}
.param errnlow={vdd-0.3*eon} refnlow={vdd-0.3*fon}

* SUPPLY AND BIAS
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
I1 VDDB IREF 20u
Xb IREF VBN VREF VDDB 0 rx_bias
VOUT OUT 0 {vout}

* ERR PULSES
VE0P SE0P 0 PWL(0 {errlow} {edge} {errhigh} {1.5*ui} {errhigh} {1.5*ui+edge} {errlow} {period} {errlow}) r=0 td={start}
VE0N SE0N 0 PWL(0 {vdd} {edge} {errnlow} {1.5*ui} {errnlow} {1.5*ui+edge} {vdd} {period} {vdd}) r=0 td={start}
VE1P SE1P 0 PWL(0 {errlow} {edge} {errhigh} {1.5*ui} {errhigh} {1.5*ui+edge} {errlow} {period} {errlow}) r=0 td={start+ui}
VE1N SE1N 0 PWL(0 {vdd} {edge} {errnlow} {1.5*ui} {errnlow} {1.5*ui+edge} {vdd} {period} {vdd}) r=0 td={start+ui}
VE2P SE2P 0 PWL(0 {errlow} {edge} {errhigh} {1.5*ui} {errhigh} {1.5*ui+edge} {errlow} {period} {errlow}) r=0 td={start+2*ui}
VE2N SE2N 0 PWL(0 {vdd} {edge} {errnlow} {1.5*ui} {errnlow} {1.5*ui+edge} {vdd} {period} {vdd}) r=0 td={start+2*ui}
VE3P SE3P 0 PWL(0 {errlow+0.3*e3static} {edge} {errhigh+0.3*e3static} {1.5*ui} {errhigh+0.3*e3static} {1.5*ui+edge} {errlow+0.3*e3static} {period} {errlow+0.3*e3static}) r=0 td={start+3*ui}
VE3N SE3N 0 PWL(0 {vdd-0.3*e3static} {edge} {errnlow-0.3*e3static} {1.5*ui} {errnlow-0.3*e3static} {1.5*ui+edge} {vdd-0.3*e3static} {period} {vdd-0.3*e3static}) r=0 td={start+3*ui}
RE0P SE0P E0P 1k
RE0N SE0N E0N 1k
RE1P SE1P E1P 1k
RE1N SE1N E1N 1k
RE2P SE2P E2P 1k
RE2N SE2N E2N 1k
RE3P SE3P E3P 1k
RE3N SE3N E3N 1k

* REF PULSES
VF0P SF0P 0 PWL(0 {reflow} {edge} {refhigh} {ui} {refhigh} {ui+edge} {reflow} {period} {reflow}) r=0 td={start+0.5*ui}
VF0N SF0N 0 PWL(0 {vdd} {edge} {refnlow} {ui} {refnlow} {ui+edge} {vdd} {period} {vdd}) r=0 td={start+0.5*ui}
VF1P SF1P 0 PWL(0 {reflow} {edge} {refhigh} {ui} {refhigh} {ui+edge} {reflow} {period} {reflow}) r=0 td={start+1.5*ui}
VF1N SF1N 0 PWL(0 {vdd} {edge} {refnlow} {ui} {refnlow} {ui+edge} {vdd} {period} {vdd}) r=0 td={start+1.5*ui}
VF2P SF2P 0 PWL(0 {reflow} {edge} {refhigh} {ui} {refhigh} {ui+edge} {reflow} {period} {reflow}) r=0 td={start+2.5*ui}
VF2N SF2N 0 PWL(0 {vdd} {edge} {refnlow} {ui} {refnlow} {ui+edge} {vdd} {period} {vdd}) r=0 td={start+2.5*ui}
VF3P SF3P 0 PWL(0 {reflow+0.3*f3static} {edge} {refhigh+0.3*f3static} {ui} {refhigh+0.3*f3static} {ui+edge} {reflow+0.3*f3static} {period} {reflow+0.3*f3static}) r=0 td={start+3.5*ui}
VF3N SF3N 0 PWL(0 {vdd-0.3*f3static} {edge} {refnlow-0.3*f3static} {ui} {refnlow-0.3*f3static} {ui+edge} {vdd-0.3*f3static} {period} {vdd-0.3*f3static}) r=0 td={start+3.5*ui}
RF0P SF0P F0P 1k
RF0N SF0N F0N 1k
RF1P SF1P F1P 1k
RF1N SF1N F1N 1k
RF2P SF2P F2P 1k
RF2N SF2N F2N 1k
RF3P SF3P F3P 1k
RF3N SF3N F3N 1k

* RING PHASES
* The ring's 45 degree phases at 4 GHz, CML levels, half a UI apart. With ringon at 0 they
* rest low, and c90static holds CK90 high.
VC0P SC0P 0 PWL(0 {vdd-0.3} {edge} {vdd-0.3+0.3*ringon} {2*ui} {vdd-0.3+0.3*ringon} {2*ui+edge} {vdd-0.3} {period} {vdd-0.3}) r=0 td={start}
VC0N SC0N 0 PWL(0 {vdd} {edge} {vdd-0.3*ringon} {2*ui} {vdd-0.3*ringon} {2*ui+edge} {vdd} {period} {vdd}) r=0 td={start}
VC45P SC45P 0 PWL(0 {vdd-0.3} {edge} {vdd-0.3+0.3*ringon} {2*ui} {vdd-0.3+0.3*ringon} {2*ui+edge} {vdd-0.3} {period} {vdd-0.3}) r=0 td={start+0.5*ui}
VC45N SC45N 0 PWL(0 {vdd} {edge} {vdd-0.3*ringon} {2*ui} {vdd-0.3*ringon} {2*ui+edge} {vdd} {period} {vdd}) r=0 td={start+0.5*ui}
VC90P SC90P 0 PWL(0 {vdd-0.3+0.3*c90static} {edge} {vdd-0.3+0.3*ringon+0.3*c90static} {2*ui} {vdd-0.3+0.3*ringon+0.3*c90static} {2*ui+edge} {vdd-0.3+0.3*c90static} {period} {vdd-0.3+0.3*c90static}) r=0 td={start+ui}
VC90N SC90N 0 PWL(0 {vdd-0.3*c90static} {edge} {vdd-0.3*ringon-0.3*c90static} {2*ui} {vdd-0.3*ringon-0.3*c90static} {2*ui+edge} {vdd-0.3*c90static} {period} {vdd-0.3*c90static}) r=0 td={start+ui}
VC135P SC135P 0 PWL(0 {vdd-0.3} {edge} {vdd-0.3+0.3*ringon} {2*ui} {vdd-0.3+0.3*ringon} {2*ui+edge} {vdd-0.3} {period} {vdd-0.3}) r=0 td={start+1.5*ui}
VC135N SC135N 0 PWL(0 {vdd} {edge} {vdd-0.3*ringon} {2*ui} {vdd-0.3*ringon} {2*ui+edge} {vdd} {period} {vdd}) r=0 td={start+1.5*ui}
RC0P SC0P C0P 1k
RC0N SC0N C0N 1k
RC45P SC45P C45P 1k
RC45N SC45N C45N 1k
RC90P SC90P C90P 1k
RC90N SC90N C90N 1k
RC135P SC135P C135P 1k
RC135N SC135N C135N 1k

* CONTROL INPUTS
* The dc values serve the operating points alone, and equal each waveform's start by default.
VM0 MODE0 0 {vdd*mode0}
* With hold1 at 0, MODE1 rises after the start, so that a transient in CAL begins from the
* enables' reset. A dc value would set the transient's operating point in CAL.
VM1 MODE1 0 PWL(0 {vdd*mode1*hold1} 20p {vdd*mode1*hold1} 35p {vdd*mode1})
VT0 TRIM0 0 dc {vdd*trim0} PWL(0 {vdd*trim0*(1-sweep)} {first+slot} {vdd*trim0*(1-sweep)} {first+slot+edge} {vdd*(sweep+trim0*(1-sweep))} {first+2*slot} {vdd*(sweep+trim0*(1-sweep))} {first+2*slot+edge} {vdd*trim0*(1-sweep)}
+ {first+3*slot} {vdd*trim0*(1-sweep)} {first+3*slot+edge} {vdd*(sweep+trim0*(1-sweep))} {first+4*slot} {vdd*(sweep+trim0*(1-sweep))} {first+4*slot+edge} {vdd*trim0*(1-sweep)}
+ {first+5*slot} {vdd*trim0*(1-sweep)} {first+5*slot+edge} {vdd*(sweep+trim0*(1-sweep))} {first+6*slot} {vdd*(sweep+trim0*(1-sweep))} {first+6*slot+edge} {vdd*trim0*(1-sweep)}
+ {first+7*slot} {vdd*trim0*(1-sweep)} {first+7*slot+edge} {vdd*(sweep+trim0*(1-sweep))})
VT1 TRIM1 0 dc {vdd*trim1} PWL(0 {vdd*trim1*(1-sweep)} {first+2*slot} {vdd*trim1*(1-sweep)} {first+2*slot+edge} {vdd*(sweep+trim1*(1-sweep))} {first+4*slot} {vdd*(sweep+trim1*(1-sweep))} {first+4*slot+edge} {vdd*trim1*(1-sweep)}
+ {first+6*slot} {vdd*trim1*(1-sweep)} {first+6*slot+edge} {vdd*(sweep+trim1*(1-sweep))})
VT2 TRIM2 0 dc {vdd*trim2} PWL(0 {vdd*trim2*(1-sweep)} {first+4*slot} {vdd*trim2*(1-sweep)} {first+4*slot+edge} {vdd*(sweep+trim2*(1-sweep))})
VFUP FUP 0 {vdd*fup}
VFDN FDN 0 {vdd*fdn}

X1 E0P E0N E1P E1N E2P E2N E3P E3N F0P F0N F1P F1N F2P F2N F3P F3N
+ C0P C0N C45P C45N C90P C90N C135P C135N MODE0 MODE1 TRIM0 TRIM1 TRIM2 FUP FDN
+ OUT VBN VDD 0 rx_gm_stage

* Each tran's step sets its step limit: a maxstep option left the step where tran put it. A 2 ps
* step with KLU gives every figure within 0.1 of a percentage point of a 1 ps step at under half
* the CPU time. Pivot at 0.2: at the default, KLU lost the CAL imbalance operating points at ff_cold.
.options klu method=trap pivrel=0.2

.control
* Code c is held from first + c * slot, code 0 from the start, and is integrated over the
* last ring period of its slot.
let period = 250p
let tsweep = 500p + 8 * 500p + 1p
let tshort = 50p + 5 * period + 1p
let pulses = 4
* Fail on a charge under a quarter of the 3.75 fC that 60 uA moves in one UI. Each charge is
* set to zero before its measure, so that a failed measure reads as no charge.
let least = 1
let failures = 0

* PD MODE
* Pull alone at each OUT, then push alone through the codes. Only OUT about VREF runs here:
* the trim bench reads 0.20 and 0.50 V at each seed's code.
set pdmismatch = ( )
set mismatch300 = ( )
set mismatch400 = ( )
foreach vo 300 350 400
  let volts = $vo / 1000
  alterparam vout = $&volts
  alterparam eon = 0
  alterparam fon = 1
  reset
  tran 2p $&tshort
  let tto = 50p + 5 * period
  let tfrom = tto - period
  let qpull = 0
  meas tran qpull integ i(vout) from=$&tfrom to=$&tto
  let pullfc = -qpull / pulses * 1e15
  if pullfc < least
    echo Error: the pull moves $&pullfc fC a pulse at OUT = $vo mV
    let failures = failures + 1
    continue
  end
  set pull = $&pullfc
  echo pull_fc_out{$vo} = $pull
  alterparam eon = 1
  alterparam fon = 0
  reset
  tran 2p $&tsweep
  foreach code 0 1 2 3 4 5 6 7
    let tto = 1000p + $code * 500p
    let tfrom = tto - period
    let qpush = 0
    meas tran qpush integ i(vout) from=$&tfrom to=$&tto
    let pushfc = qpush / pulses * 1e15
    if pushfc < least
      echo Error: the push moves $&pushfc fC a pulse at OUT = $vo mV and code $code
      let failures = failures + 1
    end
    let netfc = pushfc - $pull
    let mismatch = (pushfc / $pull - 1) * 100
    echo push_fc_out{$vo}_code{$code} = $&pushfc
    echo net_fc_out{$vo}_code{$code} = $&netfc
    echo mismatch_pct_out{$vo}_code{$code} = $&mismatch
    if $vo = 300
      set mismatch300 = ( $mismatch300 $&mismatch )
    end
    if $vo = 350
      set pull350 = $pull
      set pdmismatch = ( $pdmismatch $&mismatch )
    end
    if $vo = 400
      set mismatch400 = ( $mismatch400 $&mismatch )
    end
  end
end

* RATIO ABOUT VREF
* Max minus min of the mismatch over OUT = 0.30, 0.35 and 0.40 V at each code, and the worst code.
if failures > 0
  echo ratio_spread_pct = failed
else
  foreach code 0 1 2 3 4 5 6 7
    let index = $code + 1
    let low = $mismatch300[$&index]
    let middle = $pdmismatch[$&index]
    let high = $mismatch400[$&index]
    let top = low
    let bottom = low
    if middle > top
      let top = middle
    end
    if high > top
      let top = high
    end
    if middle < bottom
      let bottom = middle
    end
    if high < bottom
      let bottom = high
    end
    let spread = top - bottom
    echo ratio_spread_pct_code{$code} = $&spread
    if $code = 0
      let spreadworst = spread
    end
    if spread > spreadworst
      let spreadworst = spread
    end
  end
  echo ratio_spread_pct = $&spreadworst
end

* PD MODE, BOTH TOGETHER
* Both trains at OUT = 0.35 V, with the supply current of the stage alone.
alterparam vout = 0.35
alterparam eon = 1
alterparam fon = 1
reset
tran 2p $&tsweep
foreach code 3 4
  let tto = 1000p + $code * 500p
  let tfrom = tto - period
  unlet qboth
  meas tran qboth integ i(vout) from=$&tfrom to=$&tto
  let bothfc = qboth / pulses * 1e15
  echo net_fc_both_out350_code{$code} = $&bothfc
end
unlet istage
meas tran istage avg i(vdd) from=1000p to=4500p
let stageua = -istage * 1e6
echo supply_ua_pd = $&stageua

* CAL MODE
* Pulses come from the ring phases alone, and the ERR and REF trains must be ignored.
* A matched stage moves no charge, so each code is read against the PD mismatch at that code.
* The error figures include the half-step imbalance that the stage adds in CAL. Each path
* pulses every other period, so each code holds three periods and the last two are integrated.
alterparam mode0 = 0
alterparam mode1 = 1
alterparam slot = 750p
alterparam hold1 = 0
reset
let tsweepcal = 500p + 8 * 750p + 1p
tran 2p $&tsweepcal
foreach code 0 1 2 3 4 5 6 7
  let tto = 500p + ($code + 1) * 750p
  let tfrom = tto - 2 * period
  unlet qcal
  meas tran qcal integ i(vout) from=$&tfrom to=$&tto
  let calfc = qcal / pulses * 1e15
  let calpct = calfc / $pull350 * 100
  let index = $code + 1
  let calerror = calpct - $pdmismatch[$&index]
  echo cal_net_fc_code{$code} = $&calfc
  echo cal_mismatch_pct_code{$code} = $&calpct
  echo cal_error_pct_code{$code} = $&calerror
end
unlet ical
meas tran ical avg i(vdd) from=1250p to=6500p
let calua = -ical * 1e6
echo supply_ua_cal = $&calua
alterparam slot = 500p
alterparam hold1 = 1

* CAL IMBALANCE
* Push and pull currents of path 3 held on, in PD and in CAL, at code 4 and OUT = 0.35 V.
* With the ring phases all low CAL steers ERR3 and REF3 on, and with CK90 high REF3 alone, so
* their difference is ERR3's push. PD push is likewise read against all paths off, because the
* off REF pairs leak into the pull mirror (0.7 uA at ss_hot). The change of the push to pull
* ratio from PD to CAL is given in the units of the mismatch figures and in trim steps.
* Each reading is a transient from PD with every input static, because an operating point in
* CAL may leave an enable flop in either state. Without clock edges the flops keep their reset,
* which leaves path 3 enabled. Path 3 already conducts in PD before each CAL reading, so that
* the switch to CAL does not step the mirrors' current. REF3 alone still settles slowly after
* its CAL gate starts, within 0.3% at 5 ns at tt, so the CAL readings run 5 ns.
alterparam vout = 0.35
alterparam eon = 0
alterparam fon = 0
alterparam ringon = 0
alterparam sweep = 0
alterparam hold1 = 0
alterparam trim0 = 0
alterparam trim1 = 0
alterparam trim2 = 1
* Fail on a push or a pull under 1 uA, a fortieth of the stage's. Keep the limit and the count
* in the constant plot, which every transient's plot can read.
setplot const
let weakest = 1u
let imbalancefailures = 0
alterparam mode0 = 0
alterparam mode1 = 0
alterparam e3static = 0
alterparam f3static = 0
alterparam c90static = 0
reset
tran 2p 700p
unlet idle
meas tran idle avg i(vout) from=600p to=700p
set idle = $&idle
alterparam e3static = 1
reset
tran 2p 700p
unlet reading
meas tran reading avg i(vout) from=600p to=700p
let value = reading - $idle
if value < weakest
  echo Error: ERR3 pushes $&value A in PD
  let imbalancefailures = imbalancefailures + 1
end
set push = $&value
alterparam e3static = 0
alterparam f3static = 1
reset
tran 2p 700p
unlet reading
meas tran reading avg i(vout) from=600p to=700p
if reading - $idle > -weakest
  echo Error: REF3 pulls no current in PD
  let imbalancefailures = imbalancefailures + 1
  let reading = -1
end
let value = -$push / reading
set ratiopd = $&value
alterparam e3static = 1
alterparam mode1 = 1
reset
tran 2p 5000p
unlet reading
meas tran reading avg i(vout) from=4900p to=5000p
set both = $&reading
alterparam e3static = 0
alterparam c90static = 1
reset
tran 2p 5000p
unlet reading
meas tran reading avg i(vout) from=4900p to=5000p
if reading - $idle > -weakest
  echo Error: REF3 pulls no current in CAL
  let imbalancefailures = imbalancefailures + 1
  let reading = -1
end
if $both - reading < weakest
  echo Error: ERR3 pushes no current in CAL
  let imbalancefailures = imbalancefailures + 1
end
let value = ($both - reading) / -reading
set ratiocal = $&value
alterparam eon = 1
alterparam fon = 1
alterparam ringon = 1
alterparam sweep = 1
alterparam hold1 = 1
alterparam f3static = 0
alterparam c90static = 0
alterparam trim2 = 0
let imbalance = ($ratiocal / $ratiopd - 1) * (100 + $pdmismatch[5])
let step = ($pdmismatch[6] - $pdmismatch[4]) / 2
let steps = imbalance / step
if imbalancefailures > 0
  echo cal_imbalance_pct = failed
  echo cal_imbalance_steps = failed
else
  echo cal_imbalance_pct = $&imbalance
  echo cal_imbalance_steps = $&steps
end

* HOLD MODE
* Operating point. The pair gates are switched low outside PD and CAL, so the input levels
* do not matter here.
alterparam mode0 = 1
alterparam mode1 = 1
foreach vo 200 350 500
  let volts = $vo / 1000
  alterparam vout = $&volts
  reset
  op
  let leak = i(vout) * 1e9
  echo hold_leak_na_out{$vo} = $&leak
end
let iholdua = -i(vdd) * 1e6
echo supply_ua_hold = $&iholdua

* FLL MODE
* Pump currents at OUT = 0.35 V, and the leakage with neither FUP nor FDN. At pivrel 0.2 KLU
* lost the operating point with FDN at ff_cold, and 0.05 finds it.
alterparam mode0 = 1
alterparam mode1 = 0
alterparam vout = 0.35
alterparam fup = 1
alterparam fdn = 0
reset
option pivrel=0.05
op
let fllup = i(vout) * 1e6
echo fll_up_ua = $&fllup
alterparam fup = 0
alterparam fdn = 1
reset
option pivrel=0.05
op
let flldown = -i(vout) * 1e6
echo fll_down_ua = $&flldown
alterparam fdn = 0
reset
option pivrel=0.05
op
let fllidle = i(vout) * 1e9
echo fll_idle_na = $&fllidle
.endc

.end
