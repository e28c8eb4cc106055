.subckt rx_xor AP AN BP BN YP YN VBN VDD VSS
* LOADS
* PMOS loads with the gate at VSS weaken at ss_hot as the pairs do, which holds the swing
* at 0.3 V at every corner where resistors would give 0.22 to 0.38 V.
N11 YP VSS VDD VDD pmos_lvt nfin=14 $ 0.3 V swing at the 0.36 mA of the lower pair
N12 YN VSS VDD VDD pmos_lvt nfin=14 $ matches N11

* UPPER PAIRS ON B
* B takes the fast path. In the detector B is Qk+1, whose data edge starts ERRk, and A
* is Qk, whose clock-to-Q edge at CKk rising must come after the window has closed.
N1 YP BP S1 VSS nmos_lvt nfin=48 $ 8 uA a fin keeps the off side's gate-source below 0.15 V
N2 YN BN S1 VSS nmos_lvt nfin=48 $ matches N1
N3 YN BP S2 VSS nmos_lvt nfin=48 $ matches N1
N4 YP BN S2 VSS nmos_lvt nfin=48 $ matches N1

* LOWER PAIR ON A
* The sources sit at VSS with no tail, so the on side's current is set by the
* follower level, VDD less one weak-inversion gate-source drop.
N5 S1 ALP VSS VSS nmos_lvt nfin=28 $ 0.36 mA at the follower's high level
N6 S2 ALN VSS VSS nmos_lvt nfin=28 $ matches N5

* LEVEL SHIFT FOR A
* Run the followers in weak inversion, where their drop falls with temperature
* and partly cancels the lower pair's loss of current at ss_hot.
N7 VDD AP ALP VSS nmos_lvt nfin=64 $ follower at under 1 uA a fin
N8 VDD AN ALN VSS nmos_lvt nfin=64 $ matches N7
N9 ALP VBN VSS VSS nmos_lvt nfin=6 $ follower bias, 50 uA from VBN
N10 ALN VBN VSS VSS nmos_lvt nfin=6 $ matches N9

* A PATH DELAY
* Slow the A path by a few ps, so that Xk falls at CKk rising only after ERRk and
* REFk have been closed by their windows.
C1 ALP VSS {2f*cscale} $ about 3 ps with the follower's output resistance
C2 ALN VSS {2f*cscale} $ matches C1

* OUTPUT DELAY
* Delay Xk by the combining gate that the window path has and the data path lacks.
C3 YP VSS {11f*cscale} $ about 6 ps with the load, sets the lock point within 0.03 UI at every corner
C4 YN VSS {11f*cscale} $ matches C3

* WIRE LOADS
Cw1 YP VSS {cwire*cscale}
Cw2 YN VSS {cwire*cscale}
Cw3 S1 VSS {cwire*cscale}
Cw4 S2 VSS {cwire*cscale}
Cw5 ALP VSS {cwire*cscale}
Cw6 ALN VSS {cwire*cscale}
.ends
