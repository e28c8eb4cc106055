.subckt rx_clock_buffer C0P C0N C90P C90N CKIP CKIN CKQP CKQN W2IP W2IN W2QP W2QN
+ W30P W30N W31P W31N W32P W32N W33P W33N VBN VDD VSS
* CLOCK DRIVERS
R1 VDD CKIP {300*rscale} $ 0.3 V swing at 1 mA, as the latch clock pair expects
R2 VDD CKIN {300*rscale} $ matches R1
N1 CKIN C0P TI VSS nmos_lvt nfin=96 asej={96*junction_area} adej={96*junction_area} psej={96*junction_perimeter} pdej={96*junction_perimeter} $ input pair at 10 uA a fin, so the tail keeps 0.25 V and the off side stays off
N2 CKIP C0N TI VSS nmos_lvt nfin=96 asej={96*junction_area} adej={96*junction_area} psej={96*junction_perimeter} pdej={96*junction_perimeter} $ matches N1
N3 TI VBN VSS VSS nmos_lvt nfin=120 asej={120*junction_area} adej={120*junction_area} psej={120*junction_perimeter} pdej={120*junction_perimeter} $ tail, 1 mA from VBN
R3 VDD CKQP {300*rscale} $ matches R1
R4 VDD CKQN {300*rscale} $ matches R1
N4 CKQN C90P TQ VSS nmos_lvt nfin=96 asej={96*junction_area} adej={96*junction_area} psej={96*junction_perimeter} pdej={96*junction_perimeter} $ matches N1
N5 CKQP C90N TQ VSS nmos_lvt nfin=96 asej={96*junction_area} adej={96*junction_area} psej={96*junction_perimeter} pdej={96*junction_perimeter} $ matches N1
N6 TQ VBN VSS VSS nmos_lvt nfin=120 asej={120*junction_area} adej={120*junction_area} psej={120*junction_perimeter} pdej={120*junction_perimeter} $ matches N3

* REPLICA LATCHES
* Each replica passes one clock edge D to Q in the middle of its transparent phase and
* the other clock to Q when it opens, like a sampling latch.
Xreplica0 CKQP CKQN CKIP CKIN P0P P0N VBN VDD VSS rx_latch
Xreplica1 CKIN CKIP CKQP CKQN P1P P1N VBN VDD VSS rx_latch
Xreplica2 CKQN CKQP CKIN CKIP P2P P2N VBN VDD VSS rx_latch

* W2I AND W2Q
* W2I is replica 1 AND replica 0. It rises at CK0 falling through replica 1's D-to-Q
* path and falls at CK0 rising through replica 0's clock-to-Q path. Where replica 0
* rises as replica 1 falls, the rising input is the slower one, so the AND never glitches.
Xwindow0 P1P P1N P0P P0N W2IP W2IN VBN VDD VSS rx_and
Xwindow1 P2P P2N P1P P1N W2QP W2QN VBN VDD VSS rx_and

* W30 TO W33
* W3k is W2k AND W2k+1. Each W2 drives the fast A input of two gates and the slow W input
* of two, placed so that the difference lengthens two windows and shortens the other two.
Xreference0 W2IP W2IN W2QP W2QN W30P W30N VBN VDD VSS rx_and
Xreference1 W2IN W2IP W2QP W2QN W31P W31N VBN VDD VSS rx_and
Xreference2 W2QN W2QP W2IN W2IP W32P W32N VBN VDD VSS rx_and
Xreference3 W33AP W33AN W2IP W2IN W33P W33N VBN VDD VSS rx_and

* W33 CLOSING DELAY
* The W3 and REF gates each shorten a pulse, so REF came out 0.92 to 0.96 UI wide and the nominal
* detector locked 0.03 to 0.05 UI early. Delay the A input of W33, which carries only its closing
* edge. That edge comes from a W2 rising edge, so W33 still falls 10 ps before Xk can fall. PMOS
* pass devices follow the transistors, as the offset does, where a resistor would follow rscale.
N7 W2QN VSS W33AP VDD pmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ about 5 ps at tt into the 48 gate fins of the A pair, centres the nominal lock point within 0.01 UI
N8 W2QP VSS W33AN VDD pmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ matches N7

* WIRE LOADS
Cw1 CKIP VSS {cwire*cscale}
Cw2 CKIN VSS {cwire*cscale}
Cw3 CKQP VSS {cwire*cscale}
Cw4 CKQN VSS {cwire*cscale}
Cw5 TI VSS {cwire*cscale}
Cw6 TQ VSS {cwire*cscale}
Cw7 P0P VSS {cwire*cscale}
Cw8 P0N VSS {cwire*cscale}
Cw9 P1P VSS {cwire*cscale}
Cw10 P1N VSS {cwire*cscale}
Cw11 P2P VSS {cwire*cscale}
Cw12 P2N VSS {cwire*cscale}
Cw13 W2IP VSS {cwire*cscale}
Cw14 W2IN VSS {cwire*cscale}
Cw15 W2QP VSS {cwire*cscale}
Cw16 W2QN VSS {cwire*cscale}
Cw17 W30P VSS {cwire*cscale}
Cw18 W30N VSS {cwire*cscale}
Cw19 W31P VSS {cwire*cscale}
Cw20 W31N VSS {cwire*cscale}
Cw21 W32P VSS {cwire*cscale}
Cw22 W32N VSS {cwire*cscale}
Cw23 W33P VSS {cwire*cscale}
Cw24 W33N VSS {cwire*cscale}
Cw25 W33AP VSS {cwire*cscale}
Cw26 W33AN VSS {cwire*cscale}
.ends
