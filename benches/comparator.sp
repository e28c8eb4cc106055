comparator decisions at +2 mV and -2 mV on the loop filter capacitor
* SUPPLIES AND BIAS
* Each channel has its own bias block, so that the kick-back of one comparator
* does not reach the reference of the other.
VDD VDD 0 {vdd}
I1 VDD IREFA 20u
I2 VDD IREFB 20u
XbA IREFA VBNA VREFA VDD 0 rx_bias
XbB IREFB VBNB VREFB VDD 0 rx_bias

* CLOCK
* WCLK at 0.9 GHz, CMOS with 15 ps edges behind 500 ohm, first rising edge at 0.5 ns.
VCK CK 0 PULSE(0 {vdd} 0.4925n 15p 15p 0.5406n 1.1111n)
RCKA CK CLKA 500
RCKB CK CLKB 500

* INPUTS
* The filter capacitor is held 2 mV above or below VREF through the filter resistor.
VDVA VCTRLA VREFA dc 2m
VDVB VCTRLB VREFB dc -2m
VRST RST 0 0
RRSTA RST LFRSTA 1k
RRSTB RST LFRSTB 1k
XfA VCTRLA CAPA LFRSTA VREFA VDD 0 rx_loop_filter
XfB VCTRLB CAPB LFRSTB VREFB VDD 0 rx_loop_filter

* DEVICES UNDER TEST
* Start each latch in the state opposite to its decision, so the first edge must flip it.
XcA CAPA VREFA CLKA OUTA VDDCA 0 rx_comparator
XcB CAPB VREFB CLKB OUTB VDDCB 0 rx_comparator
VDDCA VDDCA 0 {vdd}
VDDCB VDDCB 0 {vdd}
COUTA OUTA 0 2f
COUTB OUTB 0 2f
.ic v(outa)=0 v(xca.outb)={vdd} v(outb)={vdd} v(xcb.outb)=0

.control
tran 1p 3.2n 0 1p
let clka = v(clka) / v(vdd)
let clkb = v(clkb) / v(vdd)
let outa = v(outa) / v(vdd)
let outb = v(outb) / v(vdd)

* DELAY
meas tran edgea when clka=0.5 rise=1
meas tran edgeb when clkb=0.5 rise=1
meas tran flipa when outa=0.5 rise=1
meas tran flipb when outb=0.5 fall=1
let delayrise = (flipa - edgea) * 1e12
let delayfall = (flipb - edgeb) * 1e12
echo "delay_rise_ps = $&delayrise"
echo "delay_fall_ps = $&delayfall"

* DECISIONS
* Read OUT just before the second rising edge, a whole cycle after the decision.
meas tran levela find outa at=1.59n
meas tran levelb find outb at=1.59n
meas tran lowa min outa from=0.7n to=1.59n
meas tran highb max outb from=0.7n to=1.59n
let decisionpos = levela gt 0.5
let decisionneg = levelb gt 0.5
echo "decision_pos = $&decisionpos"
echo "decision_neg = $&decisionneg"
echo "hold_min_pos = $&lowa"
echo "hold_max_neg = $&highb"

* SUPPLY CURRENT
* Average over the two whole cycles after the first edge, one comparator each way.
meas tran chargea integ i(vddca) from=0.5n to=2.7222n
meas tran chargeb integ i(vddcb) from=0.5n to=2.7222n
let idd = -(chargea + chargeb) / 2 / 2.2222n * 1e6
echo "idd_ua = $&idd"
.endc
.end
