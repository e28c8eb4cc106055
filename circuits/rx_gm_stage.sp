.subckt rx_gm_cal_gate OPENP OPENN CLOSEP CLOSEN OUTP OUTN VBNCAL VDD VSS
* AND OF TWO PHASES
* The phases come from the shared slicers, so the pairs can be large without loading the ring.
R1 VDD ANDP {8.125k*rscale} $ 3.25 times the N load, a little past midway, holds the ERR to REF width ratio within 1% of 3 : 2 at every corner
R2 VDD ANDN {2.5k*rscale} $ 0.2 V either side of the threshold at 40 uA
N1 ANDN OPENP OPEN VSS nmos_lvt nfin=8 asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter} $ opening phase steers 40 uA, eight fins for 7 mV sigma
N2 ANDP OPENN OPEN VSS nmos_lvt nfin=8 asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter} $ opening phase steers 40 uA, eight fins for 7 mV sigma
N3 OPEN VBNCAL VSS VSS nmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ 40 uA from VBN
N4 ANDN CLOSEP CLOSE VSS nmos_lvt nfin=8 asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter} $ closing phase, the same pair as the opening one
N5 ANDP CLOSEN CLOSE VSS nmos_lvt nfin=8 asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter} $ closing phase, the same pair as the opening one
N6 CLOSE VBNCAL VSS VSS nmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ 40 uA from VBN
* BUFFER TO THE DETECTOR'S LEVELS
R3 VDD OUTP {1.875k*rscale} $ 0.3 V at 160 uA, the PD input levels VDD and VDD - 0.3 V
R4 VDD OUTN {1.875k*rscale} $ 0.3 V at 160 uA, the PD input levels VDD and VDD - 0.3 V
N7 OUTN ANDP BUFFER VSS nmos_lvt nfin=16 asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter} $ sixteen fins, 5 mV sigma
N8 OUTP ANDN BUFFER VSS nmos_lvt nfin=16 asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter} $ sixteen fins, 5 mV sigma
N9 BUFFER VBNCAL VSS VSS nmos_lvt nfin=16 asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter} $ 160 uA from VBN, drawn in CAL only
* WIRE LOADS
Cw1 ANDP VSS {cwire*cscale}
Cw2 ANDN VSS {cwire*cscale}
Cw3 OPEN VSS {cwire*cscale}
Cw4 CLOSE VSS {cwire*cscale}
Cw5 BUFFER VSS {cwire*cscale}
.ends

