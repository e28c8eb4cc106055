.subckt rx_xor AP AN BP BN YP YN VBN VDD VSS
* LOADS
* PMOS loads with the gate at VSS weaken at ss_hot as the pairs do, which holds the swing
* at 0.3 V at every corner where resistors would give 0.22 to 0.38 V.
N11 YP VSS VDD VDD pmos_lvt nfin=14 asej={14*junction_area} adej={14*junction_area} psej={14*junction_perimeter} pdej={14*junction_perimeter} $ 0.3 V swing at the 0.36 mA of the lower pair
N12 YN VSS VDD VDD pmos_lvt nfin=14 asej={14*junction_area} adej={14*junction_area} psej={14*junction_perimeter} pdej={14*junction_perimeter} $ matches N11

* UPPER PAIRS ON B
* In the detector B is Qk+1, whose data edge starts ERRk, and A is Qk, whose clock-to-Q
* edge at CKk rising must come after the window has closed.
N1 YP BSLOWP S1 VSS nmos_lvt nfin=48 asej={48*junction_area} adej={48*junction_area} psej={48*junction_perimeter} pdej={48*junction_perimeter} $ 8 uA a fin keeps the off side's gate-source below 0.15 V
N2 YN BSLOWN S1 VSS nmos_lvt nfin=48 asej={48*junction_area} adej={48*junction_area} psej={48*junction_perimeter} pdej={48*junction_perimeter} $ matches N1
N3 YN BSLOWP S2 VSS nmos_lvt nfin=48 asej={48*junction_area} adej={48*junction_area} psej={48*junction_perimeter} pdej={48*junction_perimeter} $ matches N1
N4 YP BSLOWN S2 VSS nmos_lvt nfin=48 asej={48*junction_area} adej={48*junction_area} psej={48*junction_perimeter} pdej={48*junction_perimeter} $ matches N1

* B PATH DELAY
* Delay B through a gate resistor. The junctions slowed the W inputs of the window path's
* AND gates by about 8 ps more than the data path, which moved the lock point by 0.11 to 0.20 UI.
R5 BP BSLOWP {3k*rscale} $ about 8 ps with the 96 gate fins of the B pairs, puts the ideal pulse lock point within 0.04 UI
R6 BN BSLOWN {3k*rscale} $ matches R5

* LOWER PAIR ON A
* The sources sit at VSS with no tail, so the on side's current is set by the
* follower level, VDD less one weak-inversion gate-source drop.
N5 S1 ALP VSS VSS nmos_lvt nfin=28 asej={28*junction_area} adej={28*junction_area} psej={28*junction_perimeter} pdej={28*junction_perimeter} $ 0.36 mA at the follower's high level
N6 S2 ALN VSS VSS nmos_lvt nfin=28 asej={28*junction_area} adej={28*junction_area} psej={28*junction_perimeter} pdej={28*junction_perimeter} $ matches N5

* LEVEL SHIFT FOR A
* Run the followers in weak inversion, where their drop falls with temperature
* and partly cancels the lower pair's loss of current at ss_hot.
N7 VDD AP ALP VSS nmos_lvt nfin=64 asej={64*junction_area} adej={64*junction_area} psej={64*junction_perimeter} pdej={64*junction_perimeter} $ follower at under 1 uA a fin
N8 VDD AN ALN VSS nmos_lvt nfin=64 asej={64*junction_area} adej={64*junction_area} psej={64*junction_perimeter} pdej={64*junction_perimeter} $ matches N7
N9 ALP VBN VSS VSS nmos_lvt nfin=6 asej={6*junction_area} adej={6*junction_area} psej={6*junction_perimeter} pdej={6*junction_perimeter} $ follower bias, 50 uA from VBN
N10 ALN VBN VSS VSS nmos_lvt nfin=6 asej={6*junction_area} adej={6*junction_area} psej={6*junction_perimeter} pdej={6*junction_perimeter} $ matches N9

* A PATH DELAY
* Slow the A path by a few ps, so that Xk falls at CKk rising only after ERRk and
* REFk have been closed by their windows.
C1 ALP VSS {2f*cscale} $ about 3 ps with the follower's output resistance
C2 ALN VSS {2f*cscale} $ matches C1

* OUTPUT DELAY
* Delay Xk by the combining gate that the window path has and the data path lacks.
C3 YP VSS {11f*cscale} $ about 6 ps with the load, R5 and R6 give the rest of the match
C4 YN VSS {11f*cscale} $ matches C3

* WIRE LOADS
Cw1 YP VSS {cwire*cscale}
Cw2 YN VSS {cwire*cscale}
Cw3 S1 VSS {cwire*cscale}
Cw4 S2 VSS {cwire*cscale}
Cw5 ALP VSS {cwire*cscale}
Cw6 ALN VSS {cwire*cscale}
Cw7 BSLOWP VSS {cwire*cscale}
Cw8 BSLOWN VSS {cwire*cscale}
.ends
