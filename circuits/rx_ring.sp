.subckt rx_ring VCTRL BAND0 BAND1 BAND2 C0P C0N C45P C45N C90P C90N C135P C135N VBN VDD VSS
* The balanced operating point is the loop's only DC state, and a transient can sit on it.
* Start a transient with stage 1 unbalanced, .ic v(C0P)=0.7 v(C0N)=0.4, and the ring reaches
* full swing within a nanosecond. Decks with this cell need .option pivrel=0.1, because
* the varactors' internal nodes leave the matrix ill-conditioned at ff_cold and the operating
* point fails for some bands with the default pivoting.

* BAND INPUT INVERTERS
N001 BAND0N BAND0 VDD VDD pmos_lvt nfin=2 $ light load on the CMOS band input
N002 BAND0N BAND0 VSS VSS nmos_lvt nfin=2 $ matches the PMOS
N011 BAND1N BAND1 VDD VDD pmos_lvt nfin=2 $ light load on the CMOS band input
N012 BAND1N BAND1 VSS VSS nmos_lvt nfin=2 $ matches the PMOS
N021 BAND2N BAND2 VDD VDD pmos_lvt nfin=2 $ light load on the CMOS band input
N022 BAND2N BAND2 VSS VSS nmos_lvt nfin=2 $ matches the PMOS

* CAPACITOR SELECTS
* A select net low switches its varactors in. A pair term is low only when both of its bits
* are low. The pair terms bend the band table, so that the steps stay under 300 MHz at the
* top while the low bands still overlap by more than half a step.
N030 SELECT0 BAND0N VDD VDD pmos_lvt nfin=4 $ static, a band change settles in a few ns
N031 SELECT0 BAND0N VSS VSS nmos_lvt nfin=4 $ matches the PMOS
N032 SELECT1 BAND1N VDD VDD pmos_lvt nfin=4 $ static, a band change settles in a few ns
N033 SELECT1 BAND1N VSS VSS nmos_lvt nfin=4 $ matches the PMOS
N034 SELECT2 BAND2N VDD VDD pmos_lvt nfin=4 $ static, a band change settles in a few ns
N035 SELECT2 BAND2N VSS VSS nmos_lvt nfin=4 $ matches the PMOS
N036 SELECT01 BAND0N VDD VDD pmos_lvt nfin=4 $ NAND of the inverted bits gives their OR
N037 SELECT01 BAND1N VDD VDD pmos_lvt nfin=4 $ NAND pull-up
N038 SELECT01 BAND0N STACK01 VSS nmos_lvt nfin=4 $ NAND pull-down
N039 STACK01 BAND1N VSS VSS nmos_lvt nfin=4 $ NAND pull-down
N040 SELECT02 BAND0N VDD VDD pmos_lvt nfin=4 $ NAND of the inverted bits gives their OR
N041 SELECT02 BAND2N VDD VDD pmos_lvt nfin=4 $ NAND pull-up
N042 SELECT02 BAND0N STACK02 VSS nmos_lvt nfin=4 $ NAND pull-down
N043 STACK02 BAND2N VSS VSS nmos_lvt nfin=4 $ NAND pull-down
N044 SELECT12 BAND1N VDD VDD pmos_lvt nfin=4 $ NAND of the inverted bits gives their OR
N045 SELECT12 BAND2N VDD VDD pmos_lvt nfin=4 $ NAND pull-up
N046 SELECT12 BAND1N STACK12 VSS nmos_lvt nfin=4 $ NAND pull-down
N047 STACK12 BAND2N VSS VSS nmos_lvt nfin=4 $ NAND pull-down

* The band and tuning capacitance are MOS varactors, which do not follow cscale. The bands
* therefore move less over corners than R x C would, band 0 by 0.94 times at ss_hot and
* 1.02 times at ff_cold, band 7 by 0.84 and 1.21 times.

