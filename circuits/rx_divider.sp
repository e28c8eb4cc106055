.subckt rx_divider CLK CLK2G CLK1G WCLK VDD VSS
* There is no reset. Each stage feeds its slave node back to its master, so every state
* toggles from the first clock edge on. Start the stages by initial conditions, M1A to M3A
* low and S1A to S3A high while CLK is high, so that each output starts high. An operating
* point with the stages at their metastable midpoints has several solutions, and at -40 C
* Newton diverged from it. A different start only moves the word boundary, which the logic
* finds.
* STAGE 1, CLK TO CLK2G
N10 CB1 CLK VDD VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ drives the eight gate fins of the stage
N11 CB1 CLK VSS VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ drives the eight gate fins of the stage
N12 S1A CB1 M1A VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ master gate open while clock low, 2 fins settle the latch within half a period at 7.2 GHz at ss_hot
N13 S1A CLK M1A VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ 2 fins settle the latch within half a period at 7.2 GHz at ss_hot
N14 M1B M1A VDD VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ 2 fins, as the input gate
N15 M1B M1A VSS VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ 2 fins, as the input gate
N16 MF1P M1B VDD VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N17 M1A CB1 MF1P VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N18 M1A CLK MF1N VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N19 MF1N M1B VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N110 M1B CLK S1A VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ slave gate open while clock high, 2 fins settle the latch within half a period at 7.2 GHz at ss_hot
N111 M1B CB1 S1A VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ 2 fins settle the latch within half a period at 7.2 GHz at ss_hot
N112 S1B S1A VDD VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ 2 fins, as the input gate
N113 S1B S1A VSS VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ 2 fins, as the input gate
N114 SF1P S1B VDD VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N115 S1A CLK SF1P VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N116 S1A CB1 SF1N VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N117 SF1N S1B VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N118 CLK2G S1B VDD VDD pmos_lvt nfin=6 asej={6*junction_area} adej={6*junction_area} psej={6*junction_perimeter} pdej={6*junction_perimeter} $ drives about 20 gate fins, demux clock buffer and stage 2
N119 CLK2G S1B VSS VSS nmos_lvt nfin=6 asej={6*junction_area} adej={6*junction_area} psej={6*junction_perimeter} pdej={6*junction_perimeter} $ drives about 20 gate fins, demux clock buffer and stage 2
* STAGE 2, CLK2G TO CLK1G
N20 CB2 CLK2G VDD VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ as stage 1, one latch design for all stages
N21 CB2 CLK2G VSS VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ as stage 1, one latch design for all stages
N22 S2A CB2 M2A VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ master gate open while clock low, as stage 1, one latch design for all stages
N23 S2A CLK2G M2A VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ as stage 1, one latch design for all stages
N24 M2B M2A VDD VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ as stage 1, one latch design for all stages
N25 M2B M2A VSS VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ as stage 1, one latch design for all stages
N26 MF2P M2B VDD VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N27 M2A CB2 MF2P VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N28 M2A CLK2G MF2N VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N29 MF2N M2B VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N120 M2B CLK2G S2A VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ slave gate open while clock high, as stage 1, one latch design for all stages
N121 M2B CB2 S2A VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ as stage 1, one latch design for all stages
N122 S2B S2A VDD VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ as stage 1, one latch design for all stages
N123 S2B S2A VSS VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ as stage 1, one latch design for all stages
N124 SF2P S2B VDD VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N125 S2A CLK2G SF2P VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N126 S2A CB2 SF2N VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N127 SF2N S2B VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N128 CLK1G S2B VDD VDD pmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ drives about 20 gate fins and 5 fF of logic
N129 CLK1G S2B VSS VSS nmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter} $ drives about 20 gate fins and 5 fF of logic
* STAGE 3, CLK1G TO WCLK
N30 CB3 CLK1G VDD VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ as stage 1, one latch design for all stages
N31 CB3 CLK1G VSS VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ as stage 1, one latch design for all stages
N32 S3A CB3 M3A VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ master gate open while clock low, as stage 1, one latch design for all stages
N33 S3A CLK1G M3A VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ as stage 1, one latch design for all stages
N34 M3B M3A VDD VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ as stage 1, one latch design for all stages
N35 M3B M3A VSS VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ as stage 1, one latch design for all stages
N36 MF3P M3B VDD VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N37 M3A CB3 MF3P VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N38 M3A CLK1G MF3N VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N39 MF3N M3B VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N130 M3B CLK1G S3A VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ slave gate open while clock high, as stage 1, one latch design for all stages
N131 M3B CB3 S3A VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ as stage 1, one latch design for all stages
N132 S3B S3A VDD VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ as stage 1, one latch design for all stages
N133 S3B S3A VSS VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ as stage 1, one latch design for all stages
N134 SF3P S3B VDD VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N135 S3A CLK1G SF3P VDD pmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N136 S3A CB3 SF3N VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N137 SF3N S3B VSS VSS nmos_lvt nfin=1 asej={1*junction_area} adej={1*junction_area} psej={1*junction_perimeter} pdej={1*junction_perimeter} $ minimum in a stack, so the input gate overrides it
N138 WCLK S3B VDD VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ drives 5 fF of logic and comparator
N139 WCLK S3B VSS VSS nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter} $ drives 5 fF of logic and comparator
* WIRE LOAD
Cw1 CB1 VSS {cwire*cscale}
Cw2 M1A VSS {cwire*cscale}
Cw3 M1B VSS {cwire*cscale}
Cw4 S1A VSS {cwire*cscale}
Cw5 S1B VSS {cwire*cscale}
Cw6 MF1P VSS {cwire*cscale}
Cw7 MF1N VSS {cwire*cscale}
Cw8 SF1P VSS {cwire*cscale}
Cw9 SF1N VSS {cwire*cscale}
Cw10 CLK2G VSS {cwire*cscale}
Cw11 CB2 VSS {cwire*cscale}
Cw12 M2A VSS {cwire*cscale}
Cw13 M2B VSS {cwire*cscale}
Cw14 S2A VSS {cwire*cscale}
Cw15 S2B VSS {cwire*cscale}
Cw16 MF2P VSS {cwire*cscale}
Cw17 MF2N VSS {cwire*cscale}
Cw18 SF2P VSS {cwire*cscale}
Cw19 SF2N VSS {cwire*cscale}
Cw20 CLK1G VSS {cwire*cscale}
Cw21 CB3 VSS {cwire*cscale}
Cw22 M3A VSS {cwire*cscale}
Cw23 M3B VSS {cwire*cscale}
Cw24 S3A VSS {cwire*cscale}
Cw25 S3B VSS {cwire*cscale}
Cw26 MF3P VSS {cwire*cscale}
Cw27 MF3N VSS {cwire*cscale}
Cw28 SF3P VSS {cwire*cscale}
Cw29 SF3N VSS {cwire*cscale}
Cw30 WCLK VSS {cwire*cscale}
.ends
