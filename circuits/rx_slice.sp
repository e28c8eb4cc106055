.subckt rx_slice PADP PADN VDD VSS IREF BAND0 BAND1 BAND2 TRIM0 TRIM1 TRIM2 MODE0 MODE1 FUP FDN LFRST CUP CDN CRST CMP
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ CLK1G WCLK VCTRL VFINE
* BIAS AND FRONT END
Xbias IREF VBN VREF VDD VSS rx_bias
Xterm PADP PADN VDD VSS rx_termination
Xbuffer PADP PADN BP BN VBN VDD VSS rx_input_buffer

* RING AND CLOCK BUFFER
Xring VCTRL VFINE BAND0 BAND1 BAND2 C0P C0N C45P C45N C90P C90N C135P C135N VBN VDD VSS rx_ring
Xclock C0P C0N C90P C90N CKIP CKIN CKQP CKQN W2IP W2IN W2QP W2QN W30P W30N W31P W31N W32P W32N W33P W33N
+ VBN VDD VSS rx_clock_buffer

* SAMPLING LATCHES
Xlatch0 BP BN CKIP CKIN Q0P Q0N VBN VDD VSS rx_latch
Xlatch1 BP BN CKQP CKQN Q1P Q1N VBN VDD VSS rx_latch
Xlatch2 BP BN CKIN CKIP Q2P Q2N VBN VDD VSS rx_latch
Xlatch3 BP BN CKQN CKQP Q3P Q3N VBN VDD VSS rx_latch

* PHASE DETECTOR
Xxor0 Q0P Q0N Q1P Q1N X0P X0N VBN VDD VSS rx_xor
Xxor1 Q1P Q1N Q2P Q2N X1P X1N VBN VDD VSS rx_xor
Xxor2 Q2P Q2N Q3P Q3N X2P X2N VBN VDD VSS rx_xor
Xxor3 Q3P Q3N Q0P Q0N X3P X3N VBN VDD VSS rx_xor
Xerror0 X0P X0N W2IP W2IN E0P E0N VBN VDD VSS rx_and
Xerror1 X1P X1N W2QP W2QN E1P E1N VBN VDD VSS rx_and
Xerror2 X2P X2N W2IN W2IP E2P E2N VBN VDD VSS rx_and
Xerror3 X3P X3N W2QN W2QP E3P E3N VBN VDD VSS rx_and
Xreference0 X0P X0N W30P W30N F0P F0N VBN VDD VSS rx_and
Xreference1 X1P X1N W31P W31N F1P F1N VBN VDD VSS rx_and
Xreference2 X2P X2N W32P W32N F2P F2N VBN VDD VSS rx_and
Xreference3 X3P X3N W33P W33N F3P F3N VBN VDD VSS rx_and

* LOOP
Xgm E0P E0N E1P E1N E2P E2N E3P E3N F0P F0N F1P F1N F2P F2N F3P F3N C0P C0N C45P C45N C90P C90N C135P C135N
+ MODE0 MODE1 TRIM0 TRIM1 TRIM2 FUP FDN VCTRL VBN VDD VSS rx_gm_stage
Xfilter VCTRL CAP LFRST VREF VDD VSS rx_loop_filter
Xcomparator CAP VREF WCLK CMP VDD VSS rx_comparator
Xcentring CUP CDN CRST VFINE VREF VBN VDD VSS rx_centring

* DATA RECOVERY
Xretimer Q0P Q0N Q1P Q1N Q2P Q2N Q3P Q3N CKIP CKIN CKQP CKQN R0P R0N R1P R1N R2P R2N R3P R3N VBN VDD VSS rx_retimer
Xconvert0 R0P R0N D0 VBN VDD VSS rx_cml_to_cmos
Xconvert1 R1P R1N D1 VBN VDD VSS rx_cml_to_cmos
Xconvert2 R2P R2N D2 VBN VDD VSS rx_cml_to_cmos
Xconvert3 R3P R3N D3 VBN VDD VSS rx_cml_to_cmos
Xconvert4 C0P C0N CLK VBN VDD VSS rx_cml_to_cmos
Xdivider CLK CLK2G CLK1G WCLK VDD VSS rx_divider
Xdemux D0 D1 D2 D3 CLK2G CLK1G DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11
+ DOUT12 DOUT13 DOUT14 DOUT15 VDD VSS rx_demux
.ends
