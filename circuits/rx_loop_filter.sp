.subckt rx_loop_filter VCTRL CAP LFRST VREF VDD VSS
* SERIES RC
R1 VCTRL CAP {1k*rscale} $ filter zero at 3.5 MHz with C1
C1 CAP VSS {45p*cscale} $ loop capacitor, 19 MHz proportional bandwidth at zeta 1.2

* RESET SWITCH
N1 RESETB LFRST VSS VSS nmos_lvt nfin=2 $ inverter for the PMOS gate, drives only 4 fins
N2 RESETB LFRST VDD VDD pmos_lvt nfin=2 $ matches N1
N3 CAP LFRST VREF VSS nmos_lvt nfin=4 $ transmission gate, far below the 25k of VREF when on, 61 pA off at ss_hot
N4 CAP RESETB VREF VDD pmos_lvt nfin=4 $ matches N3

* WIRE LOADS
Cw1 VCTRL VSS {cwire*cscale}
Cw2 CAP VSS {cwire*cscale}
Cw3 RESETB VSS {cwire*cscale}
.ends