.subckt rx_gm_err_path PDP PDN CALP CALN SUM DUMP NBIAS TRIM0 TRIM1 TRIM2 PDEN PDENB CALEN CALENB VDD VSS
* TAIL AND TRIM
N1 TAIL NBIAS SOURCE VSS nmos_lvt nfin=45 asej={45*junction_area} adej={45*junction_area} psej={45*junction_perimeter} pdej={45*junction_perimeter} $ 90% of I_E, so that the seeds' codes centre over the corners
R1 SOURCE VSS {2.778k*rscale} $ 0.1 V degeneration cuts tail mismatch threefold
N2 TRIM0TAIL NBIAS TRIM0SOURCE VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ TRIM0, 4% of I_E
R2 TRIM0SOURCE VSS {62.5k*rscale} $ tail degeneration per fin
N3 TAIL TRIM0 TRIM0TAIL VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ TRIM0 switch, under 5 mV drop
N4 TRIM1TAIL NBIAS TRIM1SOURCE VSS nmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ TRIM1, 8% of I_E
R3 TRIM1SOURCE VSS {31.25k*rscale} $ tail degeneration per fin
N5 TAIL TRIM1 TRIM1TAIL VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ TRIM1 switch, under 5 mV drop
N6 TRIM2TAIL NBIAS TRIM2SOURCE VSS nmos_lvt nfin=8 asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter} $ TRIM2, 16% of I_E
R4 TRIM2SOURCE VSS {15.62k*rscale} $ tail degeneration per fin
N7 TAIL TRIM2 TRIM2TAIL VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ TRIM2 switch, under 5 mV drop
* CAL IMBALANCE
* Push gets half a trim step more in CAL, so the lowest code at which push wins lies
* within half a step of balance.
N24 CALTAIL NBIAS CALSOURCE VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ 2% of I_E
R5 CALSOURCE VSS {125k*rscale} $ tail degeneration per fin
N25 TAIL CALEN CALTAIL VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ CAL switch, as the trim switches
* STEERING PAIRS
N8 SUM PDGATEP TAIL VSS nmos_lvt nfin=12 asej={12*junction_area} adej={12*junction_area} psej={12*junction_perimeter} pdej={12*junction_perimeter} $ 3.4 uA a fin keeps the off side under 0.1% of the tail
N9 DUMP PDGATEN TAIL VSS nmos_lvt nfin=12 asej={12*junction_area} adej={12*junction_area} psej={12*junction_perimeter} pdej={12*junction_perimeter} $ dump side
N10 SUM CALGATEP TAIL VSS nmos_lvt nfin=12 asej={12*junction_area} adej={12*junction_area} psej={12*junction_perimeter} pdej={12*junction_perimeter} $ CAL pair, as the PD pair
N11 DUMP CALGATEN TAIL VSS nmos_lvt nfin=12 asej={12*junction_area} adej={12*junction_area} psej={12*junction_perimeter} pdej={12*junction_perimeter} $ dump side
* INPUT SWITCHES
N12 PDP PDEN PDGATEP VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ PD input switch, under 1 ps with the pair gate
N13 PDP PDENB PDGATEP VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ PD input switch, carries the high level
N14 PDGATEP PDENB VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ holds the idle pair off, so its source never floats
N15 PDN PDEN PDGATEN VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ PD input switch, under 1 ps with the pair gate
N16 PDN PDENB PDGATEN VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ PD input switch, carries the high level
N17 PDGATEN PDENB VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ holds the idle pair off, so its source never floats
N18 CALP CALEN CALGATEP VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ CAL input switch, under 1 ps with the pair gate
N19 CALP CALENB CALGATEP VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ CAL input switch, carries the high level
N20 CALGATEP CALENB VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ holds the idle pair off, so its source never floats
N21 CALN CALEN CALGATEN VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ CAL input switch, under 1 ps with the pair gate
N22 CALN CALENB CALGATEN VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ CAL input switch, carries the high level
N23 CALGATEN CALENB VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ holds the idle pair off, so its source never floats
* WIRE LOADS
Cw1 TRIM0TAIL VSS {cwire*cscale}
Cw2 TRIM0SOURCE VSS {cwire*cscale}
Cw3 TRIM1TAIL VSS {cwire*cscale}
Cw4 TRIM1SOURCE VSS {cwire*cscale}
Cw5 TRIM2TAIL VSS {cwire*cscale}
Cw6 TRIM2SOURCE VSS {cwire*cscale}
Cw7 TAIL VSS {cwire*cscale}
Cw8 SOURCE VSS {cwire*cscale}
Cw9 PDGATEP VSS {cwire*cscale}
Cw10 PDGATEN VSS {cwire*cscale}
Cw11 CALGATEP VSS {cwire*cscale}
Cw12 CALGATEN VSS {cwire*cscale}
Cw13 CALTAIL VSS {cwire*cscale}
Cw14 CALSOURCE VSS {cwire*cscale}
.ends

.subckt rx_gm_ref_path PDP PDN CALP CALN SUM DUMP NBIAS PDEN PDENB CALEN CALENB VDD VSS
* TAIL
N1 TAIL NBIAS SOURCE VSS nmos_lvt nfin=75 asej={75*junction_area} adej={75*junction_area} psej={75*junction_perimeter} pdej={75*junction_perimeter} $ 1.5 times the nominal ERR tail
R1 SOURCE VSS {1.667k*rscale} $ tail degeneration per fin
* STEERING PAIRS
N2 SUM PDGATEP TAIL VSS nmos_lvt nfin=18 asej={18*junction_area} adej={18*junction_area} psej={18*junction_perimeter} pdej={18*junction_perimeter} $ 3.4 uA a fin keeps the off side under 0.1% of the tail
N3 DUMP PDGATEN TAIL VSS nmos_lvt nfin=18 asej={18*junction_area} adej={18*junction_area} psej={18*junction_perimeter} pdej={18*junction_perimeter} $ dump side
N4 SUM CALGATEP TAIL VSS nmos_lvt nfin=18 asej={18*junction_area} adej={18*junction_area} psej={18*junction_perimeter} pdej={18*junction_perimeter} $ CAL pair, as the PD pair
N5 DUMP CALGATEN TAIL VSS nmos_lvt nfin=18 asej={18*junction_area} adej={18*junction_area} psej={18*junction_perimeter} pdej={18*junction_perimeter} $ dump side
* INPUT SWITCHES
N6 PDP PDEN PDGATEP VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ PD input switch, under 1 ps with the pair gate
N7 PDP PDENB PDGATEP VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ PD input switch, carries the high level
N8 PDGATEP PDENB VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ holds the idle pair off, so its source never floats
N9 PDN PDEN PDGATEN VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ PD input switch, under 1 ps with the pair gate
N10 PDN PDENB PDGATEN VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ PD input switch, carries the high level
N11 PDGATEN PDENB VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ holds the idle pair off, so its source never floats
N12 CALP CALEN CALGATEP VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ CAL input switch, under 1 ps with the pair gate
N13 CALP CALENB CALGATEP VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ CAL input switch, carries the high level
N14 CALGATEP CALENB VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ holds the idle pair off, so its source never floats
N15 CALN CALEN CALGATEN VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ CAL input switch, under 1 ps with the pair gate
N16 CALN CALENB CALGATEN VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ CAL input switch, carries the high level
N17 CALGATEN CALENB VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ holds the idle pair off, so its source never floats
* WIRE LOADS
Cw1 TAIL VSS {cwire*cscale}
Cw2 SOURCE VSS {cwire*cscale}
Cw3 PDGATEP VSS {cwire*cscale}
Cw4 PDGATEN VSS {cwire*cscale}
Cw5 CALGATEP VSS {cwire*cscale}
Cw6 CALGATEN VSS {cwire*cscale}
.ends

