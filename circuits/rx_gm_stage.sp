.subckt rx_gm_stage E0P E0N E1P E1N E2P E2N E3P E3N F0P F0N F1P F1N F2P F2N F3P F3N C0P C0N C45P C45N C90P C90N C135P C135N MODE0 MODE1 TRIM0 TRIM1 TRIM2 FUP FDN OUT VBN VDD VSS
* MODE DECODE
N100 MODE0B MODE0 VSS VSS nmos_lvt nfin=1 $ static control, minimum size
N101 MODE0B MODE0 VDD VDD pmos_lvt nfin=1 $ static control, minimum size
N102 MODE1B MODE1 VSS VSS nmos_lvt nfin=1 $ static control, minimum size
N103 MODE1B MODE1 VDD VDD pmos_lvt nfin=1 $ static control, minimum size
N104 PDEN MODE0 VSS VSS nmos_lvt nfin=1 $ static control, minimum size
N105 PDEN MODE1 VSS VSS nmos_lvt nfin=1 $ static control, minimum size
N106 PDEN_STACK MODE0 VDD VDD pmos_lvt nfin=2 $ two in series, doubled
N107 PDEN MODE1 PDEN_STACK VDD pmos_lvt nfin=2 $ two in series, doubled
N108 FLLEN MODE0B VSS VSS nmos_lvt nfin=1 $ static control, minimum size
N109 FLLEN MODE1 VSS VSS nmos_lvt nfin=1 $ static control, minimum size
N110 FLLEN_STACK MODE0B VDD VDD pmos_lvt nfin=2 $ two in series, doubled
N111 FLLEN MODE1 FLLEN_STACK VDD pmos_lvt nfin=2 $ two in series, doubled
N112 CALEN MODE0 VSS VSS nmos_lvt nfin=1 $ static control, minimum size
N113 CALEN MODE1B VSS VSS nmos_lvt nfin=1 $ static control, minimum size
N114 CALEN_STACK MODE0 VDD VDD pmos_lvt nfin=2 $ two in series, doubled
N115 CALEN MODE1B CALEN_STACK VDD pmos_lvt nfin=2 $ two in series, doubled
N122 CALENB CALEN VSS VSS nmos_lvt nfin=1 $ static control, minimum size
N123 CALENB CALEN VDD VDD pmos_lvt nfin=1 $ static control, minimum size
N124 PDENB PDEN VSS VSS nmos_lvt nfin=1 $ static control, minimum size
N125 PDENB PDEN VDD VDD pmos_lvt nfin=1 $ static control, minimum size
* TAIL BIAS
N130 PBIAS VBN SVBN VSS nmos_lvt nfin=4 $ 10 uA from VBN, four fins and degeneration for a 6% spread
R131 SVBN VSS {10k*rscale} $ 0.1 V degeneration
N131 PBIAS PBIAS SPBIAS VDD pmos_lvt nfin=8 $ PMOS reference for the local biases, sized for matching
R132 VDD SPBIAS {10k*rscale} $ 0.1 V degeneration
N132 NBIAS PBIAS SNBIASP VDD pmos_lvt nfin=8 $ 10 uA into the tail diode
R133 VDD SNBIASP {10k*rscale} $ as the reference
N133 NBIAS NBIAS SNBIAS VSS nmos_lvt nfin=12 $ tail density, 0.8 uA a fin
R130 SNBIAS VSS {10.42k*rscale} $ tail degeneration per fin
C130 NBIAS VSS {1p*cscale} $ holds the tail gates against kick-back from 500 tail fins
C131 PBIAS VSS {100f*cscale} $ decouples the PMOS reference
* CAL PULSE GATES
N140 VBNCAL CALEN VBN VSS nmos_lvt nfin=1 $ passes VBN to the CAL tails in CAL only
N141 VBNCAL CALENB VBN VDD pmos_lvt nfin=1 $ passes VBN to the CAL tails in CAL only
N142 VBNCAL CALENB VSS VSS nmos_lvt nfin=1 $ turns the CAL tails off outside CAL
R600 VDD ERRCAL0ANDP {22.5k*rscale} $ three times the N load puts the threshold midway between one and two inputs high
R601 VDD ERRCAL0ANDN {7.5k*rscale} $ 0.15 V with both inputs high, 0.3 V differential
N600 ERRCAL0ANDN C0P ERRCAL0A VSS nmos_lvt nfin=2 $ opening phase steers 10 uA
N601 ERRCAL0ANDP C0N ERRCAL0A VSS nmos_lvt nfin=2 $ opening phase steers 10 uA
N602 ERRCAL0A VBNCAL VSS VSS nmos_lvt nfin=1 $ 10 uA from VBN
N603 ERRCAL0ANDN C135N ERRCAL0B VSS nmos_lvt nfin=2 $ closing phase, the same pair as the opening one
N604 ERRCAL0ANDP C135P ERRCAL0B VSS nmos_lvt nfin=2 $ closing phase, the same pair as the opening one
N605 ERRCAL0B VBNCAL VSS VSS nmos_lvt nfin=1 $ 10 uA from VBN
R602 VDD ERRCAL0P {20k*rscale} $ restores the PD input levels, VDD and VDD - 0.3 V
R603 VDD ERRCAL0N {20k*rscale} $ restores the PD input levels, VDD and VDD - 0.3 V
N607 ERRCAL0N ERRCAL0ANDP ERRCAL0S VSS nmos_lvt nfin=2 $ buffer pair, full switching from 0.3 V
N608 ERRCAL0P ERRCAL0ANDN ERRCAL0S VSS nmos_lvt nfin=2 $ buffer pair, full switching from 0.3 V
N609 ERRCAL0S VBNCAL VSS VSS nmos_lvt nfin=2 $ buffer tail, 0.3 V swing
R610 VDD ERRCAL1ANDP {22.5k*rscale} $ three times the N load puts the threshold midway between one and two inputs high
R611 VDD ERRCAL1ANDN {7.5k*rscale} $ 0.15 V with both inputs high, 0.3 V differential
N610 ERRCAL1ANDN C90P ERRCAL1A VSS nmos_lvt nfin=2 $ opening phase steers 10 uA
N611 ERRCAL1ANDP C90N ERRCAL1A VSS nmos_lvt nfin=2 $ opening phase steers 10 uA
N612 ERRCAL1A VBNCAL VSS VSS nmos_lvt nfin=1 $ 10 uA from VBN
N613 ERRCAL1ANDN C45P ERRCAL1B VSS nmos_lvt nfin=2 $ closing phase, the same pair as the opening one
N614 ERRCAL1ANDP C45N ERRCAL1B VSS nmos_lvt nfin=2 $ closing phase, the same pair as the opening one
N615 ERRCAL1B VBNCAL VSS VSS nmos_lvt nfin=1 $ 10 uA from VBN
R612 VDD ERRCAL1P {20k*rscale} $ restores the PD input levels, VDD and VDD - 0.3 V
R613 VDD ERRCAL1N {20k*rscale} $ restores the PD input levels, VDD and VDD - 0.3 V
N617 ERRCAL1N ERRCAL1ANDP ERRCAL1S VSS nmos_lvt nfin=2 $ buffer pair, full switching from 0.3 V
N618 ERRCAL1P ERRCAL1ANDN ERRCAL1S VSS nmos_lvt nfin=2 $ buffer pair, full switching from 0.3 V
N619 ERRCAL1S VBNCAL VSS VSS nmos_lvt nfin=2 $ buffer tail, 0.3 V swing
R620 VDD ERRCAL2ANDP {22.5k*rscale} $ three times the N load puts the threshold midway between one and two inputs high
R621 VDD ERRCAL2ANDN {7.5k*rscale} $ 0.15 V with both inputs high, 0.3 V differential
N620 ERRCAL2ANDN C0N ERRCAL2A VSS nmos_lvt nfin=2 $ opening phase steers 10 uA
N621 ERRCAL2ANDP C0P ERRCAL2A VSS nmos_lvt nfin=2 $ opening phase steers 10 uA
N622 ERRCAL2A VBNCAL VSS VSS nmos_lvt nfin=1 $ 10 uA from VBN
N623 ERRCAL2ANDN C135P ERRCAL2B VSS nmos_lvt nfin=2 $ closing phase, the same pair as the opening one
N624 ERRCAL2ANDP C135N ERRCAL2B VSS nmos_lvt nfin=2 $ closing phase, the same pair as the opening one
N625 ERRCAL2B VBNCAL VSS VSS nmos_lvt nfin=1 $ 10 uA from VBN
R622 VDD ERRCAL2P {20k*rscale} $ restores the PD input levels, VDD and VDD - 0.3 V
R623 VDD ERRCAL2N {20k*rscale} $ restores the PD input levels, VDD and VDD - 0.3 V
N627 ERRCAL2N ERRCAL2ANDP ERRCAL2S VSS nmos_lvt nfin=2 $ buffer pair, full switching from 0.3 V
N628 ERRCAL2P ERRCAL2ANDN ERRCAL2S VSS nmos_lvt nfin=2 $ buffer pair, full switching from 0.3 V
N629 ERRCAL2S VBNCAL VSS VSS nmos_lvt nfin=2 $ buffer tail, 0.3 V swing
R630 VDD ERRCAL3ANDP {22.5k*rscale} $ three times the N load puts the threshold midway between one and two inputs high
R631 VDD ERRCAL3ANDN {7.5k*rscale} $ 0.15 V with both inputs high, 0.3 V differential
N630 ERRCAL3ANDN C90N ERRCAL3A VSS nmos_lvt nfin=2 $ opening phase steers 10 uA
N631 ERRCAL3ANDP C90P ERRCAL3A VSS nmos_lvt nfin=2 $ opening phase steers 10 uA
N632 ERRCAL3A VBNCAL VSS VSS nmos_lvt nfin=1 $ 10 uA from VBN
N633 ERRCAL3ANDN C45N ERRCAL3B VSS nmos_lvt nfin=2 $ closing phase, the same pair as the opening one
N634 ERRCAL3ANDP C45P ERRCAL3B VSS nmos_lvt nfin=2 $ closing phase, the same pair as the opening one
N635 ERRCAL3B VBNCAL VSS VSS nmos_lvt nfin=1 $ 10 uA from VBN
R632 VDD ERRCAL3P {20k*rscale} $ restores the PD input levels, VDD and VDD - 0.3 V
R633 VDD ERRCAL3N {20k*rscale} $ restores the PD input levels, VDD and VDD - 0.3 V
N637 ERRCAL3N ERRCAL3ANDP ERRCAL3S VSS nmos_lvt nfin=2 $ buffer pair, full switching from 0.3 V
N638 ERRCAL3P ERRCAL3ANDN ERRCAL3S VSS nmos_lvt nfin=2 $ buffer pair, full switching from 0.3 V
N639 ERRCAL3S VBNCAL VSS VSS nmos_lvt nfin=2 $ buffer tail, 0.3 V swing
R640 VDD REFCAL0ANDP {22.5k*rscale} $ three times the N load puts the threshold midway between one and two inputs high
R641 VDD REFCAL0ANDN {7.5k*rscale} $ 0.15 V with both inputs high, 0.3 V differential
N640 REFCAL0ANDN C45P REFCAL0A VSS nmos_lvt nfin=2 $ opening phase steers 10 uA
N641 REFCAL0ANDP C45N REFCAL0A VSS nmos_lvt nfin=2 $ opening phase steers 10 uA
N642 REFCAL0A VBNCAL VSS VSS nmos_lvt nfin=1 $ 10 uA from VBN
N643 REFCAL0ANDN C135N REFCAL0B VSS nmos_lvt nfin=2 $ closing phase, the same pair as the opening one
N644 REFCAL0ANDP C135P REFCAL0B VSS nmos_lvt nfin=2 $ closing phase, the same pair as the opening one
N645 REFCAL0B VBNCAL VSS VSS nmos_lvt nfin=1 $ 10 uA from VBN
R642 VDD REFCAL0P {20k*rscale} $ restores the PD input levels, VDD and VDD - 0.3 V
R643 VDD REFCAL0N {20k*rscale} $ restores the PD input levels, VDD and VDD - 0.3 V
N647 REFCAL0N REFCAL0ANDP REFCAL0S VSS nmos_lvt nfin=2 $ buffer pair, full switching from 0.3 V
N648 REFCAL0P REFCAL0ANDN REFCAL0S VSS nmos_lvt nfin=2 $ buffer pair, full switching from 0.3 V
N649 REFCAL0S VBNCAL VSS VSS nmos_lvt nfin=2 $ buffer tail, 0.3 V swing
R650 VDD REFCAL1ANDP {22.5k*rscale} $ three times the N load puts the threshold midway between one and two inputs high
R651 VDD REFCAL1ANDN {7.5k*rscale} $ 0.15 V with both inputs high, 0.3 V differential
N650 REFCAL1ANDN C135P REFCAL1A VSS nmos_lvt nfin=2 $ opening phase steers 10 uA
N651 REFCAL1ANDP C135N REFCAL1A VSS nmos_lvt nfin=2 $ opening phase steers 10 uA
N652 REFCAL1A VBNCAL VSS VSS nmos_lvt nfin=1 $ 10 uA from VBN
N653 REFCAL1ANDN C45P REFCAL1B VSS nmos_lvt nfin=2 $ closing phase, the same pair as the opening one
N654 REFCAL1ANDP C45N REFCAL1B VSS nmos_lvt nfin=2 $ closing phase, the same pair as the opening one
N655 REFCAL1B VBNCAL VSS VSS nmos_lvt nfin=1 $ 10 uA from VBN
R652 VDD REFCAL1P {20k*rscale} $ restores the PD input levels, VDD and VDD - 0.3 V
R653 VDD REFCAL1N {20k*rscale} $ restores the PD input levels, VDD and VDD - 0.3 V
N657 REFCAL1N REFCAL1ANDP REFCAL1S VSS nmos_lvt nfin=2 $ buffer pair, full switching from 0.3 V
N658 REFCAL1P REFCAL1ANDN REFCAL1S VSS nmos_lvt nfin=2 $ buffer pair, full switching from 0.3 V
N659 REFCAL1S VBNCAL VSS VSS nmos_lvt nfin=2 $ buffer tail, 0.3 V swing
R660 VDD REFCAL2ANDP {22.5k*rscale} $ three times the N load puts the threshold midway between one and two inputs high
R661 VDD REFCAL2ANDN {7.5k*rscale} $ 0.15 V with both inputs high, 0.3 V differential
N660 REFCAL2ANDN C45N REFCAL2A VSS nmos_lvt nfin=2 $ opening phase steers 10 uA
N661 REFCAL2ANDP C45P REFCAL2A VSS nmos_lvt nfin=2 $ opening phase steers 10 uA
N662 REFCAL2A VBNCAL VSS VSS nmos_lvt nfin=1 $ 10 uA from VBN
N663 REFCAL2ANDN C135P REFCAL2B VSS nmos_lvt nfin=2 $ closing phase, the same pair as the opening one
N664 REFCAL2ANDP C135N REFCAL2B VSS nmos_lvt nfin=2 $ closing phase, the same pair as the opening one
N665 REFCAL2B VBNCAL VSS VSS nmos_lvt nfin=1 $ 10 uA from VBN
R662 VDD REFCAL2P {20k*rscale} $ restores the PD input levels, VDD and VDD - 0.3 V
R663 VDD REFCAL2N {20k*rscale} $ restores the PD input levels, VDD and VDD - 0.3 V
N667 REFCAL2N REFCAL2ANDP REFCAL2S VSS nmos_lvt nfin=2 $ buffer pair, full switching from 0.3 V
N668 REFCAL2P REFCAL2ANDN REFCAL2S VSS nmos_lvt nfin=2 $ buffer pair, full switching from 0.3 V
N669 REFCAL2S VBNCAL VSS VSS nmos_lvt nfin=2 $ buffer tail, 0.3 V swing
R670 VDD REFCAL3ANDP {22.5k*rscale} $ three times the N load puts the threshold midway between one and two inputs high
R671 VDD REFCAL3ANDN {7.5k*rscale} $ 0.15 V with both inputs high, 0.3 V differential
N670 REFCAL3ANDN C135N REFCAL3A VSS nmos_lvt nfin=2 $ opening phase steers 10 uA
N671 REFCAL3ANDP C135P REFCAL3A VSS nmos_lvt nfin=2 $ opening phase steers 10 uA
N672 REFCAL3A VBNCAL VSS VSS nmos_lvt nfin=1 $ 10 uA from VBN
N673 REFCAL3ANDN C45N REFCAL3B VSS nmos_lvt nfin=2 $ closing phase, the same pair as the opening one
N674 REFCAL3ANDP C45P REFCAL3B VSS nmos_lvt nfin=2 $ closing phase, the same pair as the opening one
N675 REFCAL3B VBNCAL VSS VSS nmos_lvt nfin=1 $ 10 uA from VBN
R672 VDD REFCAL3P {20k*rscale} $ restores the PD input levels, VDD and VDD - 0.3 V
R673 VDD REFCAL3N {20k*rscale} $ restores the PD input levels, VDD and VDD - 0.3 V
N677 REFCAL3N REFCAL3ANDP REFCAL3S VSS nmos_lvt nfin=2 $ buffer pair, full switching from 0.3 V
N678 REFCAL3P REFCAL3ANDN REFCAL3S VSS nmos_lvt nfin=2 $ buffer pair, full switching from 0.3 V
N679 REFCAL3S VBNCAL VSS VSS nmos_lvt nfin=2 $ buffer tail, 0.3 V swing
N680 VDD C0P DUMMY0 VSS nmos_lvt nfin=8 $ four pair loads, balances the ring phases
N681 VDD C0N DUMMY0 VSS nmos_lvt nfin=8 $ four pair loads, balances the ring phases
N682 DUMMY0 VBNCAL VSS VSS nmos_lvt nfin=1 $ keeps the dummy pair biased
N690 VDD C90P DUMMY90 VSS nmos_lvt nfin=8 $ four pair loads, balances the ring phases
N691 VDD C90N DUMMY90 VSS nmos_lvt nfin=8 $ four pair loads, balances the ring phases
N692 DUMMY90 VBNCAL VSS VSS nmos_lvt nfin=1 $ keeps the dummy pair biased
* ERR PATHS
N200 TAILE0 NBIAS SRCE0 VSS nmos_lvt nfin=43 $ 86% of I_E, 43 fins for matching
R200 SRCE0 VSS {2.907k*rscale} $ 0.1 V degeneration cuts tail mismatch threefold
N201 TRIME00 NBIAS SRCE00 VSS nmos_lvt nfin=2 $ TRIM0, 4% of I_E
R201 SRCE00 VSS {62.5k*rscale} $ tail degeneration per fin
N204 TAILE0 TRIM0 TRIME00 VSS nmos_lvt nfin=2 $ TRIM0 switch, under 5 mV drop
N202 TRIME01 NBIAS SRCE01 VSS nmos_lvt nfin=4 $ TRIM1, 8% of I_E
R202 SRCE01 VSS {31.25k*rscale} $ tail degeneration per fin
N205 TAILE0 TRIM1 TRIME01 VSS nmos_lvt nfin=2 $ TRIM1 switch, under 5 mV drop
N203 TRIME02 NBIAS SRCE02 VSS nmos_lvt nfin=8 $ TRIM2, 16% of I_E
R203 SRCE02 VSS {15.62k*rscale} $ tail degeneration per fin
N206 TAILE0 TRIM2 TRIME02 VSS nmos_lvt nfin=2 $ TRIM2 switch, under 5 mV drop
N207 SUME PDGATEE0P TAILE0 VSS nmos_lvt nfin=12 $ 3.4 uA a fin keeps the off side under 0.1% of the tail
N208 DUMPE PDGATEE0N TAILE0 VSS nmos_lvt nfin=12 $ dump side
N209 SUME CALGATEE0P TAILE0 VSS nmos_lvt nfin=12 $ CAL pair, as the PD pair
N210 DUMPE CALGATEE0N TAILE0 VSS nmos_lvt nfin=12 $ dump side
N211 E0P PDEN PDGATEE0P VSS nmos_lvt nfin=2 $ PD input switch, under 1 ps with the pair gate
N212 E0P PDENB PDGATEE0P VDD pmos_lvt nfin=2 $ PD input switch, carries the high level
N213 PDGATEE0P PDENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N214 E0N PDEN PDGATEE0N VSS nmos_lvt nfin=2 $ PD input switch, under 1 ps with the pair gate
N215 E0N PDENB PDGATEE0N VDD pmos_lvt nfin=2 $ PD input switch, carries the high level
N216 PDGATEE0N PDENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N217 ERRCAL0P CALEN CALGATEE0P VSS nmos_lvt nfin=2 $ CAL input switch, under 1 ps with the pair gate
N218 ERRCAL0P CALENB CALGATEE0P VDD pmos_lvt nfin=2 $ CAL input switch, carries the high level
N219 CALGATEE0P CALENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N220 ERRCAL0N CALEN CALGATEE0N VSS nmos_lvt nfin=2 $ CAL input switch, under 1 ps with the pair gate
N221 ERRCAL0N CALENB CALGATEE0N VDD pmos_lvt nfin=2 $ CAL input switch, carries the high level
N222 CALGATEE0N CALENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N230 TAILE1 NBIAS SRCE1 VSS nmos_lvt nfin=43 $ 86% of I_E, 43 fins for matching
R230 SRCE1 VSS {2.907k*rscale} $ 0.1 V degeneration cuts tail mismatch threefold
N231 TRIME10 NBIAS SRCE10 VSS nmos_lvt nfin=2 $ TRIM0, 4% of I_E
R231 SRCE10 VSS {62.5k*rscale} $ tail degeneration per fin
N234 TAILE1 TRIM0 TRIME10 VSS nmos_lvt nfin=2 $ TRIM0 switch, under 5 mV drop
N232 TRIME11 NBIAS SRCE11 VSS nmos_lvt nfin=4 $ TRIM1, 8% of I_E
R232 SRCE11 VSS {31.25k*rscale} $ tail degeneration per fin
N235 TAILE1 TRIM1 TRIME11 VSS nmos_lvt nfin=2 $ TRIM1 switch, under 5 mV drop
N233 TRIME12 NBIAS SRCE12 VSS nmos_lvt nfin=8 $ TRIM2, 16% of I_E
R233 SRCE12 VSS {15.62k*rscale} $ tail degeneration per fin
N236 TAILE1 TRIM2 TRIME12 VSS nmos_lvt nfin=2 $ TRIM2 switch, under 5 mV drop
N237 SUME PDGATEE1P TAILE1 VSS nmos_lvt nfin=12 $ 3.4 uA a fin keeps the off side under 0.1% of the tail
N238 DUMPE PDGATEE1N TAILE1 VSS nmos_lvt nfin=12 $ dump side
N239 SUME CALGATEE1P TAILE1 VSS nmos_lvt nfin=12 $ CAL pair, as the PD pair
N240 DUMPE CALGATEE1N TAILE1 VSS nmos_lvt nfin=12 $ dump side
N241 E1P PDEN PDGATEE1P VSS nmos_lvt nfin=2 $ PD input switch, under 1 ps with the pair gate
N242 E1P PDENB PDGATEE1P VDD pmos_lvt nfin=2 $ PD input switch, carries the high level
N243 PDGATEE1P PDENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N244 E1N PDEN PDGATEE1N VSS nmos_lvt nfin=2 $ PD input switch, under 1 ps with the pair gate
N245 E1N PDENB PDGATEE1N VDD pmos_lvt nfin=2 $ PD input switch, carries the high level
N246 PDGATEE1N PDENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N247 ERRCAL1P CALEN CALGATEE1P VSS nmos_lvt nfin=2 $ CAL input switch, under 1 ps with the pair gate
N248 ERRCAL1P CALENB CALGATEE1P VDD pmos_lvt nfin=2 $ CAL input switch, carries the high level
N249 CALGATEE1P CALENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N250 ERRCAL1N CALEN CALGATEE1N VSS nmos_lvt nfin=2 $ CAL input switch, under 1 ps with the pair gate
N251 ERRCAL1N CALENB CALGATEE1N VDD pmos_lvt nfin=2 $ CAL input switch, carries the high level
N252 CALGATEE1N CALENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N260 TAILE2 NBIAS SRCE2 VSS nmos_lvt nfin=43 $ 86% of I_E, 43 fins for matching
R260 SRCE2 VSS {2.907k*rscale} $ 0.1 V degeneration cuts tail mismatch threefold
N261 TRIME20 NBIAS SRCE20 VSS nmos_lvt nfin=2 $ TRIM0, 4% of I_E
R261 SRCE20 VSS {62.5k*rscale} $ tail degeneration per fin
N264 TAILE2 TRIM0 TRIME20 VSS nmos_lvt nfin=2 $ TRIM0 switch, under 5 mV drop
N262 TRIME21 NBIAS SRCE21 VSS nmos_lvt nfin=4 $ TRIM1, 8% of I_E
R262 SRCE21 VSS {31.25k*rscale} $ tail degeneration per fin
N265 TAILE2 TRIM1 TRIME21 VSS nmos_lvt nfin=2 $ TRIM1 switch, under 5 mV drop
N263 TRIME22 NBIAS SRCE22 VSS nmos_lvt nfin=8 $ TRIM2, 16% of I_E
R263 SRCE22 VSS {15.62k*rscale} $ tail degeneration per fin
N266 TAILE2 TRIM2 TRIME22 VSS nmos_lvt nfin=2 $ TRIM2 switch, under 5 mV drop
N267 SUME PDGATEE2P TAILE2 VSS nmos_lvt nfin=12 $ 3.4 uA a fin keeps the off side under 0.1% of the tail
N268 DUMPE PDGATEE2N TAILE2 VSS nmos_lvt nfin=12 $ dump side
N269 SUME CALGATEE2P TAILE2 VSS nmos_lvt nfin=12 $ CAL pair, as the PD pair
N270 DUMPE CALGATEE2N TAILE2 VSS nmos_lvt nfin=12 $ dump side
N271 E2P PDEN PDGATEE2P VSS nmos_lvt nfin=2 $ PD input switch, under 1 ps with the pair gate
N272 E2P PDENB PDGATEE2P VDD pmos_lvt nfin=2 $ PD input switch, carries the high level
N273 PDGATEE2P PDENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N274 E2N PDEN PDGATEE2N VSS nmos_lvt nfin=2 $ PD input switch, under 1 ps with the pair gate
N275 E2N PDENB PDGATEE2N VDD pmos_lvt nfin=2 $ PD input switch, carries the high level
N276 PDGATEE2N PDENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N277 ERRCAL2P CALEN CALGATEE2P VSS nmos_lvt nfin=2 $ CAL input switch, under 1 ps with the pair gate
N278 ERRCAL2P CALENB CALGATEE2P VDD pmos_lvt nfin=2 $ CAL input switch, carries the high level
N279 CALGATEE2P CALENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N280 ERRCAL2N CALEN CALGATEE2N VSS nmos_lvt nfin=2 $ CAL input switch, under 1 ps with the pair gate
N281 ERRCAL2N CALENB CALGATEE2N VDD pmos_lvt nfin=2 $ CAL input switch, carries the high level
N282 CALGATEE2N CALENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N290 TAILE3 NBIAS SRCE3 VSS nmos_lvt nfin=43 $ 86% of I_E, 43 fins for matching
R290 SRCE3 VSS {2.907k*rscale} $ 0.1 V degeneration cuts tail mismatch threefold
N291 TRIME30 NBIAS SRCE30 VSS nmos_lvt nfin=2 $ TRIM0, 4% of I_E
R291 SRCE30 VSS {62.5k*rscale} $ tail degeneration per fin
N294 TAILE3 TRIM0 TRIME30 VSS nmos_lvt nfin=2 $ TRIM0 switch, under 5 mV drop
N292 TRIME31 NBIAS SRCE31 VSS nmos_lvt nfin=4 $ TRIM1, 8% of I_E
R292 SRCE31 VSS {31.25k*rscale} $ tail degeneration per fin
N295 TAILE3 TRIM1 TRIME31 VSS nmos_lvt nfin=2 $ TRIM1 switch, under 5 mV drop
N293 TRIME32 NBIAS SRCE32 VSS nmos_lvt nfin=8 $ TRIM2, 16% of I_E
R293 SRCE32 VSS {15.62k*rscale} $ tail degeneration per fin
N296 TAILE3 TRIM2 TRIME32 VSS nmos_lvt nfin=2 $ TRIM2 switch, under 5 mV drop
N297 SUME PDGATEE3P TAILE3 VSS nmos_lvt nfin=12 $ 3.4 uA a fin keeps the off side under 0.1% of the tail
N298 DUMPE PDGATEE3N TAILE3 VSS nmos_lvt nfin=12 $ dump side
N299 SUME CALGATEE3P TAILE3 VSS nmos_lvt nfin=12 $ CAL pair, as the PD pair
N300 DUMPE CALGATEE3N TAILE3 VSS nmos_lvt nfin=12 $ dump side
N301 E3P PDEN PDGATEE3P VSS nmos_lvt nfin=2 $ PD input switch, under 1 ps with the pair gate
N302 E3P PDENB PDGATEE3P VDD pmos_lvt nfin=2 $ PD input switch, carries the high level
N303 PDGATEE3P PDENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N304 E3N PDEN PDGATEE3N VSS nmos_lvt nfin=2 $ PD input switch, under 1 ps with the pair gate
N305 E3N PDENB PDGATEE3N VDD pmos_lvt nfin=2 $ PD input switch, carries the high level
N306 PDGATEE3N PDENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N307 ERRCAL3P CALEN CALGATEE3P VSS nmos_lvt nfin=2 $ CAL input switch, under 1 ps with the pair gate
N308 ERRCAL3P CALENB CALGATEE3P VDD pmos_lvt nfin=2 $ CAL input switch, carries the high level
N309 CALGATEE3P CALENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N310 ERRCAL3N CALEN CALGATEE3N VSS nmos_lvt nfin=2 $ CAL input switch, under 1 ps with the pair gate
N311 ERRCAL3N CALENB CALGATEE3N VDD pmos_lvt nfin=2 $ CAL input switch, carries the high level
N312 CALGATEE3N CALENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
* REF PATHS
N330 TAILF0 NBIAS SRCF0 VSS nmos_lvt nfin=75 $ 1.5 times the nominal ERR tail
R330 SRCF0 VSS {1.667k*rscale} $ tail degeneration per fin
N337 SUMF PDGATEF0P TAILF0 VSS nmos_lvt nfin=18 $ 3.4 uA a fin keeps the off side under 0.1% of the tail
N338 DUMPF PDGATEF0N TAILF0 VSS nmos_lvt nfin=18 $ dump side
N339 SUMF CALGATEF0P TAILF0 VSS nmos_lvt nfin=18 $ CAL pair, as the PD pair
N340 DUMPF CALGATEF0N TAILF0 VSS nmos_lvt nfin=18 $ dump side
N341 F0P PDEN PDGATEF0P VSS nmos_lvt nfin=2 $ PD input switch, under 1 ps with the pair gate
N342 F0P PDENB PDGATEF0P VDD pmos_lvt nfin=2 $ PD input switch, carries the high level
N343 PDGATEF0P PDENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N344 F0N PDEN PDGATEF0N VSS nmos_lvt nfin=2 $ PD input switch, under 1 ps with the pair gate
N345 F0N PDENB PDGATEF0N VDD pmos_lvt nfin=2 $ PD input switch, carries the high level
N346 PDGATEF0N PDENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N347 REFCAL0P CALEN CALGATEF0P VSS nmos_lvt nfin=2 $ CAL input switch, under 1 ps with the pair gate
N348 REFCAL0P CALENB CALGATEF0P VDD pmos_lvt nfin=2 $ CAL input switch, carries the high level
N349 CALGATEF0P CALENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N350 REFCAL0N CALEN CALGATEF0N VSS nmos_lvt nfin=2 $ CAL input switch, under 1 ps with the pair gate
N351 REFCAL0N CALENB CALGATEF0N VDD pmos_lvt nfin=2 $ CAL input switch, carries the high level
N352 CALGATEF0N CALENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N360 TAILF1 NBIAS SRCF1 VSS nmos_lvt nfin=75 $ 1.5 times the nominal ERR tail
R360 SRCF1 VSS {1.667k*rscale} $ tail degeneration per fin
N367 SUMF PDGATEF1P TAILF1 VSS nmos_lvt nfin=18 $ 3.4 uA a fin keeps the off side under 0.1% of the tail
N368 DUMPF PDGATEF1N TAILF1 VSS nmos_lvt nfin=18 $ dump side
N369 SUMF CALGATEF1P TAILF1 VSS nmos_lvt nfin=18 $ CAL pair, as the PD pair
N370 DUMPF CALGATEF1N TAILF1 VSS nmos_lvt nfin=18 $ dump side
N371 F1P PDEN PDGATEF1P VSS nmos_lvt nfin=2 $ PD input switch, under 1 ps with the pair gate
N372 F1P PDENB PDGATEF1P VDD pmos_lvt nfin=2 $ PD input switch, carries the high level
N373 PDGATEF1P PDENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N374 F1N PDEN PDGATEF1N VSS nmos_lvt nfin=2 $ PD input switch, under 1 ps with the pair gate
N375 F1N PDENB PDGATEF1N VDD pmos_lvt nfin=2 $ PD input switch, carries the high level
N376 PDGATEF1N PDENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N377 REFCAL1P CALEN CALGATEF1P VSS nmos_lvt nfin=2 $ CAL input switch, under 1 ps with the pair gate
N378 REFCAL1P CALENB CALGATEF1P VDD pmos_lvt nfin=2 $ CAL input switch, carries the high level
N379 CALGATEF1P CALENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N380 REFCAL1N CALEN CALGATEF1N VSS nmos_lvt nfin=2 $ CAL input switch, under 1 ps with the pair gate
N381 REFCAL1N CALENB CALGATEF1N VDD pmos_lvt nfin=2 $ CAL input switch, carries the high level
N382 CALGATEF1N CALENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N390 TAILF2 NBIAS SRCF2 VSS nmos_lvt nfin=75 $ 1.5 times the nominal ERR tail
R390 SRCF2 VSS {1.667k*rscale} $ tail degeneration per fin
N397 SUMF PDGATEF2P TAILF2 VSS nmos_lvt nfin=18 $ 3.4 uA a fin keeps the off side under 0.1% of the tail
N398 DUMPF PDGATEF2N TAILF2 VSS nmos_lvt nfin=18 $ dump side
N399 SUMF CALGATEF2P TAILF2 VSS nmos_lvt nfin=18 $ CAL pair, as the PD pair
N400 DUMPF CALGATEF2N TAILF2 VSS nmos_lvt nfin=18 $ dump side
N401 F2P PDEN PDGATEF2P VSS nmos_lvt nfin=2 $ PD input switch, under 1 ps with the pair gate
N402 F2P PDENB PDGATEF2P VDD pmos_lvt nfin=2 $ PD input switch, carries the high level
N403 PDGATEF2P PDENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N404 F2N PDEN PDGATEF2N VSS nmos_lvt nfin=2 $ PD input switch, under 1 ps with the pair gate
N405 F2N PDENB PDGATEF2N VDD pmos_lvt nfin=2 $ PD input switch, carries the high level
N406 PDGATEF2N PDENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N407 REFCAL2P CALEN CALGATEF2P VSS nmos_lvt nfin=2 $ CAL input switch, under 1 ps with the pair gate
N408 REFCAL2P CALENB CALGATEF2P VDD pmos_lvt nfin=2 $ CAL input switch, carries the high level
N409 CALGATEF2P CALENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N410 REFCAL2N CALEN CALGATEF2N VSS nmos_lvt nfin=2 $ CAL input switch, under 1 ps with the pair gate
N411 REFCAL2N CALENB CALGATEF2N VDD pmos_lvt nfin=2 $ CAL input switch, carries the high level
N412 CALGATEF2N CALENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N420 TAILF3 NBIAS SRCF3 VSS nmos_lvt nfin=75 $ 1.5 times the nominal ERR tail
R420 SRCF3 VSS {1.667k*rscale} $ tail degeneration per fin
N427 SUMF PDGATEF3P TAILF3 VSS nmos_lvt nfin=18 $ 3.4 uA a fin keeps the off side under 0.1% of the tail
N428 DUMPF PDGATEF3N TAILF3 VSS nmos_lvt nfin=18 $ dump side
N429 SUMF CALGATEF3P TAILF3 VSS nmos_lvt nfin=18 $ CAL pair, as the PD pair
N430 DUMPF CALGATEF3N TAILF3 VSS nmos_lvt nfin=18 $ dump side
N431 F3P PDEN PDGATEF3P VSS nmos_lvt nfin=2 $ PD input switch, under 1 ps with the pair gate
N432 F3P PDENB PDGATEF3P VDD pmos_lvt nfin=2 $ PD input switch, carries the high level
N433 PDGATEF3P PDENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N434 F3N PDEN PDGATEF3N VSS nmos_lvt nfin=2 $ PD input switch, under 1 ps with the pair gate
N435 F3N PDENB PDGATEF3N VDD pmos_lvt nfin=2 $ PD input switch, carries the high level
N436 PDGATEF3N PDENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N437 REFCAL3P CALEN CALGATEF3P VSS nmos_lvt nfin=2 $ CAL input switch, under 1 ps with the pair gate
N438 REFCAL3P CALENB CALGATEF3P VDD pmos_lvt nfin=2 $ CAL input switch, carries the high level
N439 CALGATEF3P CALENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
N440 REFCAL3N CALEN CALGATEF3N VSS nmos_lvt nfin=2 $ CAL input switch, under 1 ps with the pair gate
N441 REFCAL3N CALENB CALGATEF3N VDD pmos_lvt nfin=2 $ CAL input switch, carries the high level
N442 CALGATEF3N CALENB VSS VSS nmos_lvt nfin=1 $ holds the idle pair off, so its source never floats
* FLL PUMP
N460 FUPGO FUP VDD VDD pmos_lvt nfin=1 $ static control, minimum size
N461 FUPGO FLLEN VDD VDD pmos_lvt nfin=1 $ static control, minimum size
N462 FUPGO FUP FUPGO_STACK VSS nmos_lvt nfin=2 $ two in series, doubled
N463 FUPGO_STACK FLLEN VSS VSS nmos_lvt nfin=2 $ two in series, doubled
N464 FUPA PBIAS SFUPA VDD pmos_lvt nfin=4 $ half the PBIAS reference, 5 uA
R464 VDD SFUPA {20k*rscale} $ as the reference, at half the current
N465 OUT FUPGO FUPA VDD pmos_rvt nfin=2 $ straight into OUT, so the idle mirrors stay cut off in FLL, RVT for leakage
N466 OUT FDN FDNA VSS nmos_rvt nfin=2 $ straight from OUT, so the idle mirrors stay cut off in FLL, RVT for leakage
N467 FDNA FLLEN FDNB VSS nmos_lvt nfin=2 $ FLL gate
N468 FDNB NBIAS FDNS VSS nmos_lvt nfin=6 $ 5 uA at the tail density
R460 FDNS VSS {20.83k*rscale} $ tail degeneration per fin
* DUMP LOADS
R540 VDD SRCDE {83.33*rscale} $ as the push reference, for three times the current
N540 DUMPE DUMPE SRCDE VDD pmos_slvt nfin=576 $ holds the ERR dump drains at the SUME level, so both pair sides see one drain voltage
R541 VDD SRCDF {333.3*rscale} $ as the pull reference, for three times the current
N541 DUMPF DUMPF SRCDF VDD pmos_slvt nfin=576 $ holds the REF dump drains at the SUMF level, so both pair sides see one drain voltage
* PUSH MIRROR
R500 VDD SRCP1 {250*rscale} $ 10 mV, what OUT = 0.5 V leaves
N500 CASP1 SUME SRCP1 VDD pmos_slvt nfin=192 $ SLVT and 192 fins keep SUME high with two ERR pulses on, and the mismatch low
N501 SUME VCP CASP1 VDD pmos_rvt nfin=128 $ reference cascode, RVT as the output one
R501 VDD SRCP2 {250*rscale} $ matches the reference
N502 CASP2 SUME SRCP2 VDD pmos_slvt nfin=192 $ matches the reference
N503 OUT VCP CASP2 VDD pmos_rvt nfin=128 $ output cascode and FLL and HOLD switch, RVT cuts its leakage at 105 C
N504 SUME MODE0B VDD VDD pmos_lvt nfin=1 $ parks the mirror off in FLL and HOLD
* PULL MIRRORS
R510 VDD SRCR1 {1k*rscale} $ 60 mV degeneration for matching
N510 SUMF SUMF SRCR1 VDD pmos_slvt nfin=192 $ SLVT and 192 fins keep SUMF above the REF pair sources
R511 VDD SRCR2 {1k*rscale} $ matches the reference
N511 GATEN SUMF SRCR2 VDD pmos_slvt nfin=168 $ 12.5% short of the reference, for its larger drain voltage and the push mirror losses
N512 GATEN VCN CASN1 VSS nmos_rvt nfin=128 $ reference cascode, RVT as the output one
N513 CASN1 GATEN SRCN1 VSS nmos_lvt nfin=192 $ 0.3 uA a fin, 192 fins for matching
R512 SRCN1 VSS {500*rscale} $ 30 mV, what OUT = 0.2 V leaves
N514 OUT VCN CASN2 VSS nmos_rvt nfin=128 $ output cascode and FLL and HOLD switch, RVT cuts its leakage at 105 C
N515 CASN2 GATEN SRCN2 VSS nmos_lvt nfin=192 $ matches the reference
R513 SRCN2 VSS {500*rscale} $ matches the reference
N516 GATEN MODE0 VSS VSS nmos_lvt nfin=1 $ parks the mirror off in FLL and HOLD
N517 SUMF MODE0B VDD VDD pmos_lvt nfin=1 $ parks the mirror off in FLL and HOLD, where off REF pairs leak into it
* CASCODE BIAS
R520 VDD SRCCP {13k*rscale} $ 0.13 V, degeneration plus bottom drain of the push mirror
N520 VCP VCP SRCCP VDD pmos_rvt nfin=32 $ cascode density at 10 uA
N521 VCP MODE0B SINKCP VSS nmos_lvt nfin=2 $ removes the bias load in FLL and HOLD
N522 SINKCP VBN VSS VSS nmos_lvt nfin=1 $ 10 uA from VBN
N523 VCP MODE0B VDD VDD pmos_lvt nfin=2 $ turns the push cascodes off in FLL and HOLD
C520 VCP VSS {200f*cscale} $ holds the cascode gates against kick-back
N524 VCN PBIAS SVCN VDD pmos_lvt nfin=8 $ 10 uA into the NMOS cascode bias
R522 VDD SVCN {10k*rscale} $ as the PBIAS reference
N525 VCN VCN SRCCN VSS nmos_rvt nfin=22 $ cascode density at 10 uA
R521 SRCCN VSS {15.5k*rscale} $ 0.155 V, degeneration plus bottom drain of the pull mirror
N526 VCN MODE0 VSS VSS nmos_lvt nfin=2 $ turns the pull cascodes off in FLL and HOLD
C521 VCN VSS {200f*cscale} $ holds the cascode gates against kick-back
* WIRE LOAD
Cw1 MODE0B VSS {cwire*cscale} $ estimated wire
Cw2 MODE1B VSS {cwire*cscale} $ estimated wire
Cw3 PDEN VSS {cwire*cscale} $ estimated wire
Cw4 PDEN_STACK VSS {cwire*cscale} $ estimated wire
Cw5 FLLEN VSS {cwire*cscale} $ estimated wire
Cw6 FLLEN_STACK VSS {cwire*cscale} $ estimated wire
Cw7 CALEN VSS {cwire*cscale} $ estimated wire
Cw8 CALEN_STACK VSS {cwire*cscale} $ estimated wire
Cw9 CALENB VSS {cwire*cscale} $ estimated wire
Cw10 PDENB VSS {cwire*cscale} $ estimated wire
Cw11 SVBN VSS {cwire*cscale} $ estimated wire
Cw12 SPBIAS VSS {cwire*cscale} $ estimated wire
Cw13 SNBIASP VSS {cwire*cscale} $ estimated wire
Cw14 PBIAS VSS {cwire*cscale} $ estimated wire
Cw15 NBIAS VSS {cwire*cscale} $ estimated wire
Cw16 SNBIAS VSS {cwire*cscale} $ estimated wire
Cw17 VBNCAL VSS {cwire*cscale} $ estimated wire
Cw18 ERRCAL0ANDP VSS {cwire*cscale} $ estimated wire
Cw19 ERRCAL0ANDN VSS {cwire*cscale} $ estimated wire
Cw20 ERRCAL0A VSS {cwire*cscale} $ estimated wire
Cw21 ERRCAL0B VSS {cwire*cscale} $ estimated wire
Cw22 ERRCAL0P VSS {cwire*cscale} $ estimated wire
Cw23 ERRCAL0N VSS {cwire*cscale} $ estimated wire
Cw24 ERRCAL0S VSS {cwire*cscale} $ estimated wire
Cw25 ERRCAL1ANDP VSS {cwire*cscale} $ estimated wire
Cw26 ERRCAL1ANDN VSS {cwire*cscale} $ estimated wire
Cw27 ERRCAL1A VSS {cwire*cscale} $ estimated wire
Cw28 ERRCAL1B VSS {cwire*cscale} $ estimated wire
Cw29 ERRCAL1P VSS {cwire*cscale} $ estimated wire
Cw30 ERRCAL1N VSS {cwire*cscale} $ estimated wire
Cw31 ERRCAL1S VSS {cwire*cscale} $ estimated wire
Cw32 ERRCAL2ANDP VSS {cwire*cscale} $ estimated wire
Cw33 ERRCAL2ANDN VSS {cwire*cscale} $ estimated wire
Cw34 ERRCAL2A VSS {cwire*cscale} $ estimated wire
Cw35 ERRCAL2B VSS {cwire*cscale} $ estimated wire
Cw36 ERRCAL2P VSS {cwire*cscale} $ estimated wire
Cw37 ERRCAL2N VSS {cwire*cscale} $ estimated wire
Cw38 ERRCAL2S VSS {cwire*cscale} $ estimated wire
Cw39 ERRCAL3ANDP VSS {cwire*cscale} $ estimated wire
Cw40 ERRCAL3ANDN VSS {cwire*cscale} $ estimated wire
Cw41 ERRCAL3A VSS {cwire*cscale} $ estimated wire
Cw42 ERRCAL3B VSS {cwire*cscale} $ estimated wire
Cw43 ERRCAL3P VSS {cwire*cscale} $ estimated wire
Cw44 ERRCAL3N VSS {cwire*cscale} $ estimated wire
Cw45 ERRCAL3S VSS {cwire*cscale} $ estimated wire
Cw46 REFCAL0ANDP VSS {cwire*cscale} $ estimated wire
Cw47 REFCAL0ANDN VSS {cwire*cscale} $ estimated wire
Cw48 REFCAL0A VSS {cwire*cscale} $ estimated wire
Cw49 REFCAL0B VSS {cwire*cscale} $ estimated wire
Cw50 REFCAL0P VSS {cwire*cscale} $ estimated wire
Cw51 REFCAL0N VSS {cwire*cscale} $ estimated wire
Cw52 REFCAL0S VSS {cwire*cscale} $ estimated wire
Cw53 REFCAL1ANDP VSS {cwire*cscale} $ estimated wire
Cw54 REFCAL1ANDN VSS {cwire*cscale} $ estimated wire
Cw55 REFCAL1A VSS {cwire*cscale} $ estimated wire
Cw56 REFCAL1B VSS {cwire*cscale} $ estimated wire
Cw57 REFCAL1P VSS {cwire*cscale} $ estimated wire
Cw58 REFCAL1N VSS {cwire*cscale} $ estimated wire
Cw59 REFCAL1S VSS {cwire*cscale} $ estimated wire
Cw60 REFCAL2ANDP VSS {cwire*cscale} $ estimated wire
Cw61 REFCAL2ANDN VSS {cwire*cscale} $ estimated wire
Cw62 REFCAL2A VSS {cwire*cscale} $ estimated wire
Cw63 REFCAL2B VSS {cwire*cscale} $ estimated wire
Cw64 REFCAL2P VSS {cwire*cscale} $ estimated wire
Cw65 REFCAL2N VSS {cwire*cscale} $ estimated wire
Cw66 REFCAL2S VSS {cwire*cscale} $ estimated wire
Cw67 REFCAL3ANDP VSS {cwire*cscale} $ estimated wire
Cw68 REFCAL3ANDN VSS {cwire*cscale} $ estimated wire
Cw69 REFCAL3A VSS {cwire*cscale} $ estimated wire
Cw70 REFCAL3B VSS {cwire*cscale} $ estimated wire
Cw71 REFCAL3P VSS {cwire*cscale} $ estimated wire
Cw72 REFCAL3N VSS {cwire*cscale} $ estimated wire
Cw73 REFCAL3S VSS {cwire*cscale} $ estimated wire
Cw74 DUMMY0 VSS {cwire*cscale} $ estimated wire
Cw75 DUMMY90 VSS {cwire*cscale} $ estimated wire
Cw76 TRIME00 VSS {cwire*cscale} $ estimated wire
Cw77 SRCE00 VSS {cwire*cscale} $ estimated wire
Cw78 TRIME01 VSS {cwire*cscale} $ estimated wire
Cw79 SRCE01 VSS {cwire*cscale} $ estimated wire
Cw80 TRIME02 VSS {cwire*cscale} $ estimated wire
Cw81 SRCE02 VSS {cwire*cscale} $ estimated wire
Cw82 TAILE0 VSS {cwire*cscale} $ estimated wire
Cw83 SRCE0 VSS {cwire*cscale} $ estimated wire
Cw84 PDGATEE0P VSS {cwire*cscale} $ estimated wire
Cw85 PDGATEE0N VSS {cwire*cscale} $ estimated wire
Cw86 CALGATEE0P VSS {cwire*cscale} $ estimated wire
Cw87 CALGATEE0N VSS {cwire*cscale} $ estimated wire
Cw88 TRIME10 VSS {cwire*cscale} $ estimated wire
Cw89 SRCE10 VSS {cwire*cscale} $ estimated wire
Cw90 TRIME11 VSS {cwire*cscale} $ estimated wire
Cw91 SRCE11 VSS {cwire*cscale} $ estimated wire
Cw92 TRIME12 VSS {cwire*cscale} $ estimated wire
Cw93 SRCE12 VSS {cwire*cscale} $ estimated wire
Cw94 TAILE1 VSS {cwire*cscale} $ estimated wire
Cw95 SRCE1 VSS {cwire*cscale} $ estimated wire
Cw96 PDGATEE1P VSS {cwire*cscale} $ estimated wire
Cw97 PDGATEE1N VSS {cwire*cscale} $ estimated wire
Cw98 CALGATEE1P VSS {cwire*cscale} $ estimated wire
Cw99 CALGATEE1N VSS {cwire*cscale} $ estimated wire
Cw100 TRIME20 VSS {cwire*cscale} $ estimated wire
Cw101 SRCE20 VSS {cwire*cscale} $ estimated wire
Cw102 TRIME21 VSS {cwire*cscale} $ estimated wire
Cw103 SRCE21 VSS {cwire*cscale} $ estimated wire
Cw104 TRIME22 VSS {cwire*cscale} $ estimated wire
Cw105 SRCE22 VSS {cwire*cscale} $ estimated wire
Cw106 TAILE2 VSS {cwire*cscale} $ estimated wire
Cw107 SRCE2 VSS {cwire*cscale} $ estimated wire
Cw108 PDGATEE2P VSS {cwire*cscale} $ estimated wire
Cw109 PDGATEE2N VSS {cwire*cscale} $ estimated wire
Cw110 CALGATEE2P VSS {cwire*cscale} $ estimated wire
Cw111 CALGATEE2N VSS {cwire*cscale} $ estimated wire
Cw112 TRIME30 VSS {cwire*cscale} $ estimated wire
Cw113 SRCE30 VSS {cwire*cscale} $ estimated wire
Cw114 TRIME31 VSS {cwire*cscale} $ estimated wire
Cw115 SRCE31 VSS {cwire*cscale} $ estimated wire
Cw116 TRIME32 VSS {cwire*cscale} $ estimated wire
Cw117 SRCE32 VSS {cwire*cscale} $ estimated wire
Cw118 TAILE3 VSS {cwire*cscale} $ estimated wire
Cw119 SRCE3 VSS {cwire*cscale} $ estimated wire
Cw120 PDGATEE3P VSS {cwire*cscale} $ estimated wire
Cw121 PDGATEE3N VSS {cwire*cscale} $ estimated wire
Cw122 CALGATEE3P VSS {cwire*cscale} $ estimated wire
Cw123 CALGATEE3N VSS {cwire*cscale} $ estimated wire
Cw124 TAILF0 VSS {cwire*cscale} $ estimated wire
Cw125 SRCF0 VSS {cwire*cscale} $ estimated wire
Cw126 PDGATEF0P VSS {cwire*cscale} $ estimated wire
Cw127 PDGATEF0N VSS {cwire*cscale} $ estimated wire
Cw128 CALGATEF0P VSS {cwire*cscale} $ estimated wire
Cw129 CALGATEF0N VSS {cwire*cscale} $ estimated wire
Cw130 TAILF1 VSS {cwire*cscale} $ estimated wire
Cw131 SRCF1 VSS {cwire*cscale} $ estimated wire
Cw132 PDGATEF1P VSS {cwire*cscale} $ estimated wire
Cw133 PDGATEF1N VSS {cwire*cscale} $ estimated wire
Cw134 CALGATEF1P VSS {cwire*cscale} $ estimated wire
Cw135 CALGATEF1N VSS {cwire*cscale} $ estimated wire
Cw136 TAILF2 VSS {cwire*cscale} $ estimated wire
Cw137 SRCF2 VSS {cwire*cscale} $ estimated wire
Cw138 PDGATEF2P VSS {cwire*cscale} $ estimated wire
Cw139 PDGATEF2N VSS {cwire*cscale} $ estimated wire
Cw140 CALGATEF2P VSS {cwire*cscale} $ estimated wire
Cw141 CALGATEF2N VSS {cwire*cscale} $ estimated wire
Cw142 TAILF3 VSS {cwire*cscale} $ estimated wire
Cw143 SRCF3 VSS {cwire*cscale} $ estimated wire
Cw144 PDGATEF3P VSS {cwire*cscale} $ estimated wire
Cw145 PDGATEF3N VSS {cwire*cscale} $ estimated wire
Cw146 CALGATEF3P VSS {cwire*cscale} $ estimated wire
Cw147 CALGATEF3N VSS {cwire*cscale} $ estimated wire
Cw148 FUPGO VSS {cwire*cscale} $ estimated wire
Cw149 FUPGO_STACK VSS {cwire*cscale} $ estimated wire
Cw150 FUPA VSS {cwire*cscale} $ estimated wire
Cw151 SFUPA VSS {cwire*cscale} $ estimated wire
Cw152 FDNA VSS {cwire*cscale} $ estimated wire
Cw153 FDNB VSS {cwire*cscale} $ estimated wire
Cw154 FDNS VSS {cwire*cscale} $ estimated wire
Cw155 DUMPE VSS {cwire*cscale} $ estimated wire
Cw156 SRCDE VSS {cwire*cscale} $ estimated wire
Cw157 DUMPF VSS {cwire*cscale} $ estimated wire
Cw158 SRCDF VSS {cwire*cscale} $ estimated wire
Cw159 SUME VSS {cwire*cscale} $ estimated wire
Cw160 SRCP1 VSS {cwire*cscale} $ estimated wire
Cw161 CASP1 VSS {cwire*cscale} $ estimated wire
Cw162 SRCP2 VSS {cwire*cscale} $ estimated wire
Cw163 CASP2 VSS {cwire*cscale} $ estimated wire
Cw164 SUMF VSS {cwire*cscale} $ estimated wire
Cw165 SRCR1 VSS {cwire*cscale} $ estimated wire
Cw166 SRCR2 VSS {cwire*cscale} $ estimated wire
Cw167 GATEN VSS {cwire*cscale} $ estimated wire
Cw168 CASN1 VSS {cwire*cscale} $ estimated wire
Cw169 SRCN1 VSS {cwire*cscale} $ estimated wire
Cw170 CASN2 VSS {cwire*cscale} $ estimated wire
Cw171 SRCN2 VSS {cwire*cscale} $ estimated wire
Cw172 SRCCP VSS {cwire*cscale} $ estimated wire
Cw173 VCP VSS {cwire*cscale} $ estimated wire
Cw174 SINKCP VSS {cwire*cscale} $ estimated wire
Cw175 VCN VSS {cwire*cscale} $ estimated wire
Cw176 SRCCN VSS {cwire*cscale} $ estimated wire
Cw177 SVCN VSS {cwire*cscale} $ estimated wire
Cw178 OUT VSS {cwire*cscale} $ estimated wire
.ends