* STAGE 1 (C0), CROSSED INPUT CLOSES THE LOOP
R11 VDD C0P {320*rscale} $ I x R of 0.35 V, 0.29 V swing with partial steering
R12 VDD C0N {320*rscale} $ matches R11
N101 C0N C135N TAIL1 VSS nmos_lvt nfin=160 $ wide pair, small-signal gain above 2
N102 C0P C135P TAIL1 VSS nmos_lvt nfin=160 $ matches N101
N103 TAIL1 VBN VSS VSS nmos_lvt nfin=120 $ 1.1 mA from VBN, 4.4 mA for the ring
N104 VCTRL C0P VCTRL VSS nmos_slvt nfin=520 $ tuning varactor, slvt puts its C-V step inside 0.20 to 0.50 V
N105 C0P SELECT0 C0P VDD pmos_lvt nfin=160 $ band varactor, inverted when SELECT0 is low
N106 C0P SELECT1 C0P VDD pmos_lvt nfin=342 $ band varactor, inverted when SELECT1 is low
N107 C0P SELECT2 C0P VDD pmos_lvt nfin=742 $ band varactor, inverted when SELECT2 is low
N108 C0P SELECT01 C0P VDD pmos_lvt nfin=18 $ band varactor, inverted when SELECT01 is low
N109 C0P SELECT02 C0P VDD pmos_lvt nfin=45 $ band varactor, inverted when SELECT02 is low
N110 C0P SELECT12 C0P VDD pmos_lvt nfin=85 $ band varactor, inverted when SELECT12 is low
C1P C0P VSS {52f*cscale} $ fixed load, places band 7
N111 VCTRL C0N VCTRL VSS nmos_slvt nfin=520 $ tuning varactor, slvt puts its C-V step inside 0.20 to 0.50 V
N112 C0N SELECT0 C0N VDD pmos_lvt nfin=160 $ band varactor, inverted when SELECT0 is low
N113 C0N SELECT1 C0N VDD pmos_lvt nfin=342 $ band varactor, inverted when SELECT1 is low
N114 C0N SELECT2 C0N VDD pmos_lvt nfin=742 $ band varactor, inverted when SELECT2 is low
N115 C0N SELECT01 C0N VDD pmos_lvt nfin=18 $ band varactor, inverted when SELECT01 is low
N116 C0N SELECT02 C0N VDD pmos_lvt nfin=45 $ band varactor, inverted when SELECT02 is low
N117 C0N SELECT12 C0N VDD pmos_lvt nfin=85 $ band varactor, inverted when SELECT12 is low
C1N C0N VSS {52f*cscale} $ fixed load, places band 7

* STAGE 2 (C45)
R21 VDD C45P {320*rscale} $ I x R of 0.35 V, 0.29 V swing with partial steering
R22 VDD C45N {320*rscale} $ matches R21
N201 C45N C0P TAIL2 VSS nmos_lvt nfin=160 $ wide pair, small-signal gain above 2
N202 C45P C0N TAIL2 VSS nmos_lvt nfin=160 $ matches N201
N203 TAIL2 VBN VSS VSS nmos_lvt nfin=120 $ 1.1 mA from VBN, 4.4 mA for the ring
N204 VCTRL C45P VCTRL VSS nmos_slvt nfin=520 $ tuning varactor, slvt puts its C-V step inside 0.20 to 0.50 V
N205 C45P SELECT0 C45P VDD pmos_lvt nfin=160 $ band varactor, inverted when SELECT0 is low
N206 C45P SELECT1 C45P VDD pmos_lvt nfin=342 $ band varactor, inverted when SELECT1 is low
N207 C45P SELECT2 C45P VDD pmos_lvt nfin=742 $ band varactor, inverted when SELECT2 is low
N208 C45P SELECT01 C45P VDD pmos_lvt nfin=18 $ band varactor, inverted when SELECT01 is low
N209 C45P SELECT02 C45P VDD pmos_lvt nfin=45 $ band varactor, inverted when SELECT02 is low
N210 C45P SELECT12 C45P VDD pmos_lvt nfin=85 $ band varactor, inverted when SELECT12 is low
C2P C45P VSS {52f*cscale} $ fixed load, places band 7
N211 VCTRL C45N VCTRL VSS nmos_slvt nfin=520 $ tuning varactor, slvt puts its C-V step inside 0.20 to 0.50 V
N212 C45N SELECT0 C45N VDD pmos_lvt nfin=160 $ band varactor, inverted when SELECT0 is low
N213 C45N SELECT1 C45N VDD pmos_lvt nfin=342 $ band varactor, inverted when SELECT1 is low
N214 C45N SELECT2 C45N VDD pmos_lvt nfin=742 $ band varactor, inverted when SELECT2 is low
N215 C45N SELECT01 C45N VDD pmos_lvt nfin=18 $ band varactor, inverted when SELECT01 is low
N216 C45N SELECT02 C45N VDD pmos_lvt nfin=45 $ band varactor, inverted when SELECT02 is low
N217 C45N SELECT12 C45N VDD pmos_lvt nfin=85 $ band varactor, inverted when SELECT12 is low
C2N C45N VSS {52f*cscale} $ fixed load, places band 7

