.subckt rx_centring CUP CDN CRST VFINE VREF VBN VDD VSS
* FINE CAPACITOR
* C1 alone sets the step: the pump's 1.6 uA for one WCLK, less about 0.4 fC of charge sharing,
* on C1 and the ring's 0.2 to 0.4 pF of fine varactors. At 24 pF a pull current 3 sigma high
* still steps under 0.3 mV, and the reset through the 25 kohm of VREF settles within 1 mV in
* about 5 us at ss_hot. The step scales as 1 / C1, the settling as C1.
C1 VFINE VSS {24p*cscale} $ 0.12 mV a step for the 2 ns pulse at lock, 70 ppm at the 2.3 GHz/V of fine gain at ff_cold

* PUMP BIAS
* Every mirror device is four in series with one gate, a long device. Its 64 fins or more
* hold the push current to about 10% and the pull current to about 15% at 1 sigma, and its
* weak inversion keeps the saturation voltage near 0.1 V, about what the ends of VFINE's
* range leave to the rails. A narrower top device would cut the charge sharing at PUSH and
* PULL, but it sets the current of the whole stack and brings the mismatch back.
N1 PBIAS VBN REFERENCE VSS nmos_lvt nfin=8 asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter} $ 10 uA from VBN, eight fins and degeneration for matching
R1 REFERENCE VSS {13k*rscale} $ 0.13 V degeneration
N2 PBIAS PBIAS PBIAS_STACK1 VDD pmos_lvt nfin=100 asej={100*junction_area} adej={100*junction_area} psej={100*junction_perimeter} pdej={100*junction_perimeter} $ diode, 0.1 uA a fin
N3 PBIAS_STACK1 PBIAS PBIAS_STACK2 VDD pmos_lvt nfin=100 asej={100*junction_area} adej={100*junction_area} psej={100*junction_perimeter} pdej={100*junction_perimeter} $ second of four in series
N4 PBIAS_STACK2 PBIAS PBIAS_STACK3 VDD pmos_lvt nfin=100 asej={100*junction_area} adej={100*junction_area} psej={100*junction_perimeter} pdej={100*junction_perimeter} $ third of four in series
N5 PBIAS_STACK3 PBIAS VDD VDD pmos_lvt nfin=100 asej={100*junction_area} adej={100*junction_area} psej={100*junction_perimeter} pdej={100*junction_perimeter} $ fourth of four in series
N6 NBIAS PBIAS FEED_STACK1 VDD pmos_lvt nfin=23 asej={23*junction_area} adej={23*junction_area} psej={23*junction_perimeter} pdej={23*junction_perimeter} $ feeds the pull diode, one fin short of 24 so that pull matches push at 0.35 V
N7 FEED_STACK1 PBIAS FEED_STACK2 VDD pmos_lvt nfin=23 asej={23*junction_area} adej={23*junction_area} psej={23*junction_perimeter} pdej={23*junction_perimeter} $ second of four in series
N8 FEED_STACK2 PBIAS FEED_STACK3 VDD pmos_lvt nfin=23 asej={23*junction_area} adej={23*junction_area} psej={23*junction_perimeter} pdej={23*junction_perimeter} $ third of four in series
N9 FEED_STACK3 PBIAS VDD VDD pmos_lvt nfin=23 asej={23*junction_area} adej={23*junction_area} psej={23*junction_perimeter} pdej={23*junction_perimeter} $ fourth of four in series
N10 NBIAS NBIAS NBIAS_STACK1 VSS nmos_lvt nfin=24 asej={24*junction_area} adej={24*junction_area} psej={24*junction_perimeter} pdej={24*junction_perimeter} $ pull diode, 0.1 uA a fin
N11 NBIAS_STACK1 NBIAS NBIAS_STACK2 VSS nmos_lvt nfin=24 asej={24*junction_area} adej={24*junction_area} psej={24*junction_perimeter} pdej={24*junction_perimeter} $ second of four in series
N12 NBIAS_STACK2 NBIAS NBIAS_STACK3 VSS nmos_lvt nfin=24 asej={24*junction_area} adej={24*junction_area} psej={24*junction_perimeter} pdej={24*junction_perimeter} $ third of four in series
N13 NBIAS_STACK3 NBIAS VSS VSS nmos_lvt nfin=24 asej={24*junction_area} adej={24*junction_area} psej={24*junction_perimeter} pdej={24*junction_perimeter} $ fourth of four in series

