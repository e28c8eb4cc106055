.subckt rx_ring VCTRL VFINE BAND0 BAND1 BAND2 C0P C0N C45P C45N C90P C90N C135P C135N VBN VDD VSS
* The balanced operating point is the loop's only DC state, and a transient can sit on it.
* Start a transient with stage 1 unbalanced, .ic v(C0P)=0.7 v(C0N)=0.4, and the ring reaches
* full swing within a nanosecond. Decks with this cell need .option pivrel=0.1 and either KLU
* or a 1 Tohm shunt on every node (rshunt=1e12). The varactors' internal nodes leave the
* matrix ill-conditioned, and without them the operating point fails at ff_cold.

* BAND SELECTS
* Two inverters buffer each band bit onto its select net. A select net low switches its
* varactors in, so band 0 is the slowest and band 7 the fastest.
N001 BAND0N BAND0 VDD VDD pmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ light load on the CMOS band input, a quarter of the next
N002 BAND0N BAND0 VSS VSS nmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ matches the PMOS
N003 SELECT0 BAND0N VDD VDD pmos_lvt nfin=8 asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter} $ drives the 480 varactor fins of SELECT0
N004 SELECT0 BAND0N VSS VSS nmos_lvt nfin=8 asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter} $ matches the PMOS
N005 BAND1N BAND1 VDD VDD pmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ light load on the CMOS band input, a quarter of the next
N006 BAND1N BAND1 VSS VSS nmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ matches the PMOS
N007 SELECT1 BAND1N VDD VDD pmos_lvt nfin=16 asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter} $ drives the 960 varactor fins of SELECT1
N008 SELECT1 BAND1N VSS VSS nmos_lvt nfin=16 asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter} $ matches the PMOS
N009 BAND2N BAND2 VDD VDD pmos_lvt nfin=8 asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter} $ light load on the CMOS band input, a quarter of the next
N010 BAND2N BAND2 VSS VSS nmos_lvt nfin=8 asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter} $ matches the PMOS
N011 SELECT2 BAND2N VDD VDD pmos_lvt nfin=32 asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter} $ drives the 1920 varactor fins of SELECT2
N012 SELECT2 BAND2N VSS VSS nmos_lvt nfin=32 asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter} $ matches the PMOS

* VCTRL FOLLOWER
* The C-V step of an slvt varactor on VCTRL lies below 0.40 V, and the other flavours step
* lower still. The upper tuning section therefore sits on VSHIFT, a copy of VCTRL about 0.2 V
* lower from a source follower, which moves its step to 0.35 to 0.55 V. The follower's Vgs
* falls as the die warms, so that section loses capacitance when hot, which offsets part of
* the ring's drift.
N020 VDD VCTRL VSHIFT VSS nmos_slvt nfin=192 asej={192*junction_area} adej={192*junction_area} psej={192*junction_perimeter} pdej={192*junction_perimeter} $ slvt, 8 fins a sink fin put VSHIFT 0.17 to 0.22 V below VCTRL
N021 VSHIFT VBN VSS VSS nmos_lvt nfin=24 asej={24*junction_area} adej={24*junction_area} psej={24*junction_perimeter} pdej={24*junction_perimeter} $ 220 uA, so VSHIFT keeps up with the VCTRL steps of the ring table

* The capacitance is almost all MOS varactors, which follow the output common mode and the
* threshold rather than cscale, so a band runs 1 to 4% faster at ss_hot than at tt and 5 to
* 7% slower at ff_cold. The always-inverted load varactors lose capacitance as the die
* warms, which offsets most of the drift of the pair and of the tuning varactors.