* STAGE 3 (C90)
R31 VDD C90P {320*rscale} $ I x R of 0.35 V, 0.29 V swing with partial steering
R32 VDD C90N {320*rscale} $ matches R31
N301 C90N C45P TAIL3 VSS nmos_lvt nfin=160 $ wide pair, small-signal gain above 2
N302 C90P C45N TAIL3 VSS nmos_lvt nfin=160 $ matches N301
N303 TAIL3 VBN VSS VSS nmos_lvt nfin=120 $ 1.1 mA from VBN, 4.4 mA for the ring
N304 VCTRL C90P VCTRL VSS nmos_slvt nfin=520 $ tuning varactor, slvt puts its C-V step inside 0.20 to 0.50 V
N305 C90P SELECT0 C90P VDD pmos_lvt nfin=160 $ band varactor, inverted when SELECT0 is low
N306 C90P SELECT1 C90P VDD pmos_lvt nfin=342 $ band varactor, inverted when SELECT1 is low
N307 C90P SELECT2 C90P VDD pmos_lvt nfin=742 $ band varactor, inverted when SELECT2 is low
N308 C90P SELECT01 C90P VDD pmos_lvt nfin=18 $ band varactor, inverted when SELECT01 is low
N309 C90P SELECT02 C90P VDD pmos_lvt nfin=45 $ band varactor, inverted when SELECT02 is low
N310 C90P SELECT12 C90P VDD pmos_lvt nfin=85 $ band varactor, inverted when SELECT12 is low
C3P C90P VSS {52f*cscale} $ fixed load, places band 7
N311 VCTRL C90N VCTRL VSS nmos_slvt nfin=520 $ tuning varactor, slvt puts its C-V step inside 0.20 to 0.50 V
N312 C90N SELECT0 C90N VDD pmos_lvt nfin=160 $ band varactor, inverted when SELECT0 is low
N313 C90N SELECT1 C90N VDD pmos_lvt nfin=342 $ band varactor, inverted when SELECT1 is low
N314 C90N SELECT2 C90N VDD pmos_lvt nfin=742 $ band varactor, inverted when SELECT2 is low
N315 C90N SELECT01 C90N VDD pmos_lvt nfin=18 $ band varactor, inverted when SELECT01 is low
N316 C90N SELECT02 C90N VDD pmos_lvt nfin=45 $ band varactor, inverted when SELECT02 is low
N317 C90N SELECT12 C90N VDD pmos_lvt nfin=85 $ band varactor, inverted when SELECT12 is low
C3N C90N VSS {52f*cscale} $ fixed load, places band 7