.subckt rx_gm_phase_slicer INP INN OUTP OUTN VBNCAL VDD VSS
* FIRST STAGE ON THE RING PHASE
N1 PREN INP SLICE VSS nmos_lvt nfin=12 asej={12*junction_area} adej={12*junction_area} psej={12*junction_perimeter} pdej={12*junction_perimeter} $ as the six 2-fin gate pairs it replaces, so the ring's load is unchanged
N2 PREP INN SLICE VSS nmos_lvt nfin=12 asej={12*junction_area} adej={12*junction_area} psej={12*junction_perimeter} pdej={12*junction_perimeter} $ as the six 2-fin gate pairs it replaces, so the ring's load is unchanged
N3 SLICE VBNCAL VSS VSS nmos_lvt nfin=6 asej={6*junction_area} adej={6*junction_area} psej={6*junction_perimeter} pdej={6*junction_perimeter} $ 60 uA, as six gate tails
R1 VDD PREN {5k*rscale} $ 0.3 V at 60 uA
R2 VDD PREP {5k*rscale} $ 0.3 V at 60 uA
* SECOND STAGE
N4 OUTN PREP STAGE VSS nmos_lvt nfin=16 asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter} $ second stage, steepens the edges four times
N5 OUTP PREN STAGE VSS nmos_lvt nfin=16 asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter} $ second stage, steepens the edges four times
N6 STAGE VBNCAL VSS VSS nmos_lvt nfin=16 asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter} $ 160 uA
R3 VDD OUTN {1.875k*rscale} $ 0.3 V at 160 uA
R4 VDD OUTP {1.875k*rscale} $ 0.3 V at 160 uA
* WIRE LOADS
Cw1 PREP VSS {cwire*cscale}
Cw2 PREN VSS {cwire*cscale}
Cw3 OUTP VSS {cwire*cscale}
Cw4 OUTN VSS {cwire*cscale}
Cw5 SLICE VSS {cwire*cscale}
Cw6 STAGE VSS {cwire*cscale}
.ends

