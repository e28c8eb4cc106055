.subckt rx_termination PADP PADN VDD VSS
* LINE TERMINATION
R1 PADP CTAP {50*rscale} $ half of the 100 ohm differential line
R2 PADN CTAP {50*rscale} $ matches R1

* CENTRE TAP BIAS
R3 VDD CTAP {5k*rscale} $ with R4 sets 0.45 V at 50 uA, which leaves the buffer tail 0.13 V at ss_hot
R4 CTAP VSS {9k*rscale} $ tap at 0.643 of VDD
C1 CTAP VSS {2p*cscale} $ holds the tap for common-mode steps, 6 ns with the divider

* WIRE LOADS
Cw1 CTAP VSS {cwire*cscale}
.ends
