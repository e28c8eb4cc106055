.subckt rx_comparator INP INN CLK OUT VDD VSS
* STRONGARM
N1 TAIL CLK VSS VSS nmos_lvt nfin=16 asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter} $ tail, pulls the pair sources near VSS so 0.35 V inputs conduct
N2 DRAINP INP TAIL VSS nmos_lvt nfin=16 asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter} $ input pair, 16 fins for 21 mV offset at 3 sigma
N3 DRAINN INN TAIL VSS nmos_lvt nfin=16 asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter} $ matches N2
N4 SETB RESETB DRAINP VSS nmos_lvt nfin=8 asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter} $ cross-coupled NMOS, wide so its offset stays small at the input
N5 RESETB SETB DRAINN VSS nmos_lvt nfin=8 asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter} $ matches N4
N6 SETB RESETB VDD VDD pmos_lvt nfin=8 asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter} $ cross-coupled PMOS, wide for the same reason
N7 RESETB SETB VDD VDD pmos_lvt nfin=8 asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter} $ matches N6

* PRECHARGE
* Precharge the pair drains as well as the outputs, so that no charge is left
* from the previous decision to act as hysteresis.
N8 SETB CLK VDD VDD pmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ output precharge, 15 ps at ss_hot
N9 RESETB CLK VDD VDD pmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ matches N8
N10 DRAINP CLK VDD VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ internal precharge, small node
N11 DRAINN CLK VDD VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ matches N10

* OUTPUT INVERTERS
* Buffer both StrongARM outputs before the latch. A latch gate on SETB and RESETB
* loads them unequally by its state, which held the old decision against 2 mV.
N12 SET SETB VDD VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ minimum, equal load on both sides
N13 SET SETB VSS VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ minimum
N14 RESET RESETB VDD VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ matches N12
N15 RESET RESETB VSS VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ matches N13

* SET RESET LATCH
* Both inputs rest low during precharge, so OUT holds the last decision for the whole cycle.
N16 STACKS OUTB VDD VDD pmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ NOR for OUT, series PMOS doubled
N17 OUT RESET STACKS VDD pmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ series PMOS doubled
N18 OUT RESET VSS VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ minimum
N19 OUT OUTB VSS VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ minimum
N20 STACKR OUT VDD VDD pmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ NOR for OUTB, matches the OUT side
N21 OUTB SET STACKR VDD pmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ series PMOS doubled
N22 OUTB SET VSS VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ minimum
N23 OUTB OUT VSS VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ minimum

* WIRE LOADS
Cw1 TAIL VSS {cwire*cscale}
Cw2 DRAINP VSS {cwire*cscale}
Cw3 DRAINN VSS {cwire*cscale}
Cw4 SETB VSS {cwire*cscale}
Cw5 RESETB VSS {cwire*cscale}
Cw6 STACKS VSS {cwire*cscale}
Cw7 STACKR VSS {cwire*cscale}
Cw8 OUTB VSS {cwire*cscale}
Cw9 OUT VSS {cwire*cscale}
Cw10 SET VSS {cwire*cscale}
Cw11 RESET VSS {cwire*cscale}
.ends
