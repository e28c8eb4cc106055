.subckt rx_retimer Q0P Q0N Q1P Q1N Q2P Q2N Q3P Q3N CKIP CKIN CKQP CKQN
+ R0P R0N R1P R1N R2P R2N R3P R3N VBN VDD VSS
* Every output latch is clocked by CK90, so R0 to R3 change together when CKQ rises,
* 3.5 UI after the start of the group that R0 to R3 carry. Each latch before it opens
* either on the edge at which its source latch closes, as the second half of a
* flip-flop, or one UI later.
* X01 and X11 open on the edge at which X02 and X12 close, and their sources L0 and L1
* already hold the next bit at full swing. With the ring's 60 ps edges at ss_hot, S01 and
* S11 then moved within the edge and X02 and X12 lost their bit. Slow S01 and S11 with
* 40 fF a side, which puts their crossings about 32 ps after the clock crossing at ss_hot.
* A plan with a quarter period between every such handover needs ten latches, about 8.4 mA
* with the converters at tt against the 7 mA budget, so the eight latches stay.

* PATH 0
X01 Q0P Q0N CKIN CKIP S01P S01N VBN VDD VSS rx_latch $ CK180, opens as L0 closes
X02 S01P S01N CKIP CKIN S02P S02N VBN VDD VSS rx_latch $ CK0, opens as X01 closes
X03 S02P S02N CKQP CKQN R0P R0N VBN VDD VSS rx_latch $ CK90, opens 1 UI after X02

* PATH 1
X11 Q1P Q1N CKQN CKQP S11P S11N VBN VDD VSS rx_latch $ CK270, opens as L1 closes
X12 S11P S11N CKQP CKQN R1P R1N VBN VDD VSS rx_latch $ CK90, opens as X11 closes

* PATH 2
X21 Q2P Q2N CKIP CKIN S21P S21N VBN VDD VSS rx_latch $ CK0, opens as L2 closes
X22 S21P S21N CKQP CKQN R2P R2N VBN VDD VSS rx_latch $ CK90, opens 1 UI after X21

* PATH 3
X31 Q3P Q3N CKQP CKQN R3P R3N VBN VDD VSS rx_latch $ CK90, opens as L3 closes

* HOLD MARGIN AT THE SAME-EDGE HANDOVERS
Ch1 S01P VSS {40f*cscale} $ delays S01 past the CKI falling edge that closes X02
Ch2 S01N VSS {40f*cscale} $ matches Ch1
Ch3 S11P VSS {40f*cscale} $ delays S11 past the CKQ falling edge that closes X12
Ch4 S11N VSS {40f*cscale} $ matches Ch3

* WIRE LOADS
Cw1 S01P VSS {cwire*cscale}
Cw2 S01N VSS {cwire*cscale}
Cw3 S02P VSS {cwire*cscale}
Cw4 S02N VSS {cwire*cscale}
Cw5 S11P VSS {cwire*cscale}
Cw6 S11N VSS {cwire*cscale}
Cw7 S21P VSS {cwire*cscale}
Cw8 S21N VSS {cwire*cscale}
Cw9 R0P VSS {cwire*cscale}
Cw10 R0N VSS {cwire*cscale}
Cw11 R1P VSS {cwire*cscale}
Cw12 R1N VSS {cwire*cscale}
Cw13 R2P VSS {cwire*cscale}
Cw14 R2N VSS {cwire*cscale}
Cw15 R3P VSS {cwire*cscale}
Cw16 R3N VSS {cwire*cscale}
.ends