* STAGE 4 (C135)
R41 VDD C135P {320*rscale} $ I x R of 0.35 V, 0.29 V swing with partial steering
R42 VDD C135N {320*rscale} $ matches R41
N401 C135N C90P TAIL4 VSS nmos_lvt nfin=160 $ wide pair, small-signal gain above 2
N402 C135P C90N TAIL4 VSS nmos_lvt nfin=160 $ matches N401
N403 TAIL4 VBN VSS VSS nmos_lvt nfin=120 $ 1.1 mA from VBN, 4.4 mA for the ring
N404 VCTRL C135P VCTRL VSS nmos_slvt nfin=520 $ tuning varactor, slvt puts its C-V step inside 0.20 to 0.50 V
N405 C135P SELECT0 C135P VDD pmos_lvt nfin=160 $ band varactor, inverted when SELECT0 is low
N406 C135P SELECT1 C135P VDD pmos_lvt nfin=342 $ band varactor, inverted when SELECT1 is low
N407 C135P SELECT2 C135P VDD pmos_lvt nfin=742 $ band varactor, inverted when SELECT2 is low
N408 C135P SELECT01 C135P VDD pmos_lvt nfin=18 $ band varactor, inverted when SELECT01 is low
N409 C135P SELECT02 C135P VDD pmos_lvt nfin=45 $ band varactor, inverted when SELECT02 is low
N410 C135P SELECT12 C135P VDD pmos_lvt nfin=85 $ band varactor, inverted when SELECT12 is low
C4P C135P VSS {52f*cscale} $ fixed load, places band 7
N411 VCTRL C135N VCTRL VSS nmos_slvt nfin=520 $ tuning varactor, slvt puts its C-V step inside 0.20 to 0.50 V
N412 C135N SELECT0 C135N VDD pmos_lvt nfin=160 $ band varactor, inverted when SELECT0 is low
N413 C135N SELECT1 C135N VDD pmos_lvt nfin=342 $ band varactor, inverted when SELECT1 is low
N414 C135N SELECT2 C135N VDD pmos_lvt nfin=742 $ band varactor, inverted when SELECT2 is low
N415 C135N SELECT01 C135N VDD pmos_lvt nfin=18 $ band varactor, inverted when SELECT01 is low
N416 C135N SELECT02 C135N VDD pmos_lvt nfin=45 $ band varactor, inverted when SELECT02 is low
N417 C135N SELECT12 C135N VDD pmos_lvt nfin=85 $ band varactor, inverted when SELECT12 is low
C4N C135N VSS {52f*cscale} $ fixed load, places band 7

* WIRE LOAD
Cw1 VCTRL VSS {cwire*cscale}
Cw2 BAND0 VSS {cwire*cscale}
Cw3 BAND1 VSS {cwire*cscale}
Cw4 BAND2 VSS {cwire*cscale}
Cw5 BAND0N VSS {cwire*cscale}
Cw6 BAND1N VSS {cwire*cscale}
Cw7 BAND2N VSS {cwire*cscale}
Cw8 SELECT0 VSS {cwire*cscale}
Cw9 SELECT1 VSS {cwire*cscale}
Cw10 SELECT2 VSS {cwire*cscale}
Cw11 SELECT01 VSS {cwire*cscale}
Cw12 SELECT02 VSS {cwire*cscale}
Cw13 SELECT12 VSS {cwire*cscale}
Cw14 STACK01 VSS {cwire*cscale}
Cw15 STACK02 VSS {cwire*cscale}
Cw16 STACK12 VSS {cwire*cscale}
Cw17 C0P VSS {cwire*cscale}
Cw18 C0N VSS {cwire*cscale}
Cw19 C45P VSS {cwire*cscale}
Cw20 C45N VSS {cwire*cscale}
Cw21 C90P VSS {cwire*cscale}
Cw22 C90N VSS {cwire*cscale}
Cw23 C135P VSS {cwire*cscale}
Cw24 C135N VSS {cwire*cscale}
Cw25 TAIL1 VSS {cwire*cscale}
Cw26 TAIL2 VSS {cwire*cscale}
Cw27 TAIL3 VSS {cwire*cscale}
Cw28 TAIL4 VSS {cwire*cscale}
Cw29 VBN VSS {cwire*cscale}
.ends