* PUSH
N14 CUPB CUP VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ inverter for the push switch, minimum size
N15 CUPB CUP VDD VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum size
N16 PUSH PBIAS PUSH_STACK1 VDD pmos_lvt nfin=16 asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter} $ 1.6 uA, 16 of the diode's 100 fins
N17 PUSH_STACK1 PBIAS PUSH_STACK2 VDD pmos_lvt nfin=16 asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter} $ second of four in series
N18 PUSH_STACK2 PBIAS PUSH_STACK3 VDD pmos_lvt nfin=16 asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter} $ third of four in series
N19 PUSH_STACK3 PBIAS VDD VDD pmos_lvt nfin=16 asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter} $ fourth of four in series
N20 VFINE CUPB PUSH VDD pmos_sram nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ touches VFINE, SRAM and two fins for the least leakage at 0.60 V
N21 PUSH CUPB VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ clamps PUSH to VSS when idle, so the switch sits beyond off

* PULL
N22 PULL NBIAS PULL_STACK1 VSS nmos_lvt nfin=16 asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter} $ 1.6 uA, 16 of the pull diode's 24 fins
N23 PULL_STACK1 NBIAS PULL_STACK2 VSS nmos_lvt nfin=16 asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter} $ second of four in series
N24 PULL_STACK2 NBIAS PULL_STACK3 VSS nmos_lvt nfin=16 asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter} $ third of four in series
N25 PULL_STACK3 NBIAS VSS VSS nmos_lvt nfin=16 asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter} $ fourth of four in series
N26 VFINE CDN PULL VSS nmos_sram nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ touches VFINE, SRAM and two fins
N27 PULL CDN VDD VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ clamps PULL to VDD when idle, so the switch sits beyond off

* RESET SWITCH
* Each side of the transmission gate is two devices in series. When off, the middle node is
* clamped to the rail that holds the device at VFINE beyond off.
N28 RESETB CRST VSS VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ inverter for the PMOS gates
N29 RESETB CRST VDD VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ matches the NMOS
N30 VFINE CRST RESETN VSS nmos_rvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ touches VFINE, RVT and four fins carry the settling near VREF
N31 RESETN CRST VREF VSS nmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ second in series
N32 RESETN CRST VDD VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ clamps the NMOS middle node to VDD when off
N33 VFINE RESETB RESETP VDD pmos_sram nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ touches VFINE, SRAM because it leaks most at 0.60 V
N34 RESETP RESETB VREF VDD pmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ second in series
N35 RESETP RESETB VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ clamps the PMOS middle node to VSS when off

* WIRE LOADS
Cw1 VFINE VSS {cwire*cscale}
Cw2 REFERENCE VSS {cwire*cscale}
Cw3 PBIAS VSS {cwire*cscale}
Cw4 PBIAS_STACK1 VSS {cwire*cscale}
Cw5 PBIAS_STACK2 VSS {cwire*cscale}
Cw6 PBIAS_STACK3 VSS {cwire*cscale}
Cw7 FEED_STACK1 VSS {cwire*cscale}
Cw8 FEED_STACK2 VSS {cwire*cscale}
Cw9 FEED_STACK3 VSS {cwire*cscale}
Cw10 NBIAS VSS {cwire*cscale}
Cw11 NBIAS_STACK1 VSS {cwire*cscale}
Cw12 NBIAS_STACK2 VSS {cwire*cscale}
Cw13 NBIAS_STACK3 VSS {cwire*cscale}
Cw14 CUPB VSS {cwire*cscale}
Cw15 PUSH VSS {cwire*cscale}
Cw16 PUSH_STACK1 VSS {cwire*cscale}
Cw17 PUSH_STACK2 VSS {cwire*cscale}
Cw18 PUSH_STACK3 VSS {cwire*cscale}
Cw19 PULL VSS {cwire*cscale}
Cw20 PULL_STACK1 VSS {cwire*cscale}
Cw21 PULL_STACK2 VSS {cwire*cscale}
Cw22 PULL_STACK3 VSS {cwire*cscale}
Cw23 RESETB VSS {cwire*cscale}
Cw24 RESETN VSS {cwire*cscale}
Cw25 RESETP VSS {cwire*cscale}
.ends
