.subckt rx_and AP AN WP WN YP YN VBN VDD VSS
* LOADS
* PMOS loads with the gate at VSS weaken at ss_hot as the pairs do, which holds the swing
* at 0.3 V at every corner where resistors would give 0.22 to 0.38 V.
N11 YP VSS VDD VDD pmos_lvt nfin=14 asej={14*junction_area} adej={14*junction_area} psej={14*junction_perimeter} pdej={14*junction_perimeter} $ 0.3 V swing at the 0.36 mA of the lower pair
N12 YN VSS VDD VDD pmos_lvt nfin=14 asej={14*junction_area} adej={14*junction_area} psej={14*junction_perimeter} pdej={14*junction_perimeter} $ matches N11

* UPPER PAIR ON A
N1 YN AP S1 VSS nmos_lvt nfin=48 asej={48*junction_area} adej={48*junction_area} psej={48*junction_perimeter} pdej={48*junction_perimeter} $ 8 uA a fin keeps the off side's gate-source below 0.15 V
N2 YP AN S1 VSS nmos_lvt nfin=48 asej={48*junction_area} adej={48*junction_area} psej={48*junction_perimeter} pdej={48*junction_perimeter} $ matches N1
N3 YP VDD S2 VSS nmos_lvt nfin=48 asej={48*junction_area} adej={48*junction_area} psej={48*junction_perimeter} pdej={48*junction_perimeter} $ always on, gives the W low branch the same node and delay as the W high branch

* LOWER PAIR ON W
* The window is DC-coupled through followers because W30 to W33 are high for one
* quarter of the period, which would move an AC-coupled bias.
N5 S1 WLP VSS VSS nmos_lvt nfin=28 asej={28*junction_area} adej={28*junction_area} psej={28*junction_perimeter} pdej={28*junction_perimeter} $ 0.36 mA at the follower's high level
N6 S2 WLN VSS VSS nmos_lvt nfin=28 asej={28*junction_area} adej={28*junction_area} psej={28*junction_perimeter} pdej={28*junction_perimeter} $ matches N5

* LEVEL SHIFT FOR W
N7 VDD WP WLP VSS nmos_lvt nfin=64 asej={64*junction_area} adej={64*junction_area} psej={64*junction_perimeter} pdej={64*junction_perimeter} $ follower in weak inversion, drop falls with temperature
N8 VDD WN WLN VSS nmos_lvt nfin=64 asej={64*junction_area} adej={64*junction_area} psej={64*junction_perimeter} pdej={64*junction_perimeter} $ matches N7
N9 WLP VBN VSS VSS nmos_lvt nfin=6 asej={6*junction_area} adej={6*junction_area} psej={6*junction_perimeter} pdej={6*junction_perimeter} $ follower bias, 50 uA from VBN
N10 WLN VBN VSS VSS nmos_lvt nfin=6 asej={6*junction_area} adej={6*junction_area} psej={6*junction_perimeter} pdej={6*junction_perimeter} $ matches N9

* WIRE LOADS
Cw1 YP VSS {cwire*cscale}
Cw2 YN VSS {cwire*cscale}
Cw3 S1 VSS {cwire*cscale}
Cw4 S2 VSS {cwire*cscale}
Cw5 WLP VSS {cwire*cscale}
Cw6 WLN VSS {cwire*cscale}
.ends