* STAGE 1 (C0), CROSSED INPUT CLOSES THE LOOP
R11 VDD C0P {320*rscale} $ I x R of 0.35 V, 0.28 V swing with partial steering
R12 VDD C0N {320*rscale} $ matches R11
N101 C0N C135N TAIL1 VSS nmos_slvt nfin=160 asej={160*junction_area} adej={160*junction_area} psej={160*junction_perimeter} pdej={160*junction_perimeter} $ slvt pair, a bare ring drifts 3.5% from -40 to 105 C against 5.6% with lvt
N102 C0P C135P TAIL1 VSS nmos_slvt nfin=160 asej={160*junction_area} adej={160*junction_area} psej={160*junction_perimeter} pdej={160*junction_perimeter} $ matches N101
N103 TAIL1 VBN VSS VSS nmos_lvt nfin=120 asej={120*junction_area} adej={120*junction_area} psej={120*junction_perimeter} pdej={120*junction_perimeter} $ 1.1 mA from VBN, 4.4 mA for the ring
N104 VCTRL C0P VCTRL VSS nmos_lvt nfin=300 asej={300*junction_area} adej={300*junction_area} psej={300*junction_perimeter} pdej={300*junction_perimeter} $ tuning varactor, its C-V step covers VCTRL 0.20 to 0.35 V
N105 VSHIFT C0P VSHIFT VSS nmos_slvt nfin=440 asej={440*junction_area} adej={440*junction_area} psej={440*junction_perimeter} pdej={440*junction_perimeter} $ tuning varactor, its C-V step covers VCTRL 0.35 to 0.50 V
N106 VFINE C0P VFINE VSS nmos_slvt nfin=480 asej={480*junction_area} adej={480*junction_area} psej={480*junction_perimeter} pdej={480*junction_perimeter} $ fine varactor, slvt for the most range above 0.35 V, half a band step at ss and -40 C
N107 VSS C0P VSS VSS nmos_slvt nfin=850 asej={850*junction_area} adej={850*junction_area} psej={850*junction_perimeter} pdej={850*junction_perimeter} $ load varactor, always inverted, offsets the drift
N108 SELECT0 C0P SELECT0 VSS nmos_slvt nfin=60 asej={60*junction_area} adej={60*junction_area} psej={60*junction_perimeter} pdej={60*junction_perimeter} $ band varactor, inverted when SELECT0 is low, 55 to 90 MHz a step
N109 SELECT1 C0P SELECT1 VSS nmos_slvt nfin=120 asej={120*junction_area} adej={120*junction_area} psej={120*junction_perimeter} pdej={120*junction_perimeter} $ band varactor, inverted when SELECT1 is low, twice the SELECT0 one
N110 SELECT2 C0P SELECT2 VSS nmos_slvt nfin=240 asej={240*junction_area} adej={240*junction_area} psej={240*junction_perimeter} pdej={240*junction_perimeter} $ band varactor, inverted when SELECT2 is low, four times the SELECT0 one
C1P C0P VSS {10f*cscale} $ fixed load, narrows the spread over the corners
N111 VCTRL C0N VCTRL VSS nmos_lvt nfin=300 asej={300*junction_area} adej={300*junction_area} psej={300*junction_perimeter} pdej={300*junction_perimeter} $ tuning varactor, its C-V step covers VCTRL 0.20 to 0.35 V
N112 VSHIFT C0N VSHIFT VSS nmos_slvt nfin=440 asej={440*junction_area} adej={440*junction_area} psej={440*junction_perimeter} pdej={440*junction_perimeter} $ tuning varactor, its C-V step covers VCTRL 0.35 to 0.50 V
N113 VFINE C0N VFINE VSS nmos_slvt nfin=480 asej={480*junction_area} adej={480*junction_area} psej={480*junction_perimeter} pdej={480*junction_perimeter} $ fine varactor, slvt for the most range above 0.35 V, half a band step at ss and -40 C
N114 VSS C0N VSS VSS nmos_slvt nfin=850 asej={850*junction_area} adej={850*junction_area} psej={850*junction_perimeter} pdej={850*junction_perimeter} $ load varactor, always inverted, offsets the drift
N115 SELECT0 C0N SELECT0 VSS nmos_slvt nfin=60 asej={60*junction_area} adej={60*junction_area} psej={60*junction_perimeter} pdej={60*junction_perimeter} $ band varactor, inverted when SELECT0 is low, 55 to 90 MHz a step
N116 SELECT1 C0N SELECT1 VSS nmos_slvt nfin=120 asej={120*junction_area} adej={120*junction_area} psej={120*junction_perimeter} pdej={120*junction_perimeter} $ band varactor, inverted when SELECT1 is low, twice the SELECT0 one
N117 SELECT2 C0N SELECT2 VSS nmos_slvt nfin=240 asej={240*junction_area} adej={240*junction_area} psej={240*junction_perimeter} pdej={240*junction_perimeter} $ band varactor, inverted when SELECT2 is low, four times the SELECT0 one
C1N C0N VSS {10f*cscale} $ fixed load, narrows the spread over the corners

