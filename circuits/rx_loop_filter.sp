.subckt rx_loop_filter VCTRL CAP LFRST VREF VDD VSS
* SERIES RC
R1 VCTRL CAP {1k*rscale} $ filter zero at 3.5 MHz with C1
C1 CAP VSS {45p*cscale} $ loop capacitor, 19 MHz proportional bandwidth at zeta 1.2

* RESET SWITCH
* Each side of the transmission gate is two devices in series. When off, the middle node is
* clamped to the rail that holds the device at CAP beyond off, by 0.16 V or more.
N1 RESETB LFRST VSS VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ inverter for the PMOS gates, drives only small gates
N2 RESETB LFRST VDD VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ matches N1
N3 CAP LFRST RESETN VSS nmos_rvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ touches CAP, RVT for under 10 pA at 105 C
N5 RESETN LFRST VREF VSS nmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ second in series, the gate stays under 10 kohm against the 25 kohm of VREF
N6 RESETN LFRST VDD VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ clamps the NMOS middle node to VDD when off
N4 CAP RESETB RESETP VDD pmos_rvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ touches CAP, RVT for under 12 pA at 105 C
N7 RESETP RESETB VREF VDD pmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ second in series, matches N5
N8 RESETP RESETB VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ clamps the PMOS middle node to VSS when off

* WIRE LOADS
Cw1 VCTRL VSS {cwire*cscale}
Cw2 CAP VSS {cwire*cscale}
Cw3 RESETB VSS {cwire*cscale}
Cw4 RESETN VSS {cwire*cscale}
Cw5 RESETP VSS {cwire*cscale}
.ends
