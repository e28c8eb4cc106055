.subckt rx_input_buffer INP INN OUTP OUTN VBN VDD VSS
* LOADS
R1 VDD OUTN {150*rscale} $ 1 mA a side drops 0.15 V, output CM 0.55 V
R2 VDD OUTP {150*rscale} $ matches R1

* INPUT PAIR
N1 OUTN INP TAIL VSS nmos_lvt nfin=400 asej={400*junction_area} adej={400*junction_area} psej={400*junction_perimeter} pdej={400*junction_perimeter} $ 2.5 uA a fin for gm/Id near 18, so the gain stays above 2 at ss_hot
N2 OUTP INN TAIL VSS nmos_lvt nfin=400 asej={400*junction_area} adej={400*junction_area} psej={400*junction_perimeter} pdej={400*junction_perimeter} $ matches N1

* TAIL
N3 TAIL VBN VSS VSS nmos_lvt nfin=240 asej={240*junction_area} adej={240*junction_area} psej={240*junction_perimeter} pdej={240*junction_perimeter} $ 2 mA at about 8.5 uA a fin from VBN

* WIRE LOADS
Cw1 OUTP VSS {cwire*cscale}
Cw2 OUTN VSS {cwire*cscale}
Cw3 TAIL VSS {cwire*cscale}
.ends