* STAGE 2 (C45)
R21 VDD C45P {320*rscale} $ I x R of 0.35 V, 0.28 V swing with partial steering
R22 VDD C45N {320*rscale} $ matches R21
N201 C45N C0P TAIL2 VSS nmos_slvt nfin=160 asej={160*junction_area} adej={160*junction_area} psej={160*junction_perimeter} pdej={160*junction_perimeter} $ slvt pair, a bare ring drifts 3.5% from -40 to 105 C against 5.6% with lvt
N202 C45P C0N TAIL2 VSS nmos_slvt nfin=160 asej={160*junction_area} adej={160*junction_area} psej={160*junction_perimeter} pdej={160*junction_perimeter} $ matches N201
N203 TAIL2 VBN VSS VSS nmos_lvt nfin=120 asej={120*junction_area} adej={120*junction_area} psej={120*junction_perimeter} pdej={120*junction_perimeter} $ 1.1 mA from VBN, 4.4 mA for the ring
N204 VCTRL C45P VCTRL VSS nmos_lvt nfin=300 asej={300*junction_area} adej={300*junction_area} psej={300*junction_perimeter} pdej={300*junction_perimeter} $ tuning varactor, its C-V step covers VCTRL 0.20 to 0.35 V
N205 VSHIFT C45P VSHIFT VSS nmos_slvt nfin=440 asej={440*junction_area} adej={440*junction_area} psej={440*junction_perimeter} pdej={440*junction_perimeter} $ tuning varactor, its C-V step covers VCTRL 0.35 to 0.50 V
N206 VFINE C45P VFINE VSS nmos_slvt nfin=480 asej={480*junction_area} adej={480*junction_area} psej={480*junction_perimeter} pdej={480*junction_perimeter} $ fine varactor, slvt for the most range above 0.35 V, half a band step at ss and -40 C
N207 VSS C45P VSS VSS nmos_slvt nfin=850 asej={850*junction_area} adej={850*junction_area} psej={850*junction_perimeter} pdej={850*junction_perimeter} $ load varactor, always inverted, offsets the drift
N208 SELECT0 C45P SELECT0 VSS nmos_slvt nfin=60 asej={60*junction_area} adej={60*junction_area} psej={60*junction_perimeter} pdej={60*junction_perimeter} $ band varactor, inverted when SELECT0 is low, 55 to 90 MHz a step
N209 SELECT1 C45P SELECT1 VSS nmos_slvt nfin=120 asej={120*junction_area} adej={120*junction_area} psej={120*junction_perimeter} pdej={120*junction_perimeter} $ band varactor, inverted when SELECT1 is low, twice the SELECT0 one
N210 SELECT2 C45P SELECT2 VSS nmos_slvt nfin=240 asej={240*junction_area} adej={240*junction_area} psej={240*junction_perimeter} pdej={240*junction_perimeter} $ band varactor, inverted when SELECT2 is low, four times the SELECT0 one
C2P C45P VSS {10f*cscale} $ fixed load, narrows the spread over the corners
N211 VCTRL C45N VCTRL VSS nmos_lvt nfin=300 asej={300*junction_area} adej={300*junction_area} psej={300*junction_perimeter} pdej={300*junction_perimeter} $ tuning varactor, its C-V step covers VCTRL 0.20 to 0.35 V
N212 VSHIFT C45N VSHIFT VSS nmos_slvt nfin=440 asej={440*junction_area} adej={440*junction_area} psej={440*junction_perimeter} pdej={440*junction_perimeter} $ tuning varactor, its C-V step covers VCTRL 0.35 to 0.50 V
N213 VFINE C45N VFINE VSS nmos_slvt nfin=480 asej={480*junction_area} adej={480*junction_area} psej={480*junction_perimeter} pdej={480*junction_perimeter} $ fine varactor, slvt for the most range above 0.35 V, half a band step at ss and -40 C
N214 VSS C45N VSS VSS nmos_slvt nfin=850 asej={850*junction_area} adej={850*junction_area} psej={850*junction_perimeter} pdej={850*junction_perimeter} $ load varactor, always inverted, offsets the drift
N215 SELECT0 C45N SELECT0 VSS nmos_slvt nfin=60 asej={60*junction_area} adej={60*junction_area} psej={60*junction_perimeter} pdej={60*junction_perimeter} $ band varactor, inverted when SELECT0 is low, 55 to 90 MHz a step
N216 SELECT1 C45N SELECT1 VSS nmos_slvt nfin=120 asej={120*junction_area} adej={120*junction_area} psej={120*junction_perimeter} pdej={120*junction_perimeter} $ band varactor, inverted when SELECT1 is low, twice the SELECT0 one
N217 SELECT2 C45N SELECT2 VSS nmos_slvt nfin=240 asej={240*junction_area} adej={240*junction_area} psej={240*junction_perimeter} pdej={240*junction_perimeter} $ band varactor, inverted when SELECT2 is low, four times the SELECT0 one
C2N C45N VSS {10f*cscale} $ fixed load, narrows the spread over the corners

