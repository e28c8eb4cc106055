.subckt rx_retimer Q0P Q0N Q1P Q1N Q2P Q2N Q3P Q3N CKIP CKIN CKQP CKQN
+ R0P R0N R1P R1N R2P R2N R3P R3N VBN VDD VSS
* Each latch is clocked one phase after its source, so it closes 1 UI after the source
* closes and 1 UI before the source opens again. Every handover then holds for a clock
* phase at any corner, with no hold capacitor. Paths 0 to 3 take four, three, two and one
* latches and end on CK0, so R0 to R2 change together when CKI rises. R3 follows L3 while
* L3 still regenerates, so it settles about 1 UI later than the others.

* PATH 0
X01 Q0P Q0N CKQP CKQN S01P S01N VBN VDD VSS rx_latch $ CK90
X02 S01P S01N CKIN CKIP S02P S02N VBN VDD VSS rx_latch $ CK180
X03 S02P S02N CKQN CKQP S03P S03N VBN VDD VSS rx_latch $ CK270
X04 S03P S03N CKIP CKIN R0P R0N VBN VDD VSS rx_latch $ CK0

* PATH 1
X11 Q1P Q1N CKIN CKIP S11P S11N VBN VDD VSS rx_latch $ CK180
X12 S11P S11N CKQN CKQP S12P S12N VBN VDD VSS rx_latch $ CK270
X13 S12P S12N CKIP CKIN R1P R1N VBN VDD VSS rx_latch $ CK0

* PATH 2
X21 Q2P Q2N CKQN CKQP S21P S21N VBN VDD VSS rx_latch $ CK270
X22 S21P S21N CKIP CKIN R2P R2N VBN VDD VSS rx_latch $ CK0

* PATH 3
X31 Q3P Q3N CKIP CKIN R3P R3N VBN VDD VSS rx_latch $ CK0

* DUMMY CLOCK LOADS
* A latch loads its CKP pin with 1.63 fF and its CKN pin with 3.46 fF (ac at 4 GHz, tt).
* The ten latches load CKIP, CKIN, CKQP and CKQN with 13.4, 17.1, 12.0 and 8.4 fF, where
* the clock buffer, its replicas and the detector's lock point were set with 6.7, 8.6, 10.0
* and 15.5 fF. Add to each pin what brings it 8.6 fF above that, so that the four phases
* keep their skews and only their common delay grows.
Cd1 CKIP VSS {1.8f*cscale} $ one CKN pin less one CKP pin
Cd2 CKQP VSS {6.5f*cscale} $ four CKP pins
Cd3 CKQN VSS {15.7f*cscale} $ five CKN pins less one CKP pin

* WIRE LOADS
Cw1 S01P VSS {cwire*cscale}
Cw2 S01N VSS {cwire*cscale}
Cw3 S02P VSS {cwire*cscale}
Cw4 S02N VSS {cwire*cscale}
Cw5 S03P VSS {cwire*cscale}
Cw6 S03N VSS {cwire*cscale}
Cw7 S11P VSS {cwire*cscale}
Cw8 S11N VSS {cwire*cscale}
Cw9 S12P VSS {cwire*cscale}
Cw10 S12N VSS {cwire*cscale}
Cw11 S21P VSS {cwire*cscale}
Cw12 S21N VSS {cwire*cscale}
Cw13 R0P VSS {cwire*cscale}
Cw14 R0N VSS {cwire*cscale}
Cw15 R1P VSS {cwire*cscale}
Cw16 R1N VSS {cwire*cscale}
Cw17 R2P VSS {cwire*cscale}
Cw18 R2N VSS {cwire*cscale}
Cw19 R3P VSS {cwire*cscale}
Cw20 R3N VSS {cwire*cscale}
.ends
