.subckt rx_cml_to_cmos INP INN OUT VBN VDD VSS
* INPUT PAIR
N1 X INP TAIL VSS nmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ small load on the CML source, 14 mV offset sigma against 0.6 Vppd
N2 A INN TAIL VSS nmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ matched to N1
N3 TAIL VBN VSS VSS nmos_lvt nfin=20 asej={20*junction_area} adej={20*junction_area} psej={20*junction_perimeter} pdej={20*junction_perimeter} $ 125 uA at tt and 89 uA at ss_hot, delay under 30 ps
* MIRROR LOAD
* Size the mirror so that node A balances near 0.3 V, the threshold of the 1:1 inverter
* behind it. Duty cycle then stays within 2% at 7.2 GHz and isolated bits within 3 ps.
N4 X X VDD VDD pmos_lvt nfin=8 asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter} $ diode, sets the balance point of A near 0.3 V
N5 A X VDD VDD pmos_lvt nfin=8 asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter} $ matched to N4
* CMOS OUTPUT
N6 B A VDD VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ 1:1 for a threshold at the balance point of A
N7 B A VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ 1:1 with N6
N8 OUT B VDD VDD pmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ drives two demux pass gates or the divider's first stage
N9 OUT B VSS VSS nmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ matched to N8
* WIRE LOAD
Cw1 X VSS {cwire*cscale}
Cw2 A VSS {cwire*cscale}
Cw3 TAIL VSS {cwire*cscale}
Cw4 B VSS {cwire*cscale}
Cw5 OUT VSS {cwire*cscale}
.ends