* STAGE 3 (C90)
R31 VDD C90P {320*rscale} $ I x R of 0.35 V, 0.28 V swing with partial steering
R32 VDD C90N {320*rscale} $ matches R31
N301 C90N C45P TAIL3 VSS nmos_slvt nfin=160 asej={160*junction_area} adej={160*junction_area} psej={160*junction_perimeter} pdej={160*junction_perimeter} $ slvt pair, a bare ring drifts 3.5% from -40 to 105 C against 5.6% with lvt
N302 C90P C45N TAIL3 VSS nmos_slvt nfin=160 asej={160*junction_area} adej={160*junction_area} psej={160*junction_perimeter} pdej={160*junction_perimeter} $ matches N301
N303 TAIL3 VBN VSS VSS nmos_lvt nfin=120 asej={120*junction_area} adej={120*junction_area} psej={120*junction_perimeter} pdej={120*junction_perimeter} $ 1.1 mA from VBN, 4.4 mA for the ring
N304 VCTRL C90P VCTRL VSS nmos_lvt nfin=300 asej={300*junction_area} adej={300*junction_area} psej={300*junction_perimeter} pdej={300*junction_perimeter} $ tuning varactor, its C-V step covers VCTRL 0.20 to 0.35 V
N305 VSHIFT C90P VSHIFT VSS nmos_slvt nfin=440 asej={440*junction_area} adej={440*junction_area} psej={440*junction_perimeter} pdej={440*junction_perimeter} $ tuning varactor, its C-V step covers VCTRL 0.35 to 0.50 V
N306 VFINE C90P VFINE VSS nmos_slvt nfin=480 asej={480*junction_area} adej={480*junction_area} psej={480*junction_perimeter} pdej={480*junction_perimeter} $ fine varactor, slvt for the most range above 0.35 V, half a band step at ss and -40 C
N307 VSS C90P VSS VSS nmos_slvt nfin=850 asej={850*junction_area} adej={850*junction_area} psej={850*junction_perimeter} pdej={850*junction_perimeter} $ load varactor, always inverted, offsets the drift
N308 SELECT0 C90P SELECT0 VSS nmos_slvt nfin=60 asej={60*junction_area} adej={60*junction_area} psej={60*junction_perimeter} pdej={60*junction_perimeter} $ band varactor, inverted when SELECT0 is low, 55 to 90 MHz a step
N309 SELECT1 C90P SELECT1 VSS nmos_slvt nfin=120 asej={120*junction_area} adej={120*junction_area} psej={120*junction_perimeter} pdej={120*junction_perimeter} $ band varactor, inverted when SELECT1 is low, twice the SELECT0 one
N310 SELECT2 C90P SELECT2 VSS nmos_slvt nfin=240 asej={240*junction_area} adej={240*junction_area} psej={240*junction_perimeter} pdej={240*junction_perimeter} $ band varactor, inverted when SELECT2 is low, four times the SELECT0 one
C3P C90P VSS {10f*cscale} $ fixed load, narrows the spread over the corners
N311 VCTRL C90N VCTRL VSS nmos_lvt nfin=300 asej={300*junction_area} adej={300*junction_area} psej={300*junction_perimeter} pdej={300*junction_perimeter} $ tuning varactor, its C-V step covers VCTRL 0.20 to 0.35 V
N312 VSHIFT C90N VSHIFT VSS nmos_slvt nfin=440 asej={440*junction_area} adej={440*junction_area} psej={440*junction_perimeter} pdej={440*junction_perimeter} $ tuning varactor, its C-V step covers VCTRL 0.35 to 0.50 V
N313 VFINE C90N VFINE VSS nmos_slvt nfin=480 asej={480*junction_area} adej={480*junction_area} psej={480*junction_perimeter} pdej={480*junction_perimeter} $ fine varactor, slvt for the most range above 0.35 V, half a band step at ss and -40 C
N314 VSS C90N VSS VSS nmos_slvt nfin=850 asej={850*junction_area} adej={850*junction_area} psej={850*junction_perimeter} pdej={850*junction_perimeter} $ load varactor, always inverted, offsets the drift
N315 SELECT0 C90N SELECT0 VSS nmos_slvt nfin=60 asej={60*junction_area} adej={60*junction_area} psej={60*junction_perimeter} pdej={60*junction_perimeter} $ band varactor, inverted when SELECT0 is low, 55 to 90 MHz a step
N316 SELECT1 C90N SELECT1 VSS nmos_slvt nfin=120 asej={120*junction_area} adej={120*junction_area} psej={120*junction_perimeter} pdej={120*junction_perimeter} $ band varactor, inverted when SELECT1 is low, twice the SELECT0 one
N317 SELECT2 C90N SELECT2 VSS nmos_slvt nfin=240 asej={240*junction_area} adej={240*junction_area} psej={240*junction_perimeter} pdej={240*junction_perimeter} $ band varactor, inverted when SELECT2 is low, four times the SELECT0 one
C3N C90N VSS {10f*cscale} $ fixed load, narrows the spread over the corners