.subckt rx_gm_stage E0P E0N E1P E1N E2P E2N E3P E3N F0P F0N F1P F1N F2P F2N F3P F3N C0P C0N C45P C45N C90P C90N C135P C135N MODE0 MODE1 TRIM0 TRIM1 TRIM2 FUP FDN OUT VBN VDD VSS
* MODE DECODE
N100 MODE0B MODE0 VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ static control, minimum size
N101 MODE0B MODE0 VDD VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ static control, minimum size
N102 MODE1B MODE1 VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ static control, minimum size
N103 MODE1B MODE1 VDD VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ static control, minimum size
N104 PDEN MODE0 VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ static control, minimum size
N105 PDEN MODE1 VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ static control, minimum size
N106 PDEN_STACK MODE0 VDD VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ two in series, doubled
N107 PDEN MODE1 PDEN_STACK VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ two in series, doubled
N108 FLLEN MODE0B VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ static control, minimum size
N109 FLLEN MODE1 VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ static control, minimum size
N110 FLLEN_STACK MODE0B VDD VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ two in series, doubled
N111 FLLEN MODE1 FLLEN_STACK VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ two in series, doubled
N112 CALEN MODE0 VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ static control, minimum size
N113 CALEN MODE1B VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ static control, minimum size
N114 CALEN_STACK MODE0 VDD VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ two in series, doubled
N115 CALEN MODE1B CALEN_STACK VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ two in series, doubled
N122 CALENB CALEN VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ static control, minimum size
N123 CALENB CALEN VDD VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ static control, minimum size
N124 PDENB PDEN VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ static control, minimum size
N125 PDENB PDEN VDD VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ static control, minimum size
* TAIL BIAS
N130 PBIAS VBN SVBN VSS nmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ 10 uA from VBN, four fins and degeneration for a 6% spread
R131 SVBN VSS {10k*rscale} $ 0.1 V degeneration
N131 PBIAS PBIAS SPBIAS VDD pmos_lvt nfin=8 asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter} $ PMOS reference for the local biases, sized for matching
R132 VDD SPBIAS {10k*rscale} $ 0.1 V degeneration
N132 NBIAS PBIAS SNBIASP VDD pmos_lvt nfin=8 asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter} $ 10 uA into the tail diode
R133 VDD SNBIASP {10k*rscale} $ as the reference
N133 NBIAS NBIAS SNBIAS VSS nmos_lvt nfin=12 asej={12*junction_area} adej={12*junction_area} psej={12*junction_perimeter} pdej={12*junction_perimeter} $ tail density, 0.8 uA a fin
R130 SNBIAS VSS {10.42k*rscale} $ tail degeneration per fin
C130 NBIAS VSS {1p*cscale} $ holds the tail gates against kick-back from 500 tail fins
C131 PBIAS VSS {100f*cscale} $ decouples the PMOS reference
* CAL PULSE GATES
N140 VBNCAL CALEN VBN VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ passes VBN to the CAL tails in CAL only
N141 VBNCAL CALENB VBN VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ passes VBN to the CAL tails in CAL only
N142 VBNCAL CALENB VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ turns the CAL tails off outside CAL
Xerrcal0 D0P D0N D135N D135P ERRCAL0P ERRCAL0N VBNCAL VDD VSS rx_gm_cal_gate
Xerrcal1 D90P D90N D45P D45N ERRCAL1P ERRCAL1N VBNCAL VDD VSS rx_gm_cal_gate
Xerrcal2 D0N D0P D135P D135N ERRCAL2P ERRCAL2N VBNCAL VDD VSS rx_gm_cal_gate
Xerrcal3 D90N D90P D45N D45P ERRCAL3P ERRCAL3N VBNCAL VDD VSS rx_gm_cal_gate
Xrefcal0 D45P D45N D135N D135P REFCAL0P REFCAL0N VBNCAL VDD VSS rx_gm_cal_gate
Xrefcal1 D135P D135N D45P D45N REFCAL1P REFCAL1N VBNCAL VDD VSS rx_gm_cal_gate
Xrefcal2 D45N D45P D135P D135N REFCAL2P REFCAL2N VBNCAL VDD VSS rx_gm_cal_gate
Xrefcal3 D135N D135P D45N D45P REFCAL3P REFCAL3N VBNCAL VDD VSS rx_gm_cal_gate
* CAL PHASE SLICERS
* One slicer per ring phase feeds every gate. Its offset delays one edge of the phase and
* advances the other, and each phase opens as many pulses of a path kind as it closes, so the
* offset leaves the summed ERR and the summed REF charge unchanged.
Xslicer0 C0P C0N D0P D0N VBNCAL VDD VSS rx_gm_phase_slicer
Xslicer45 C45P C45N D45P D45N VBNCAL VDD VSS rx_gm_phase_slicer
Xslicer90 C90P C90N D90P D90N VBNCAL VDD VSS rx_gm_phase_slicer
Xslicer135 C135P C135N D135P D135N VBNCAL VDD VSS rx_gm_phase_slicer
N720 VDD D0P DUMMY0 VSS nmos_lvt nfin=32 asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter} $ four gate pairs' load, so every slicer drives six
N721 VDD D0N DUMMY0 VSS nmos_lvt nfin=32 asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter} $ four gate pairs' load, so every slicer drives six
N722 DUMMY0 VBNCAL VSS VSS nmos_lvt nfin=16 asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter} $ 160 uA, as four gate tails
N730 VDD D90P DUMMY90 VSS nmos_lvt nfin=32 asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter} $ four gate pairs' load, so every slicer drives six
N731 VDD D90N DUMMY90 VSS nmos_lvt nfin=32 asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter} $ four gate pairs' load, so every slicer drives six
N732 DUMMY90 VBNCAL VSS VSS nmos_lvt nfin=16 asej={16*junction_area} adej={16*junction_area} psej={16*junction_perimeter} pdej={16*junction_perimeter} $ 160 uA, as four gate tails
* ERR PATHS
Xerr0 E0P E0N ERRCAL0P ERRCAL0N SUME DUMPE NBIAS TRIM0 TRIM1 TRIM2 PDEN PDENB CALEN CALENB VDD VSS rx_gm_err_path
Xerr1 E1P E1N ERRCAL1P ERRCAL1N SUME DUMPE NBIAS TRIM0 TRIM1 TRIM2 PDEN PDENB CALEN CALENB VDD VSS rx_gm_err_path
Xerr2 E2P E2N ERRCAL2P ERRCAL2N SUME DUMPE NBIAS TRIM0 TRIM1 TRIM2 PDEN PDENB CALEN CALENB VDD VSS rx_gm_err_path
Xerr3 E3P E3N ERRCAL3P ERRCAL3N SUME DUMPE NBIAS TRIM0 TRIM1 TRIM2 PDEN PDENB CALEN CALENB VDD VSS rx_gm_err_path
* REF PATHS
Xref0 F0P F0N REFCAL0P REFCAL0N SUMF DUMPF NBIAS PDEN PDENB CALEN CALENB VDD VSS rx_gm_ref_path
Xref1 F1P F1N REFCAL1P REFCAL1N SUMF DUMPF NBIAS PDEN PDENB CALEN CALENB VDD VSS rx_gm_ref_path
Xref2 F2P F2N REFCAL2P REFCAL2N SUMF DUMPF NBIAS PDEN PDENB CALEN CALENB VDD VSS rx_gm_ref_path
Xref3 F3P F3N REFCAL3P REFCAL3N SUMF DUMPF NBIAS PDEN PDENB CALEN CALENB VDD VSS rx_gm_ref_path
* FLL PUMP
N460 FUPGO FUP VDD VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ static control, minimum size
N461 FUPGO FLLEN VDD VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ static control, minimum size
N462 FUPGO FUP FUPGO_STACK VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ two in series, doubled
N463 FUPGO_STACK FLLEN VSS VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ two in series, doubled
N464 FUPA PBIAS SFUPA VDD pmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ half the PBIAS reference, 5 uA
R464 VDD SFUPA {20k*rscale} $ as the reference, at half the current
N465 FUPMID FUPGO FUPA VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ first of two in series, straight into OUT so the idle mirrors stay cut off in FLL
N469 OUT FUPGO FUPMID VDD pmos_sram nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ touches OUT, SRAM and four fins for 5 uA from 0.20 V up
N470 FUPMID FUPGO VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ clamps the middle node to VSS when idle, so the OUT device sits beyond off
N466 OUT FDN FDNA VSS nmos_sram nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ touches OUT, SRAM and four fins, straight from OUT so the idle mirrors stay cut off in FLL
N471 FDNA FDN VDD VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ clamps the middle node to VDD when idle, so the OUT device sits beyond off
N467 FDNA FLLEN FDNB VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ FLL gate
N468 FDNB NBIAS FDNS VSS nmos_lvt nfin=6 asej={6*junction_area} adej={6*junction_area} psej={6*junction_perimeter} pdej={6*junction_perimeter} $ 5 uA at the tail density
R460 FDNS VSS {20.83k*rscale} $ tail degeneration per fin
* DUMP LOADS
R540 VDD SRCDE {83.33*rscale} $ as the push reference, for three times the current
N540 DUMPE DUMPE SRCDE VDD pmos_slvt nfin=576 asej={576*junction_area} adej={576*junction_area} psej={576*junction_perimeter} pdej={576*junction_perimeter} $ holds the ERR dump drains at the SUME level, so both pair sides see one drain voltage
R541 VDD SRCDF {333.3*rscale} $ as the pull reference, for three times the current
N541 DUMPF DUMPF SRCDF VDD pmos_slvt nfin=576 asej={576*junction_area} adej={576*junction_area} psej={576*junction_perimeter} pdej={576*junction_perimeter} $ holds the REF dump drains at the SUMF level, so both pair sides see one drain voltage
* PUSH MIRROR
* In FLL and HOLD each cascode source is clamped to the far rail, so the cascode that touches
* OUT has its gate 0.16 V or more beyond off at any OUT from 0.20 to 0.50 V. Its leakage then
* scales with its fins. The push cascodes keep 128 fins, which the push ratio over OUT needs,
* and the pull cascodes take 36 fins, which cost 1% of pull at OUT = 0.20 V at ss_hot.
R500 VDD SRCP1 {250*rscale} $ 10 mV, what OUT = 0.5 V leaves
N500 CASP1 SUME SRCP1 VDD pmos_slvt nfin=192 asej={192*junction_area} adej={192*junction_area} psej={192*junction_perimeter} pdej={192*junction_perimeter} $ SLVT and 192 fins keep SUME high with two ERR pulses on, and the mismatch low
N501 SUME VCP CASP1 VDD pmos_sram nfin=128 asej={128*junction_area} adej={128*junction_area} psej={128*junction_perimeter} pdej={128*junction_perimeter} $ reference cascode, as the output one, on a fixed gate
R501 VDD SRCP2 {250*rscale} $ matches the reference
N502 CASP2 SUME SRCP2 VDD pmos_slvt nfin=192 asej={192*junction_area} adej={192*junction_area} psej={192*junction_perimeter} pdej={192*junction_perimeter} $ matches the reference
N503 OUT VCPOUT CASP2 VDD pmos_sram nfin=128 asej={128*junction_area} adej={128*junction_area} psej={128*junction_perimeter} pdej={128*junction_perimeter} $ output cascode and FLL and HOLD switch, SRAM for 0.85 pA a fin at 0.50 V and 105 C
N505 CASP2 MODE0 VSS VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ clamps the cascode source to VSS in FLL and HOLD, so the cascode sits beyond off
N504 SUME MODE0B VDD VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ parks the mirror off in FLL and HOLD
* PULL MIRRORS
R510 VDD SRCR1 {1k*rscale} $ 60 mV degeneration for matching
N510 SUMF SUMF SRCR1 VDD pmos_slvt nfin=192 asej={192*junction_area} adej={192*junction_area} psej={192*junction_perimeter} pdej={192*junction_perimeter} $ SLVT and 192 fins keep SUMF above the REF pair sources
R511 VDD SRCR2 {1k*rscale} $ matches the reference
N511 GATEN SUMF SRCR2 VDD pmos_slvt nfin=168 asej={168*junction_area} adej={168*junction_area} psej={168*junction_perimeter} pdej={168*junction_perimeter} $ 12.5% short of the reference, for its larger drain voltage and the push mirror losses
N512 GATEN VCN CASN1 VSS nmos_sram nfin=36 asej={36*junction_area} adej={36*junction_area} psej={36*junction_perimeter} pdej={36*junction_perimeter} $ reference cascode, as the output one, on a fixed gate
N513 CASN1 GATEN SRCN1 VSS nmos_lvt nfin=192 asej={192*junction_area} adej={192*junction_area} psej={192*junction_perimeter} pdej={192*junction_perimeter} $ 0.3 uA a fin, 192 fins for matching
R512 SRCN1 VSS {500*rscale} $ 30 mV, what OUT = 0.2 V leaves
N514 OUT VCNOUT CASN2 VSS nmos_sram nfin=36 asej={36*junction_area} adej={36*junction_area} psej={36*junction_perimeter} pdej={36*junction_perimeter} $ output cascode and FLL and HOLD switch, SRAM and 36 fins for 50 pA of gate current at 0.50 V
N518 CASN2 MODE0B VDD VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ clamps the cascode source to VDD in FLL and HOLD, so the cascode sits beyond off
N515 CASN2 GATEN SRCN2 VSS nmos_lvt nfin=192 asej={192*junction_area} adej={192*junction_area} psej={192*junction_perimeter} pdej={192*junction_perimeter} $ matches the reference
R513 SRCN2 VSS {500*rscale} $ matches the reference
N516 GATEN MODE0 VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ parks the mirror off in FLL and HOLD
N517 SUMF MODE0B VDD VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ parks the mirror off in FLL and HOLD, where off REF pairs leak into it
* REFERENCE CASCODE BIAS
R520 VDD SRCCP {13k*rscale} $ 0.13 V, degeneration plus bottom drain of the push mirror
N520 VCP VCP SRCCP VDD pmos_sram nfin=32 asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter} $ cascode density at 10 uA
N521 VCP MODE0B SINKCP VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ removes the bias load in FLL and HOLD
N522 SINKCP VBN SINKCPSOURCE VSS nmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ 10 uA from VBN, four fins and degeneration, as N130, because one fin's draw moved the push ratio 11%
R523 SINKCPSOURCE VSS {10k*rscale} $ 0.1 V degeneration
N523 VCP MODE0B VDD VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ turns the reference push cascode off in FLL and HOLD
C520 VCP VSS {200f*cscale} $ holds the cascode gate against kick-back
N524 VCN PBIAS SVCN VDD pmos_lvt nfin=8 asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter} $ 10 uA into the NMOS cascode bias
R522 VDD SVCN {10k*rscale} $ as the PBIAS reference
N525 VCN VCN SRCCN VSS nmos_sram nfin=6 asej={6*junction_area} adej={6*junction_area} psej={6*junction_perimeter} pdej={6*junction_perimeter} $ cascode density at 10 uA
R521 SRCCN VSS {15.5k*rscale} $ 0.155 V, degeneration plus bottom drain of the pull mirror
N526 VCN MODE0 VSS VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ turns the reference pull cascode off in FLL and HOLD
C521 VCN VSS {200f*cscale} $ holds the cascode gate against kick-back
* OUTPUT CASCODE BIAS
* On a fixed gate each output cascode's source follows OUT by about 30 mV a volt, and the bottom
* device's current follows it, push down and pull up as OUT rises. Each output gate therefore has
* its own branch, in which a sense device with its gate on OUT moves the drop across the diode's
* source resistor, so that the gate falls about 30 mV for each volt of OUT and the source stays
* put. The push slope holds at 29 to 34 mV/V over the corners. The pull slope runs from 23 mV/V
* at ss_hot, where N535 nears triode, to 45 mV/V at ff_cold. The sense gates draw only gate
* current from OUT.
R530 VDD SRCCPOUT {12.3k*rscale} $ R520 less the sense current's drop at OUT = 0.35 V
N530 VCPOUT VCPOUT SRCCPOUT VDD pmos_sram nfin=32 asej={32*junction_area} adej={32*junction_area} psej={32*junction_perimeter} pdej={32*junction_perimeter} $ as the reference bias
N531 VCPOUT MODE0B SINKCPOUT VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ removes the bias load in FLL and HOLD
N532 SINKCPOUT VBN SINKCPOUTSOURCE VSS nmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ 10 uA from VBN, four fins and degeneration, as N522
R539 SINKCPOUTSOURCE VSS {10k*rscale} $ 0.1 V degeneration
N533 VCPOUT MODE0B VDD VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ turns the output push cascode off in FLL and HOLD
C530 VCPOUT VSS {200f*cscale} $ holds the cascode gate against kick-back
N534 PUSHDRAIN OUT PUSHSENSE VSS nmos_slvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ 0.5 uA rising with OUT, SLVT to stay on at OUT = 0.20 V
N539 SRCCPOUT MODE0B PUSHDRAIN VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ cuts the sense current in FLL and HOLD, so the branch rests at the rails
R534 PUSHSENSE VSS {290k*rscale} $ -32 mV/V on VCPOUT with R530 at tt
N535 VCNOUT PBIAS SVCNOUT VDD pmos_lvt nfin=8 asej={8*junction_area} adej={8*junction_area} psej={8*junction_perimeter} pdej={8*junction_perimeter} $ 10 uA, as N524
R535 VDD SVCNOUT {10k*rscale} $ as the PBIAS reference
N536 VCNOUT VCNOUT SRCCNOUT VSS nmos_sram nfin=6 asej={6*junction_area} adej={6*junction_area} psej={6*junction_perimeter} pdej={6*junction_perimeter} $ as the reference bias
R536 SRCCNOUT VSS {14.5k*rscale} $ R521 less the sense current's drop at OUT = 0.35 V
N537 VCNOUT MODE0 VSS VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ turns the output pull cascode off in FLL and HOLD
C537 VCNOUT VSS {200f*cscale} $ holds the cascode gate against kick-back
N538 PULLDRAIN OUT PULLSENSE VDD pmos_slvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ 0.4 uA falling with OUT, SLVT to stay on at OUT = 0.50 V
N542 SRCCNOUT MODE0 PULLDRAIN VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ cuts the sense current in FLL and HOLD, so the branch rests at the rails
R538 VDD PULLSENSE {240k*rscale} $ -32 mV/V on VCNOUT with R536 at tt
* WIRE LOADS
Cw1 MODE0B VSS {cwire*cscale}
Cw2 MODE1B VSS {cwire*cscale}
Cw3 PDEN VSS {cwire*cscale}
Cw4 PDEN_STACK VSS {cwire*cscale}
Cw5 FLLEN VSS {cwire*cscale}
Cw6 FLLEN_STACK VSS {cwire*cscale}
Cw7 CALEN VSS {cwire*cscale}
Cw8 CALEN_STACK VSS {cwire*cscale}
Cw9 CALENB VSS {cwire*cscale}
Cw10 PDENB VSS {cwire*cscale}
Cw11 SVBN VSS {cwire*cscale}
Cw12 SPBIAS VSS {cwire*cscale}
Cw13 SNBIASP VSS {cwire*cscale}
Cw14 PBIAS VSS {cwire*cscale}
Cw15 NBIAS VSS {cwire*cscale}
Cw16 SNBIAS VSS {cwire*cscale}
Cw17 VBNCAL VSS {cwire*cscale}
Cw18 ERRCAL0P VSS {cwire*cscale}
Cw19 ERRCAL0N VSS {cwire*cscale}
Cw20 ERRCAL1P VSS {cwire*cscale}
Cw21 ERRCAL1N VSS {cwire*cscale}
Cw22 ERRCAL2P VSS {cwire*cscale}
Cw23 ERRCAL2N VSS {cwire*cscale}
Cw24 ERRCAL3P VSS {cwire*cscale}
Cw25 ERRCAL3N VSS {cwire*cscale}
Cw26 REFCAL0P VSS {cwire*cscale}
Cw27 REFCAL0N VSS {cwire*cscale}
Cw28 REFCAL1P VSS {cwire*cscale}
Cw29 REFCAL1N VSS {cwire*cscale}
Cw30 REFCAL2P VSS {cwire*cscale}
Cw31 REFCAL2N VSS {cwire*cscale}
Cw32 REFCAL3P VSS {cwire*cscale}
Cw33 REFCAL3N VSS {cwire*cscale}
Cw34 DUMMY0 VSS {cwire*cscale}
Cw35 DUMMY90 VSS {cwire*cscale}
Cw36 FUPGO VSS {cwire*cscale}
Cw37 FUPGO_STACK VSS {cwire*cscale}
Cw38 FUPA VSS {cwire*cscale}
Cw39 SFUPA VSS {cwire*cscale}
Cw40 FDNA VSS {cwire*cscale}
Cw41 FDNB VSS {cwire*cscale}
Cw42 FDNS VSS {cwire*cscale}
Cw43 DUMPE VSS {cwire*cscale}
Cw44 SRCDE VSS {cwire*cscale}
Cw45 DUMPF VSS {cwire*cscale}
Cw46 SRCDF VSS {cwire*cscale}
Cw47 SUME VSS {cwire*cscale}
Cw48 SRCP1 VSS {cwire*cscale}
Cw49 CASP1 VSS {cwire*cscale}
Cw50 SRCP2 VSS {cwire*cscale}
Cw51 CASP2 VSS {cwire*cscale}
Cw52 SUMF VSS {cwire*cscale}
Cw53 SRCR1 VSS {cwire*cscale}
Cw54 SRCR2 VSS {cwire*cscale}
Cw55 GATEN VSS {cwire*cscale}
Cw56 CASN1 VSS {cwire*cscale}
Cw57 SRCN1 VSS {cwire*cscale}
Cw58 CASN2 VSS {cwire*cscale}
Cw59 SRCN2 VSS {cwire*cscale}
Cw60 SRCCP VSS {cwire*cscale}
Cw61 VCP VSS {cwire*cscale}
Cw62 SINKCP VSS {cwire*cscale}
Cw63 VCN VSS {cwire*cscale}
Cw64 SRCCN VSS {cwire*cscale}
Cw65 SVCN VSS {cwire*cscale}
Cw66 OUT VSS {cwire*cscale}
Cw67 FUPMID VSS {cwire*cscale}
Cw68 SRCCPOUT VSS {cwire*cscale}
Cw69 VCPOUT VSS {cwire*cscale}
Cw70 SINKCPOUT VSS {cwire*cscale}
Cw71 PUSHSENSE VSS {cwire*cscale}
Cw72 SVCNOUT VSS {cwire*cscale}
Cw73 VCNOUT VSS {cwire*cscale}
Cw74 SRCCNOUT VSS {cwire*cscale}
Cw75 PULLSENSE VSS {cwire*cscale}
Cw76 PUSHDRAIN VSS {cwire*cscale}
Cw77 PULLDRAIN VSS {cwire*cscale}
Cw78 SINKCPSOURCE VSS {cwire*cscale}
Cw79 SINKCPOUTSOURCE VSS {cwire*cscale}
.ends
