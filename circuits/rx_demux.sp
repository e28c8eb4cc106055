.subckt rx_demux D0 D1 D2 D3 CLK2G CLK1G DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDD VSS
* Each stream Dk is split on CLK2G into A, a falling-edge flop, and B, a latch open while
* CLK2G is low. Both hold across the CLK2G rising edge, close to which every CLK1G edge lies,
* so the second level samples them far from their transitions. There the Q paths take A
* (the bit of the last CLK2G falling edge) and B (the bit of the CLK2G rising edge just
* passed) at a CLK1G falling edge, and the P paths take them the same way at the next
* CLK1G rising edge. In time order these are DOUT(k), DOUT(4+k), DOUT(8+k) and DOUT(12+k).
* The Q paths carry one more latch, so all sixteen outputs change on the CLK1G rising edge.
* CLOCK BUFFERS
N1 C2B CLK2G VDD VDD pmos_lvt nfin=4 $ 24 gate fins of twelve latches
N2 C2B CLK2G VSS VSS nmos_lvt nfin=4 $ 24 gate fins of twelve latches
N3 C2 C2B VDD VDD pmos_lvt nfin=4 $ 24 gate fins of twelve latches
N4 C2 C2B VSS VSS nmos_lvt nfin=4 $ 24 gate fins of twelve latches
N5 C1B CLK1G VDD VDD pmos_lvt nfin=6 $ 80 gate fins of forty latches
N6 C1B CLK1G VSS VSS nmos_lvt nfin=6 $ 80 gate fins of forty latches
N7 C1 C1B VDD VDD pmos_lvt nfin=6 $ 80 gate fins of forty latches
N8 C1 C1B VSS VSS nmos_lvt nfin=6 $ 80 gate fins of forty latches
* STREAM D0, FIRST LEVEL
N9 D0 C2 A0MX VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N10 D0 C2B A0MX VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N11 A0MY A0MX VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N12 A0MY A0MX VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N13 A0MP A0MY VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N14 A0MX C2 A0MP VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N15 A0MX C2B A0MN VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N16 A0MN A0MY VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N17 A0MY C2B A0SX VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N18 A0MY C2 A0SX VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N19 A0SY A0SX VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N20 A0SY A0SX VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N21 A0SP A0SY VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N22 A0SX C2B A0SP VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N23 A0SX C2 A0SN VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N24 A0SN A0SY VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N25 D0 C2B B0X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N26 D0 C2 B0X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N27 B0Y B0X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N28 B0Y B0X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N29 B0P B0Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N30 B0X C2B B0P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N31 B0X C2 B0N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N32 B0N B0Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
* STREAM D0, SECOND LEVEL
N33 A0SY C1 A0Q1X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N34 A0SY C1B A0Q1X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N35 A0Q1Y A0Q1X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N36 A0Q1Y A0Q1X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N37 A0Q1P A0Q1Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N38 A0Q1X C1 A0Q1P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N39 A0Q1X C1B A0Q1N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N40 A0Q1N A0Q1Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N41 A0Q1Y C1B A0Q2X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N42 A0Q1Y C1 A0Q2X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N43 A0Q2Y A0Q2X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N44 A0Q2Y A0Q2X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N45 A0Q2P A0Q2Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N46 A0Q2X C1B A0Q2P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N47 A0Q2X C1 A0Q2N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N48 A0Q2N A0Q2Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N49 A0Q2Y C1 A0Q3X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N50 A0Q2Y C1B A0Q3X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N51 A0Q3Y A0Q3X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N52 A0Q3Y A0Q3X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N53 A0Q3P A0Q3Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N54 A0Q3X C1 A0Q3P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N55 A0Q3X C1B A0Q3N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N56 A0Q3N A0Q3Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N57 DOUT0 A0Q3Y VDD VDD pmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N58 DOUT0 A0Q3Y VSS VSS nmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N59 B0Y C1 B0Q1X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N60 B0Y C1B B0Q1X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N61 B0Q1Y B0Q1X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N62 B0Q1Y B0Q1X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N63 B0Q1P B0Q1Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N64 B0Q1X C1 B0Q1P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N65 B0Q1X C1B B0Q1N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N66 B0Q1N B0Q1Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N67 B0Q1Y C1B B0Q2X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N68 B0Q1Y C1 B0Q2X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N69 B0Q2Y B0Q2X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N70 B0Q2Y B0Q2X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N71 B0Q2P B0Q2Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N72 B0Q2X C1B B0Q2P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N73 B0Q2X C1 B0Q2N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N74 B0Q2N B0Q2Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N75 B0Q2Y C1 B0Q3X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N76 B0Q2Y C1B B0Q3X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N77 B0Q3Y B0Q3X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N78 B0Q3Y B0Q3X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N79 B0Q3P B0Q3Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N80 B0Q3X C1 B0Q3P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N81 B0Q3X C1B B0Q3N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N82 B0Q3N B0Q3Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N83 DOUT4 B0Q3X VDD VDD pmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N84 DOUT4 B0Q3X VSS VSS nmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N85 A0SY C1B A0P1X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N86 A0SY C1 A0P1X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N87 A0P1Y A0P1X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N88 A0P1Y A0P1X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N89 A0P1P A0P1Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N90 A0P1X C1B A0P1P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N91 A0P1X C1 A0P1N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N92 A0P1N A0P1Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N93 A0P1Y C1 A0P2X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N94 A0P1Y C1B A0P2X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N95 A0P2Y A0P2X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N96 A0P2Y A0P2X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N97 A0P2P A0P2Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N98 A0P2X C1 A0P2P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N99 A0P2X C1B A0P2N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N100 A0P2N A0P2Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N101 DOUT8 A0P2X VDD VDD pmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N102 DOUT8 A0P2X VSS VSS nmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N103 B0Y C1B B0P1X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N104 B0Y C1 B0P1X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N105 B0P1Y B0P1X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N106 B0P1Y B0P1X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N107 B0P1P B0P1Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N108 B0P1X C1B B0P1P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N109 B0P1X C1 B0P1N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N110 B0P1N B0P1Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N111 B0P1Y C1 B0P2X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N112 B0P1Y C1B B0P2X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N113 B0P2Y B0P2X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N114 B0P2Y B0P2X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N115 B0P2P B0P2Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N116 B0P2X C1 B0P2P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N117 B0P2X C1B B0P2N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N118 B0P2N B0P2Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N119 DOUT12 B0P2Y VDD VDD pmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N120 DOUT12 B0P2Y VSS VSS nmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
* STREAM D1, FIRST LEVEL
N121 D1 C2 A1MX VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N122 D1 C2B A1MX VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N123 A1MY A1MX VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N124 A1MY A1MX VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N125 A1MP A1MY VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N126 A1MX C2 A1MP VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N127 A1MX C2B A1MN VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N128 A1MN A1MY VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N129 A1MY C2B A1SX VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N130 A1MY C2 A1SX VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N131 A1SY A1SX VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N132 A1SY A1SX VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N133 A1SP A1SY VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N134 A1SX C2B A1SP VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N135 A1SX C2 A1SN VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N136 A1SN A1SY VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N137 D1 C2B B1X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N138 D1 C2 B1X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N139 B1Y B1X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N140 B1Y B1X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N141 B1P B1Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N142 B1X C2B B1P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N143 B1X C2 B1N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N144 B1N B1Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
* STREAM D1, SECOND LEVEL
N145 A1SY C1 A1Q1X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N146 A1SY C1B A1Q1X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N147 A1Q1Y A1Q1X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N148 A1Q1Y A1Q1X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N149 A1Q1P A1Q1Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N150 A1Q1X C1 A1Q1P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N151 A1Q1X C1B A1Q1N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N152 A1Q1N A1Q1Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N153 A1Q1Y C1B A1Q2X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N154 A1Q1Y C1 A1Q2X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N155 A1Q2Y A1Q2X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N156 A1Q2Y A1Q2X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N157 A1Q2P A1Q2Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N158 A1Q2X C1B A1Q2P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N159 A1Q2X C1 A1Q2N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N160 A1Q2N A1Q2Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N161 A1Q2Y C1 A1Q3X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N162 A1Q2Y C1B A1Q3X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N163 A1Q3Y A1Q3X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N164 A1Q3Y A1Q3X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N165 A1Q3P A1Q3Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N166 A1Q3X C1 A1Q3P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N167 A1Q3X C1B A1Q3N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N168 A1Q3N A1Q3Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N169 DOUT1 A1Q3Y VDD VDD pmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N170 DOUT1 A1Q3Y VSS VSS nmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N171 B1Y C1 B1Q1X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N172 B1Y C1B B1Q1X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N173 B1Q1Y B1Q1X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N174 B1Q1Y B1Q1X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N175 B1Q1P B1Q1Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N176 B1Q1X C1 B1Q1P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N177 B1Q1X C1B B1Q1N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N178 B1Q1N B1Q1Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N179 B1Q1Y C1B B1Q2X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N180 B1Q1Y C1 B1Q2X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N181 B1Q2Y B1Q2X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N182 B1Q2Y B1Q2X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N183 B1Q2P B1Q2Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N184 B1Q2X C1B B1Q2P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N185 B1Q2X C1 B1Q2N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N186 B1Q2N B1Q2Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N187 B1Q2Y C1 B1Q3X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N188 B1Q2Y C1B B1Q3X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N189 B1Q3Y B1Q3X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N190 B1Q3Y B1Q3X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N191 B1Q3P B1Q3Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N192 B1Q3X C1 B1Q3P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N193 B1Q3X C1B B1Q3N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N194 B1Q3N B1Q3Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N195 DOUT5 B1Q3X VDD VDD pmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N196 DOUT5 B1Q3X VSS VSS nmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N197 A1SY C1B A1P1X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N198 A1SY C1 A1P1X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N199 A1P1Y A1P1X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N200 A1P1Y A1P1X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N201 A1P1P A1P1Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N202 A1P1X C1B A1P1P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N203 A1P1X C1 A1P1N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N204 A1P1N A1P1Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N205 A1P1Y C1 A1P2X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N206 A1P1Y C1B A1P2X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N207 A1P2Y A1P2X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N208 A1P2Y A1P2X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N209 A1P2P A1P2Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N210 A1P2X C1 A1P2P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N211 A1P2X C1B A1P2N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N212 A1P2N A1P2Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N213 DOUT9 A1P2X VDD VDD pmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N214 DOUT9 A1P2X VSS VSS nmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N215 B1Y C1B B1P1X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N216 B1Y C1 B1P1X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N217 B1P1Y B1P1X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N218 B1P1Y B1P1X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N219 B1P1P B1P1Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N220 B1P1X C1B B1P1P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N221 B1P1X C1 B1P1N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N222 B1P1N B1P1Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N223 B1P1Y C1 B1P2X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N224 B1P1Y C1B B1P2X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N225 B1P2Y B1P2X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N226 B1P2Y B1P2X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N227 B1P2P B1P2Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N228 B1P2X C1 B1P2P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N229 B1P2X C1B B1P2N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N230 B1P2N B1P2Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N231 DOUT13 B1P2Y VDD VDD pmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N232 DOUT13 B1P2Y VSS VSS nmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
* STREAM D2, FIRST LEVEL
N233 D2 C2 A2MX VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N234 D2 C2B A2MX VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N235 A2MY A2MX VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N236 A2MY A2MX VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N237 A2MP A2MY VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N238 A2MX C2 A2MP VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N239 A2MX C2B A2MN VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N240 A2MN A2MY VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N241 A2MY C2B A2SX VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N242 A2MY C2 A2SX VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N243 A2SY A2SX VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N244 A2SY A2SX VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N245 A2SP A2SY VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N246 A2SX C2B A2SP VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N247 A2SX C2 A2SN VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N248 A2SN A2SY VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N249 D2 C2B B2X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N250 D2 C2 B2X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N251 B2Y B2X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N252 B2Y B2X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N253 B2P B2Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N254 B2X C2B B2P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N255 B2X C2 B2N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N256 B2N B2Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
* STREAM D2, SECOND LEVEL
N257 A2SY C1 A2Q1X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N258 A2SY C1B A2Q1X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N259 A2Q1Y A2Q1X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N260 A2Q1Y A2Q1X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N261 A2Q1P A2Q1Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N262 A2Q1X C1 A2Q1P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N263 A2Q1X C1B A2Q1N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N264 A2Q1N A2Q1Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N265 A2Q1Y C1B A2Q2X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N266 A2Q1Y C1 A2Q2X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N267 A2Q2Y A2Q2X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N268 A2Q2Y A2Q2X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N269 A2Q2P A2Q2Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N270 A2Q2X C1B A2Q2P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N271 A2Q2X C1 A2Q2N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N272 A2Q2N A2Q2Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N273 A2Q2Y C1 A2Q3X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N274 A2Q2Y C1B A2Q3X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N275 A2Q3Y A2Q3X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N276 A2Q3Y A2Q3X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N277 A2Q3P A2Q3Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N278 A2Q3X C1 A2Q3P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N279 A2Q3X C1B A2Q3N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N280 A2Q3N A2Q3Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N281 DOUT2 A2Q3Y VDD VDD pmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N282 DOUT2 A2Q3Y VSS VSS nmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N283 B2Y C1 B2Q1X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N284 B2Y C1B B2Q1X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N285 B2Q1Y B2Q1X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N286 B2Q1Y B2Q1X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N287 B2Q1P B2Q1Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N288 B2Q1X C1 B2Q1P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N289 B2Q1X C1B B2Q1N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N290 B2Q1N B2Q1Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N291 B2Q1Y C1B B2Q2X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N292 B2Q1Y C1 B2Q2X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N293 B2Q2Y B2Q2X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N294 B2Q2Y B2Q2X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N295 B2Q2P B2Q2Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N296 B2Q2X C1B B2Q2P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N297 B2Q2X C1 B2Q2N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N298 B2Q2N B2Q2Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N299 B2Q2Y C1 B2Q3X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N300 B2Q2Y C1B B2Q3X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N301 B2Q3Y B2Q3X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N302 B2Q3Y B2Q3X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N303 B2Q3P B2Q3Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N304 B2Q3X C1 B2Q3P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N305 B2Q3X C1B B2Q3N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N306 B2Q3N B2Q3Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N307 DOUT6 B2Q3X VDD VDD pmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N308 DOUT6 B2Q3X VSS VSS nmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N309 A2SY C1B A2P1X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N310 A2SY C1 A2P1X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N311 A2P1Y A2P1X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N312 A2P1Y A2P1X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N313 A2P1P A2P1Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N314 A2P1X C1B A2P1P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N315 A2P1X C1 A2P1N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N316 A2P1N A2P1Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N317 A2P1Y C1 A2P2X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N318 A2P1Y C1B A2P2X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N319 A2P2Y A2P2X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N320 A2P2Y A2P2X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N321 A2P2P A2P2Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N322 A2P2X C1 A2P2P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N323 A2P2X C1B A2P2N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N324 A2P2N A2P2Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N325 DOUT10 A2P2X VDD VDD pmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N326 DOUT10 A2P2X VSS VSS nmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N327 B2Y C1B B2P1X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N328 B2Y C1 B2P1X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N329 B2P1Y B2P1X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N330 B2P1Y B2P1X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N331 B2P1P B2P1Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N332 B2P1X C1B B2P1P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N333 B2P1X C1 B2P1N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N334 B2P1N B2P1Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N335 B2P1Y C1 B2P2X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N336 B2P1Y C1B B2P2X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N337 B2P2Y B2P2X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N338 B2P2Y B2P2X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N339 B2P2P B2P2Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N340 B2P2X C1 B2P2P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N341 B2P2X C1B B2P2N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N342 B2P2N B2P2Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N343 DOUT14 B2P2Y VDD VDD pmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N344 DOUT14 B2P2Y VSS VSS nmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
* STREAM D3, FIRST LEVEL
N345 D3 C2 A3MX VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N346 D3 C2B A3MX VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N347 A3MY A3MX VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N348 A3MY A3MX VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N349 A3MP A3MY VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N350 A3MX C2 A3MP VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N351 A3MX C2B A3MN VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N352 A3MN A3MY VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N353 A3MY C2B A3SX VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N354 A3MY C2 A3SX VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N355 A3SY A3SX VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N356 A3SY A3SX VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N357 A3SP A3SY VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N358 A3SX C2B A3SP VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N359 A3SX C2 A3SN VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N360 A3SN A3SY VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N361 D3 C2B B3X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N362 D3 C2 B3X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N363 B3Y B3X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N364 B3Y B3X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N365 B3P B3Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N366 B3X C2B B3P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N367 B3X C2 B3N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N368 B3N B3Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
* STREAM D3, SECOND LEVEL
N369 A3SY C1 A3Q1X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N370 A3SY C1B A3Q1X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N371 A3Q1Y A3Q1X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N372 A3Q1Y A3Q1X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N373 A3Q1P A3Q1Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N374 A3Q1X C1 A3Q1P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N375 A3Q1X C1B A3Q1N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N376 A3Q1N A3Q1Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N377 A3Q1Y C1B A3Q2X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N378 A3Q1Y C1 A3Q2X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N379 A3Q2Y A3Q2X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N380 A3Q2Y A3Q2X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N381 A3Q2P A3Q2Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N382 A3Q2X C1B A3Q2P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N383 A3Q2X C1 A3Q2N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N384 A3Q2N A3Q2Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N385 A3Q2Y C1 A3Q3X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N386 A3Q2Y C1B A3Q3X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N387 A3Q3Y A3Q3X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N388 A3Q3Y A3Q3X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N389 A3Q3P A3Q3Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N390 A3Q3X C1 A3Q3P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N391 A3Q3X C1B A3Q3N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N392 A3Q3N A3Q3Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N393 DOUT3 A3Q3Y VDD VDD pmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N394 DOUT3 A3Q3Y VSS VSS nmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N395 B3Y C1 B3Q1X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N396 B3Y C1B B3Q1X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N397 B3Q1Y B3Q1X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N398 B3Q1Y B3Q1X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N399 B3Q1P B3Q1Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N400 B3Q1X C1 B3Q1P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N401 B3Q1X C1B B3Q1N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N402 B3Q1N B3Q1Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N403 B3Q1Y C1B B3Q2X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N404 B3Q1Y C1 B3Q2X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N405 B3Q2Y B3Q2X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N406 B3Q2Y B3Q2X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N407 B3Q2P B3Q2Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N408 B3Q2X C1B B3Q2P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N409 B3Q2X C1 B3Q2N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N410 B3Q2N B3Q2Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N411 B3Q2Y C1 B3Q3X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N412 B3Q2Y C1B B3Q3X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N413 B3Q3Y B3Q3X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N414 B3Q3Y B3Q3X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N415 B3Q3P B3Q3Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N416 B3Q3X C1 B3Q3P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N417 B3Q3X C1B B3Q3N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N418 B3Q3N B3Q3Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N419 DOUT7 B3Q3X VDD VDD pmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N420 DOUT7 B3Q3X VSS VSS nmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N421 A3SY C1B A3P1X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N422 A3SY C1 A3P1X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N423 A3P1Y A3P1X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N424 A3P1Y A3P1X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N425 A3P1P A3P1Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N426 A3P1X C1B A3P1P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N427 A3P1X C1 A3P1N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N428 A3P1N A3P1Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N429 A3P1Y C1 A3P2X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N430 A3P1Y C1B A3P2X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N431 A3P2Y A3P2X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N432 A3P2Y A3P2X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N433 A3P2P A3P2Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N434 A3P2X C1 A3P2P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N435 A3P2X C1B A3P2N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N436 A3P2N A3P2Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N437 DOUT11 A3P2X VDD VDD pmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N438 DOUT11 A3P2X VSS VSS nmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N439 B3Y C1B B3P1X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N440 B3Y C1 B3P1X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N441 B3P1Y B3P1X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N442 B3P1Y B3P1X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N443 B3P1P B3P1Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N444 B3P1X C1B B3P1P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N445 B3P1X C1 B3P1N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N446 B3P1N B3P1Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N447 B3P1Y C1 B3P2X VSS nmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N448 B3P1Y C1B B3P2X VDD pmos_lvt nfin=1 $ minimum, settles well inside a 250 ps half period
N449 B3P2Y B3P2X VDD VDD pmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N450 B3P2Y B3P2X VSS VSS nmos_lvt nfin=1 $ minimum, drives one pass gate and the keeper
N451 B3P2P B3P2Y VDD VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N452 B3P2X C1 B3P2P VDD pmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N453 B3P2X C1B B3P2N VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N454 B3P2N B3P2Y VSS VSS nmos_lvt nfin=1 $ minimum in a stack, so the pass gate overrides it
N455 DOUT15 B3P2Y VDD VDD pmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
N456 DOUT15 B3P2Y VSS VSS nmos_lvt nfin=2 $ 2 fins for 2 fF of logic input
* WIRE LOAD
Cw1 C2B VSS {cwire*cscale}
Cw2 C2 VSS {cwire*cscale}
Cw3 C1B VSS {cwire*cscale}
Cw4 C1 VSS {cwire*cscale}
Cw5 A0MX VSS {cwire*cscale}
Cw6 A0MY VSS {cwire*cscale}
Cw7 A0MP VSS {cwire*cscale}
Cw8 A0MN VSS {cwire*cscale}
Cw9 A0SX VSS {cwire*cscale}
Cw10 A0SY VSS {cwire*cscale}
Cw11 A0SP VSS {cwire*cscale}
Cw12 A0SN VSS {cwire*cscale}
Cw13 B0X VSS {cwire*cscale}
Cw14 B0Y VSS {cwire*cscale}
Cw15 B0P VSS {cwire*cscale}
Cw16 B0N VSS {cwire*cscale}
Cw17 A0Q1X VSS {cwire*cscale}
Cw18 A0Q1Y VSS {cwire*cscale}
Cw19 A0Q1P VSS {cwire*cscale}
Cw20 A0Q1N VSS {cwire*cscale}
Cw21 A0Q2X VSS {cwire*cscale}
Cw22 A0Q2Y VSS {cwire*cscale}
Cw23 A0Q2P VSS {cwire*cscale}
Cw24 A0Q2N VSS {cwire*cscale}
Cw25 A0Q3X VSS {cwire*cscale}
Cw26 A0Q3Y VSS {cwire*cscale}
Cw27 A0Q3P VSS {cwire*cscale}
Cw28 A0Q3N VSS {cwire*cscale}
Cw29 B0Q1X VSS {cwire*cscale}
Cw30 B0Q1Y VSS {cwire*cscale}
Cw31 B0Q1P VSS {cwire*cscale}
Cw32 B0Q1N VSS {cwire*cscale}
Cw33 B0Q2X VSS {cwire*cscale}
Cw34 B0Q2Y VSS {cwire*cscale}
Cw35 B0Q2P VSS {cwire*cscale}
Cw36 B0Q2N VSS {cwire*cscale}
Cw37 B0Q3X VSS {cwire*cscale}
Cw38 B0Q3Y VSS {cwire*cscale}
Cw39 B0Q3P VSS {cwire*cscale}
Cw40 B0Q3N VSS {cwire*cscale}
Cw41 A0P1X VSS {cwire*cscale}
Cw42 A0P1Y VSS {cwire*cscale}
Cw43 A0P1P VSS {cwire*cscale}
Cw44 A0P1N VSS {cwire*cscale}
Cw45 A0P2X VSS {cwire*cscale}
Cw46 A0P2Y VSS {cwire*cscale}
Cw47 A0P2P VSS {cwire*cscale}
Cw48 A0P2N VSS {cwire*cscale}
Cw49 B0P1X VSS {cwire*cscale}
Cw50 B0P1Y VSS {cwire*cscale}
Cw51 B0P1P VSS {cwire*cscale}
Cw52 B0P1N VSS {cwire*cscale}
Cw53 B0P2X VSS {cwire*cscale}
Cw54 B0P2Y VSS {cwire*cscale}
Cw55 B0P2P VSS {cwire*cscale}
Cw56 B0P2N VSS {cwire*cscale}
Cw57 A1MX VSS {cwire*cscale}
Cw58 A1MY VSS {cwire*cscale}
Cw59 A1MP VSS {cwire*cscale}
Cw60 A1MN VSS {cwire*cscale}
Cw61 A1SX VSS {cwire*cscale}
Cw62 A1SY VSS {cwire*cscale}
Cw63 A1SP VSS {cwire*cscale}
Cw64 A1SN VSS {cwire*cscale}
Cw65 B1X VSS {cwire*cscale}
Cw66 B1Y VSS {cwire*cscale}
Cw67 B1P VSS {cwire*cscale}
Cw68 B1N VSS {cwire*cscale}
Cw69 A1Q1X VSS {cwire*cscale}
Cw70 A1Q1Y VSS {cwire*cscale}
Cw71 A1Q1P VSS {cwire*cscale}
Cw72 A1Q1N VSS {cwire*cscale}
Cw73 A1Q2X VSS {cwire*cscale}
Cw74 A1Q2Y VSS {cwire*cscale}
Cw75 A1Q2P VSS {cwire*cscale}
Cw76 A1Q2N VSS {cwire*cscale}
Cw77 A1Q3X VSS {cwire*cscale}
Cw78 A1Q3Y VSS {cwire*cscale}
Cw79 A1Q3P VSS {cwire*cscale}
Cw80 A1Q3N VSS {cwire*cscale}
Cw81 B1Q1X VSS {cwire*cscale}
Cw82 B1Q1Y VSS {cwire*cscale}
Cw83 B1Q1P VSS {cwire*cscale}
Cw84 B1Q1N VSS {cwire*cscale}
Cw85 B1Q2X VSS {cwire*cscale}
Cw86 B1Q2Y VSS {cwire*cscale}
Cw87 B1Q2P VSS {cwire*cscale}
Cw88 B1Q2N VSS {cwire*cscale}
Cw89 B1Q3X VSS {cwire*cscale}
Cw90 B1Q3Y VSS {cwire*cscale}
Cw91 B1Q3P VSS {cwire*cscale}
Cw92 B1Q3N VSS {cwire*cscale}
Cw93 A1P1X VSS {cwire*cscale}
Cw94 A1P1Y VSS {cwire*cscale}
Cw95 A1P1P VSS {cwire*cscale}
Cw96 A1P1N VSS {cwire*cscale}
Cw97 A1P2X VSS {cwire*cscale}
Cw98 A1P2Y VSS {cwire*cscale}
Cw99 A1P2P VSS {cwire*cscale}
Cw100 A1P2N VSS {cwire*cscale}
Cw101 B1P1X VSS {cwire*cscale}
Cw102 B1P1Y VSS {cwire*cscale}
Cw103 B1P1P VSS {cwire*cscale}
Cw104 B1P1N VSS {cwire*cscale}
Cw105 B1P2X VSS {cwire*cscale}
Cw106 B1P2Y VSS {cwire*cscale}
Cw107 B1P2P VSS {cwire*cscale}
Cw108 B1P2N VSS {cwire*cscale}
Cw109 A2MX VSS {cwire*cscale}
Cw110 A2MY VSS {cwire*cscale}
Cw111 A2MP VSS {cwire*cscale}
Cw112 A2MN VSS {cwire*cscale}
Cw113 A2SX VSS {cwire*cscale}
Cw114 A2SY VSS {cwire*cscale}
Cw115 A2SP VSS {cwire*cscale}
Cw116 A2SN VSS {cwire*cscale}
Cw117 B2X VSS {cwire*cscale}
Cw118 B2Y VSS {cwire*cscale}
Cw119 B2P VSS {cwire*cscale}
Cw120 B2N VSS {cwire*cscale}
Cw121 A2Q1X VSS {cwire*cscale}
Cw122 A2Q1Y VSS {cwire*cscale}
Cw123 A2Q1P VSS {cwire*cscale}
Cw124 A2Q1N VSS {cwire*cscale}
Cw125 A2Q2X VSS {cwire*cscale}
Cw126 A2Q2Y VSS {cwire*cscale}
Cw127 A2Q2P VSS {cwire*cscale}
Cw128 A2Q2N VSS {cwire*cscale}
Cw129 A2Q3X VSS {cwire*cscale}
Cw130 A2Q3Y VSS {cwire*cscale}
Cw131 A2Q3P VSS {cwire*cscale}
Cw132 A2Q3N VSS {cwire*cscale}
Cw133 B2Q1X VSS {cwire*cscale}
Cw134 B2Q1Y VSS {cwire*cscale}
Cw135 B2Q1P VSS {cwire*cscale}
Cw136 B2Q1N VSS {cwire*cscale}
Cw137 B2Q2X VSS {cwire*cscale}
Cw138 B2Q2Y VSS {cwire*cscale}
Cw139 B2Q2P VSS {cwire*cscale}
Cw140 B2Q2N VSS {cwire*cscale}
Cw141 B2Q3X VSS {cwire*cscale}
Cw142 B2Q3Y VSS {cwire*cscale}
Cw143 B2Q3P VSS {cwire*cscale}
Cw144 B2Q3N VSS {cwire*cscale}
Cw145 A2P1X VSS {cwire*cscale}
Cw146 A2P1Y VSS {cwire*cscale}
Cw147 A2P1P VSS {cwire*cscale}
Cw148 A2P1N VSS {cwire*cscale}
Cw149 A2P2X VSS {cwire*cscale}
Cw150 A2P2Y VSS {cwire*cscale}
Cw151 A2P2P VSS {cwire*cscale}
Cw152 A2P2N VSS {cwire*cscale}
Cw153 B2P1X VSS {cwire*cscale}
Cw154 B2P1Y VSS {cwire*cscale}
Cw155 B2P1P VSS {cwire*cscale}
Cw156 B2P1N VSS {cwire*cscale}
Cw157 B2P2X VSS {cwire*cscale}
Cw158 B2P2Y VSS {cwire*cscale}
Cw159 B2P2P VSS {cwire*cscale}
Cw160 B2P2N VSS {cwire*cscale}
Cw161 A3MX VSS {cwire*cscale}
Cw162 A3MY VSS {cwire*cscale}
Cw163 A3MP VSS {cwire*cscale}
Cw164 A3MN VSS {cwire*cscale}
Cw165 A3SX VSS {cwire*cscale}
Cw166 A3SY VSS {cwire*cscale}
Cw167 A3SP VSS {cwire*cscale}
Cw168 A3SN VSS {cwire*cscale}
Cw169 B3X VSS {cwire*cscale}
Cw170 B3Y VSS {cwire*cscale}
Cw171 B3P VSS {cwire*cscale}
Cw172 B3N VSS {cwire*cscale}
Cw173 A3Q1X VSS {cwire*cscale}
Cw174 A3Q1Y VSS {cwire*cscale}
Cw175 A3Q1P VSS {cwire*cscale}
Cw176 A3Q1N VSS {cwire*cscale}
Cw177 A3Q2X VSS {cwire*cscale}
Cw178 A3Q2Y VSS {cwire*cscale}
Cw179 A3Q2P VSS {cwire*cscale}
Cw180 A3Q2N VSS {cwire*cscale}
Cw181 A3Q3X VSS {cwire*cscale}
Cw182 A3Q3Y VSS {cwire*cscale}
Cw183 A3Q3P VSS {cwire*cscale}
Cw184 A3Q3N VSS {cwire*cscale}
Cw185 B3Q1X VSS {cwire*cscale}
Cw186 B3Q1Y VSS {cwire*cscale}
Cw187 B3Q1P VSS {cwire*cscale}
Cw188 B3Q1N VSS {cwire*cscale}
Cw189 B3Q2X VSS {cwire*cscale}
Cw190 B3Q2Y VSS {cwire*cscale}
Cw191 B3Q2P VSS {cwire*cscale}
Cw192 B3Q2N VSS {cwire*cscale}
Cw193 B3Q3X VSS {cwire*cscale}
Cw194 B3Q3Y VSS {cwire*cscale}
Cw195 B3Q3P VSS {cwire*cscale}
Cw196 B3Q3N VSS {cwire*cscale}
Cw197 A3P1X VSS {cwire*cscale}
Cw198 A3P1Y VSS {cwire*cscale}
Cw199 A3P1P VSS {cwire*cscale}
Cw200 A3P1N VSS {cwire*cscale}
Cw201 A3P2X VSS {cwire*cscale}
Cw202 A3P2Y VSS {cwire*cscale}
Cw203 A3P2P VSS {cwire*cscale}
Cw204 A3P2N VSS {cwire*cscale}
Cw205 B3P1X VSS {cwire*cscale}
Cw206 B3P1Y VSS {cwire*cscale}
Cw207 B3P1P VSS {cwire*cscale}
Cw208 B3P1N VSS {cwire*cscale}
Cw209 B3P2X VSS {cwire*cscale}
Cw210 B3P2Y VSS {cwire*cscale}
Cw211 B3P2P VSS {cwire*cscale}
Cw212 B3P2N VSS {cwire*cscale}
Cw213 DOUT0 VSS {cwire*cscale}
Cw214 DOUT1 VSS {cwire*cscale}
Cw215 DOUT2 VSS {cwire*cscale}
Cw216 DOUT3 VSS {cwire*cscale}
Cw217 DOUT4 VSS {cwire*cscale}
Cw218 DOUT5 VSS {cwire*cscale}
Cw219 DOUT6 VSS {cwire*cscale}
Cw220 DOUT7 VSS {cwire*cscale}
Cw221 DOUT8 VSS {cwire*cscale}
Cw222 DOUT9 VSS {cwire*cscale}
Cw223 DOUT10 VSS {cwire*cscale}
Cw224 DOUT11 VSS {cwire*cscale}
Cw225 DOUT12 VSS {cwire*cscale}
Cw226 DOUT13 VSS {cwire*cscale}
Cw227 DOUT14 VSS {cwire*cscale}
Cw228 DOUT15 VSS {cwire*cscale}
.ends