* STAGE 4 (C135)
R41 VDD C135P {320*rscale} $ I x R of 0.35 V, 0.28 V swing with partial steering
R42 VDD C135N {320*rscale} $ matches R41
N401 C135N C90P TAIL4 VSS nmos_slvt nfin=160 asej={160*junction_area} adej={160*junction_area} psej={160*junction_perimeter} pdej={160*junction_perimeter} $ slvt pair, a bare ring drifts 3.5% from -40 to 105 C against 5.6% with lvt
N402 C135P C90N TAIL4 VSS nmos_slvt nfin=160 asej={160*junction_area} adej={160*junction_area} psej={160*junction_perimeter} pdej={160*junction_perimeter} $ matches N401
N403 TAIL4 VBN VSS VSS nmos_lvt nfin=120 asej={120*junction_area} adej={120*junction_area} psej={120*junction_perimeter} pdej={120*junction_perimeter} $ 1.1 mA from VBN, 4.4 mA for the ring
N404 VCTRL C135P VCTRL VSS nmos_lvt nfin=300 asej={300*junction_area} adej={300*junction_area} psej={300*junction_perimeter} pdej={300*junction_perimeter} $ tuning varactor, its C-V step covers VCTRL 0.20 to 0.35 V
N405 VSHIFT C135P VSHIFT VSS nmos_slvt nfin=440 asej={440*junction_area} adej={440*junction_area} psej={440*junction_perimeter} pdej={440*junction_perimeter} $ tuning varactor, its C-V step covers VCTRL 0.35 to 0.50 V
N406 VFINE C135P VFINE VSS nmos_slvt nfin=480 asej={480*junction_area} adej={480*junction_area} psej={480*junction_perimeter} pdej={480*junction_perimeter} $ fine varactor, slvt for the most range above 0.35 V, half a band step at ss and -40 C
N407 VSS C135P VSS VSS nmos_slvt nfin=850 asej={850*junction_area} adej={850*junction_area} psej={850*junction_perimeter} pdej={850*junction_perimeter} $ load varactor, always inverted, offsets the drift
N408 SELECT0 C135P SELECT0 VSS nmos_slvt nfin=60 asej={60*junction_area} adej={60*junction_area} psej={60*junction_perimeter} pdej={60*junction_perimeter} $ band varactor, inverted when SELECT0 is low, 55 to 90 MHz a step
N409 SELECT1 C135P SELECT1 VSS nmos_slvt nfin=120 asej={120*junction_area} adej={120*junction_area} psej={120*junction_perimeter} pdej={120*junction_perimeter} $ band varactor, inverted when SELECT1 is low, twice the SELECT0 one
N410 SELECT2 C135P SELECT2 VSS nmos_slvt nfin=240 asej={240*junction_area} adej={240*junction_area} psej={240*junction_perimeter} pdej={240*junction_perimeter} $ band varactor, inverted when SELECT2 is low, four times the SELECT0 one
C4P C135P VSS {10f*cscale} $ fixed load, narrows the spread over the corners
N411 VCTRL C135N VCTRL VSS nmos_lvt nfin=300 asej={300*junction_area} adej={300*junction_area} psej={300*junction_perimeter} pdej={300*junction_perimeter} $ tuning varactor, its C-V step covers VCTRL 0.20 to 0.35 V
N412 VSHIFT C135N VSHIFT VSS nmos_slvt nfin=440 asej={440*junction_area} adej={440*junction_area} psej={440*junction_perimeter} pdej={440*junction_perimeter} $ tuning varactor, its C-V step covers VCTRL 0.35 to 0.50 V
N413 VFINE C135N VFINE VSS nmos_slvt nfin=480 asej={480*junction_area} adej={480*junction_area} psej={480*junction_perimeter} pdej={480*junction_perimeter} $ fine varactor, slvt for the most range above 0.35 V, half a band step at ss and -40 C
N414 VSS C135N VSS VSS nmos_slvt nfin=850 asej={850*junction_area} adej={850*junction_area} psej={850*junction_perimeter} pdej={850*junction_perimeter} $ load varactor, always inverted, offsets the drift
N415 SELECT0 C135N SELECT0 VSS nmos_slvt nfin=60 asej={60*junction_area} adej={60*junction_area} psej={60*junction_perimeter} pdej={60*junction_perimeter} $ band varactor, inverted when SELECT0 is low, 55 to 90 MHz a step
N416 SELECT1 C135N SELECT1 VSS nmos_slvt nfin=120 asej={120*junction_area} adej={120*junction_area} psej={120*junction_perimeter} pdej={120*junction_perimeter} $ band varactor, inverted when SELECT1 is low, twice the SELECT0 one
N417 SELECT2 C135N SELECT2 VSS nmos_slvt nfin=240 asej={240*junction_area} adej={240*junction_area} psej={240*junction_perimeter} pdej={240*junction_perimeter} $ band varactor, inverted when SELECT2 is low, four times the SELECT0 one
C4N C135N VSS {10f*cscale} $ fixed load, narrows the spread over the corners

