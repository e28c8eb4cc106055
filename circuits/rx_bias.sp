.subckt rx_bias IREF VBN VREF VDD VSS
* TAIL REFERENCE
N1 IREF IREF VSS VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ diode for IREF, sets 7 to 10 uA a fin in every mirrored tail
R1 IREF VBN {2k*rscale} $ filter with C1 against tail kick-back, 2k x 2p is 4 ns
C1 VBN VSS {2p*cscale}
* FILTER REFERENCE
R2 VDD VREF {50k*rscale} $ mid-supply, centre of the 0.20 to 0.50 V tuning range
R3 VREF VSS {50k*rscale}
C2 VREF VSS {2p*cscale}
Cw1 IREF VSS {cwire*cscale}
Cw2 VBN VSS {cwire*cscale}
Cw3 VREF VSS {cwire*cscale}
.ends
