.subckt rx_latch DP DN CKP CKN QP QN VBN VDD VSS
* LOADS
R1 VDD QN {430*rscale} $ 0.4 V swing at 1 mA of hold current, Q common mode near 0.5 V
R2 VDD QP {430*rscale} $ 0.4 V swing at 1 mA of hold current, Q common mode near 0.5 V

* TRACK AND HOLD PAIRS
N1 QN DP TRACK VSS nmos_lvt nfin=32 asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter} $ input pair, track gain 1.25 at a 0.55 V input common mode
N2 QP DN TRACK VSS nmos_lvt nfin=32 asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter} $ input pair, track gain 1.25 at a 0.55 V input common mode
N3 QN QP HOLD VSS nmos_lvt nfin=64 asej={64*junction_area} adej={64*junction_area} psej={64*junction_perimeter} pdej={64*junction_perimeter} $ cross-coupled pair, outweighs the input pair's hold current at ss_hot
N4 QP QN HOLD VSS nmos_lvt nfin=64 asej={64*junction_area} adej={64*junction_area} psej={64*junction_perimeter} pdej={64*junction_perimeter} $ cross-coupled pair, outweighs the input pair's hold current at ss_hot

* CLOCK PAIR
* Couple the clock in and bias the gates from VBN, so that the on side sets the
* current about 0.14 V above a mirror gate and the sources can sit at VSS with no tail.
* The off side still passes a ninth of the on current a fin at ss_hot, so the track device
* is half the hold device to keep the hold state against new data. The clock pins load
* 1.5 fF and 3.5 fF, which balance where one clock phase drives two latches swapped.
C1 CKP GATEP {40f*cscale} $ coupling, passes over 90% of the clock to the gate
C2 CKN GATEN {40f*cscale} $ coupling, passes over 90% of the clock to the gate
R3 VBN GATEP {40k*rscale} $ bias, 40k x 40f passes 4 GHz and filters below 100 MHz
R4 VBN GATEN {40k*rscale} $ bias, 40k x 40f passes 4 GHz and filters below 100 MHz
N5 TRACK GATEP VSS VSS nmos_lvt nfin=28 asej={28*junction_area} adej={28*junction_area} psej={28*junction_perimeter} pdej={28*junction_perimeter} $ track clock device, 0.6 mA at VBN plus 0.14 V
N6 HOLD GATEN VSS VSS nmos_lvt nfin=56 asej={56*junction_area} adej={56*junction_area} psej={56*junction_perimeter} pdej={56*junction_perimeter} $ hold clock device, 1 mA at VBN plus 0.14 V

* WIRE LOADS
Cw1 QP VSS {cwire*cscale}
Cw2 QN VSS {cwire*cscale}
Cw3 TRACK VSS {cwire*cscale}
Cw4 HOLD VSS {cwire*cscale}
Cw5 GATEP VSS {cwire*cscale}
Cw6 GATEN VSS {cwire*cscale}
.ends