* WIRE LOAD
Cw1 VCTRL VSS {cwire*cscale}
Cw2 VFINE VSS {cwire*cscale}
Cw3 VSHIFT VSS {cwire*cscale}
Cw4 BAND0 VSS {cwire*cscale}
Cw5 BAND1 VSS {cwire*cscale}
Cw6 BAND2 VSS {cwire*cscale}
Cw7 BAND0N VSS {cwire*cscale}
Cw8 BAND1N VSS {cwire*cscale}
Cw9 BAND2N VSS {cwire*cscale}
Cw10 SELECT0 VSS {cwire*cscale}
Cw11 SELECT1 VSS {cwire*cscale}
Cw12 SELECT2 VSS {cwire*cscale}
Cw13 C0P VSS {cwire*cscale}
Cw14 C0N VSS {cwire*cscale}
Cw15 C45P VSS {cwire*cscale}
Cw16 C45N VSS {cwire*cscale}
Cw17 C90P VSS {cwire*cscale}
Cw18 C90N VSS {cwire*cscale}
Cw19 C135P VSS {cwire*cscale}
Cw20 C135N VSS {cwire*cscale}
Cw21 TAIL1 VSS {cwire*cscale}
Cw22 TAIL2 VSS {cwire*cscale}
Cw23 TAIL3 VSS {cwire*cscale}
Cw24 TAIL4 VSS {cwire*cscale}
Cw25 VBN VSS {cwire*cscale}
.ends
