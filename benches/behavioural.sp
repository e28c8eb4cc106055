* Behavioural stand-ins for the slice's blocks, same names and ports, for closing the lane
* before the transistor blocks; never part of what signoff simulates.

.subckt rx_bias IREF VBN VREF VDD VSS
R1 IREF VSS 20k
R2 IREF VBN 1
R3 VDD VREF 50k
R4 VREF VSS 50k
.ends

.subckt rx_termination PADP PADN VDD VSS
R1 PADP CT 50
R2 PADN CT 50
R3 VDD CT 7k
R4 CT VSS 13k
C1 CT VSS 2p
.ends

.subckt rx_input_buffer INP INN OUTP OUTN VBN VDD VSS
BOUT oOUT 0 V = v(VDD) - 0.15 + 0.15*(tanh(8.3*(v(INP)-v(INN))))
BnOUT onOUT 0 V = v(VDD) - 0.15 - 0.15*(tanh(8.3*(v(INP)-v(INN))))
ROUT oOUT OUTP 1k
COUT OUTP 0 15f
RnOUT onOUT OUTN 1k
CnOUT OUTN 0 15f
.ends

.subckt rx_latch DP DN CKP CKN QP QN VBN VDD VSS
Bck ck 0 V = 0.5*(1+tanh((v(CKP)-v(CKN))/0.03))
Bx 0 x I = 1m*(v(ck)*(tanh((v(DP)-v(DN))/0.03) - v(x)) + (1-v(ck))*(tanh(3*v(x)) - v(x)))
Cx x 0 10f
BQ oQ 0 V = v(VDD) - 0.15 + 0.15*(tanh(3*v(x)))
BnQ onQ 0 V = v(VDD) - 0.15 - 0.15*(tanh(3*v(x)))
RQ oQ QP 1k
CQ QP 0 5f
RnQ onQ QN 1k
CnQ QN 0 5f
.ends

.subckt rx_xor AP AN BP BN YP YN VBN VDD VSS
BY oY 0 V = v(VDD) - 0.15 + 0.15*(-tanh((v(AP)-v(AN))/0.03)*tanh((v(BP)-v(BN))/0.03))
BnY onY 0 V = v(VDD) - 0.15 - 0.15*(-tanh((v(AP)-v(AN))/0.03)*tanh((v(BP)-v(BN))/0.03))
RY oY YP 1k
CY YP 0 5f
RnY onY YN 1k
CnY YN 0 5f
.ends

.subckt rx_and AP AN WP WN YP YN VBN VDD VSS
BY oY 0 V = v(VDD) - 0.15 + 0.15*((1+tanh((v(AP)-v(AN))/0.03))*(1+tanh((v(WP)-v(WN))/0.03))/2-1)
BnY onY 0 V = v(VDD) - 0.15 - 0.15*((1+tanh((v(AP)-v(AN))/0.03))*(1+tanh((v(WP)-v(WN))/0.03))/2-1)
RY oY YP 1k
CY YP 0 5f
RnY onY YN 1k
CnY YN 0 5f
.ends

.subckt rx_clock_buffer C0P C0N C90P C90N CKIP CKIN CKQP CKQN W2IP W2IN W2QP W2QN W30P W30N W31P W31N W32P W32N W33P W33N VBN VDD VSS
BCKI oCKI 0 V = v(VDD) - 0.15 + 0.15*(tanh((v(C0P)-v(C0N))/0.03))
BnCKI onCKI 0 V = v(VDD) - 0.15 - 0.15*(tanh((v(C0P)-v(C0N))/0.03))
RCKI oCKI CKIP 1k
CCKI CKIP 0 10f
RnCKI onCKI CKIN 1k
CnCKI CKIN 0 10f
BCKQ oCKQ 0 V = v(VDD) - 0.15 + 0.15*(tanh((v(C90P)-v(C90N))/0.03))
BnCKQ onCKQ 0 V = v(VDD) - 0.15 - 0.15*(tanh((v(C90P)-v(C90N))/0.03))
RCKQ oCKQ CKQP 1k
CCKQ CKQP 0 10f
RnCKQ onCKQ CKQN 1k
CnCKQ CKQN 0 10f
BDI oDI 0 V = v(VDD) - 0.15 + 0.15*(-tanh((v(CKIP)-v(CKIN))/0.03))
BnDI onDI 0 V = v(VDD) - 0.15 - 0.15*(-tanh((v(CKIP)-v(CKIN))/0.03))
RDI oDI DIP 1k
CDI DIP 0 10f
RnDI onDI DIN 1k
CnDI DIN 0 10f
BDQ oDQ 0 V = v(VDD) - 0.15 + 0.15*(-tanh((v(CKQP)-v(CKQN))/0.03))
BnDQ onDQ 0 V = v(VDD) - 0.15 - 0.15*(-tanh((v(CKQP)-v(CKQN))/0.03))
RDQ oDQ DQP 1k
CDQ DQP 0 10f
RnDQ onDQ DQN 1k
CnDQ DQN 0 10f
BW2I oW2I 0 V = v(VDD) - 0.15 + 0.15*(tanh((v(DIP)-v(DIN))/0.03))
BnW2I onW2I 0 V = v(VDD) - 0.15 - 0.15*(tanh((v(DIP)-v(DIN))/0.03))
RW2I oW2I W2IP 1k
CW2I W2IP 0 5f
RnW2I onW2I W2IN 1k
CnW2I W2IN 0 5f
BW2Q oW2Q 0 V = v(VDD) - 0.15 + 0.15*(tanh((v(DQP)-v(DQN))/0.03))
BnW2Q onW2Q 0 V = v(VDD) - 0.15 - 0.15*(tanh((v(DQP)-v(DQN))/0.03))
RW2Q oW2Q W2QP 1k
CW2Q W2QP 0 5f
RnW2Q onW2Q W2QN 1k
CnW2Q W2QN 0 5f
BW30 oW30 0 V = v(VDD) - 0.15 + 0.15*((1+tanh((v(DIP)-v(DIN))/0.03))*(1+tanh((v(DQP)-v(DQN))/0.03))/2-1)
BnW30 onW30 0 V = v(VDD) - 0.15 - 0.15*((1+tanh((v(DIP)-v(DIN))/0.03))*(1+tanh((v(DQP)-v(DQN))/0.03))/2-1)
RW30 oW30 W30P 1k
CW30 W30P 0 5f
RnW30 onW30 W30N 1k
CnW30 W30N 0 5f
BW31 oW31 0 V = v(VDD) - 0.15 + 0.15*((1-tanh((v(DIP)-v(DIN))/0.03))*(1+tanh((v(DQP)-v(DQN))/0.03))/2-1)
BnW31 onW31 0 V = v(VDD) - 0.15 - 0.15*((1-tanh((v(DIP)-v(DIN))/0.03))*(1+tanh((v(DQP)-v(DQN))/0.03))/2-1)
RW31 oW31 W31P 1k
CW31 W31P 0 5f
RnW31 onW31 W31N 1k
CnW31 W31N 0 5f
BW32 oW32 0 V = v(VDD) - 0.15 + 0.15*((1-tanh((v(DIP)-v(DIN))/0.03))*(1-tanh((v(DQP)-v(DQN))/0.03))/2-1)
BnW32 onW32 0 V = v(VDD) - 0.15 - 0.15*((1-tanh((v(DIP)-v(DIN))/0.03))*(1-tanh((v(DQP)-v(DQN))/0.03))/2-1)
RW32 oW32 W32P 1k
CW32 W32P 0 5f
RnW32 onW32 W32N 1k
CnW32 W32N 0 5f
BW33 oW33 0 V = v(VDD) - 0.15 + 0.15*((1+tanh((v(DIP)-v(DIN))/0.03))*(1-tanh((v(DQP)-v(DQN))/0.03))/2-1)
BnW33 onW33 0 V = v(VDD) - 0.15 - 0.15*((1+tanh((v(DIP)-v(DIN))/0.03))*(1-tanh((v(DQP)-v(DQN))/0.03))/2-1)
RW33 oW33 W33P 1k
CW33 W33P 0 5f
RnW33 onW33 W33N 1k
CnW33 W33N 0 5f
.ends

.subckt rx_ring VCTRL VFINE BAND0 BAND1 BAND2 C0P C0N C45P C45N C90P C90N C135P C135N VBN VDD VSS
Bf rate 0 V = 2*pi*(3.1e9 + 0.3e9*((v(BAND0)>0.35) + 2*(v(BAND1)>0.35) + 4*(v(BAND2)>0.35)) + 1.5e9*(v(VCTRL)-0.35))
Aphase rate ph integrate
.model integrate int(in_offset=0 gain=1 out_lower_limit=-1e12 out_upper_limit=1e12 limit_range=1e-9 out_ic=0)
BC0 oC0 0 V = v(VDD) - 0.15 + 0.15*(tanh(3*sin(v(ph))))
BnC0 onC0 0 V = v(VDD) - 0.15 - 0.15*(tanh(3*sin(v(ph))))
RC0 oC0 C0P 1k
CC0 C0P 0 2f
RnC0 onC0 C0N 1k
CnC0 C0N 0 2f
BC45 oC45 0 V = v(VDD) - 0.15 + 0.15*(tanh(3*sin(v(ph)-pi/4)))
BnC45 onC45 0 V = v(VDD) - 0.15 - 0.15*(tanh(3*sin(v(ph)-pi/4)))
RC45 oC45 C45P 1k
CC45 C45P 0 2f
RnC45 onC45 C45N 1k
CnC45 C45N 0 2f
BC90 oC90 0 V = v(VDD) - 0.15 + 0.15*(tanh(3*sin(v(ph)-pi/2)))
BnC90 onC90 0 V = v(VDD) - 0.15 - 0.15*(tanh(3*sin(v(ph)-pi/2)))
RC90 oC90 C90P 1k
CC90 C90P 0 2f
RnC90 onC90 C90N 1k
CnC90 C90N 0 2f
BC135 oC135 0 V = v(VDD) - 0.15 + 0.15*(tanh(3*sin(v(ph)-3*pi/4)))
BnC135 onC135 0 V = v(VDD) - 0.15 - 0.15*(tanh(3*sin(v(ph)-3*pi/4)))
RC135 oC135 C135P 1k
CC135 C135P 0 2f
RnC135 onC135 C135N 1k
CnC135 C135N 0 2f
.ends

.subckt rx_gm_stage E0P E0N E1P E1N E2P E2N E3P E3N F0P F0N F1P F1N F2P F2N F3P F3N C0P C0N C45P C45N C90P C90N C135P C135N MODE0 MODE1 TRIM0 TRIM1 TRIM2 FUP FDN OUT VBN VDD VSS
Bgm 0 OUT I = (v(MODE0)<0.35)*(v(MODE1)<0.35)*(40u*0.5*(1+tanh((v(E0P)-v(E0N))/0.03))+40u*0.5*(1+tanh((v(E1P)-v(E1N))/0.03))+40u*0.5*(1+tanh((v(E2P)-v(E2N))/0.03))+40u*0.5*(1+tanh((v(E3P)-v(E3N))/0.03))-(60u*0.5*(1+tanh((v(F0P)-v(F0N))/0.03))+60u*0.5*(1+tanh((v(F1P)-v(F1N))/0.03))+60u*0.5*(1+tanh((v(F2P)-v(F2N))/0.03))+60u*0.5*(1+tanh((v(F3P)-v(F3N))/0.03))))
.ends

.subckt rx_loop_filter VCTRL CAP LFRST VREF VDD VSS
R1 VCTRL CAP 1k
C1 CAP VSS 45p
Breset CAP VREF I = (v(LFRST)>0.35)*(v(CAP)-v(VREF))*1m
.ends

.subckt rx_comparator INP INN CLK OUT VDD VSS
B1 o 0 V = v(VDD)*(0.5+0.5*tanh((v(INP)-v(INN))/1m))
R1 o OUT 1k
C1 OUT 0 5f
.ends

.subckt rx_retimer Q0P Q0N Q1P Q1N Q2P Q2N Q3P Q3N CKIP CKIN CKQP CKQN R0P R0N R1P R1N R2P R2N R3P R3N VBN VDD VSS
X00 Q0P Q0N CKIN CKIP P00P P00N VBN VDD VSS rx_latch
X01 P00P P00N CKIP CKIN P01P P01N VBN VDD VSS rx_latch
X02 P01P P01N CKQP CKQN R0P R0N VBN VDD VSS rx_latch
X10 Q1P Q1N CKQN CKQP P10P P10N VBN VDD VSS rx_latch
X11 P10P P10N CKQP CKQN R1P R1N VBN VDD VSS rx_latch
X20 Q2P Q2N CKQN CKQP P20P P20N VBN VDD VSS rx_latch
X21 P20P P20N CKQP CKQN R2P R2N VBN VDD VSS rx_latch
X30 Q3P Q3N CKQP CKQN R3P R3N VBN VDD VSS rx_latch
.ends

.subckt rx_cml_to_cmos INP INN OUT VBN VDD VSS
B1 o 0 V = v(VDD)*(0.5+0.5*tanh((v(INP)-v(INN))/0.02))
R1 o OUT 1k
C1 OUT 0 5f
.ends

.subckt rx_divider CLK CLK2G CLK1G WCLK VDD VSS
Aadc [CLK] [gclk] adc
A1 q1b gclk NULL NULL q1 q1b dff
A2 q2b q1 NULL NULL q2 q2b dff
A3 q3b q2 NULL NULL q3 q3b dff
Adac [q1 q2 q3] [CLK2G CLK1G WCLK] dac
.model adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model dff d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)
.model dac dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.ends

.subckt rx_demux D0 D1 D2 D3 CLK2G CLK1G DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 VDD VSS
Aadc [D0 D1 D2 D3 CLK2G CLK1G] [g0 g1 g2 g3 c2 c1] adc
Ainv2 c2 c2b inv
Ainv1 c1 c1b inv
Af0 g0 c2b NULL NULL e0x NULL dff
Ae0 e0x c2 NULL NULL e0 NULL dff
Ao0 g0 c2 NULL NULL o0 NULL dff
Af1 g1 c2b NULL NULL e1x NULL dff
Ae1 e1x c2 NULL NULL e1 NULL dff
Ao1 g1 c2 NULL NULL o1 NULL dff
Af2 g2 c2b NULL NULL e2x NULL dff
Ae2 e2x c2 NULL NULL e2 NULL dff
Ao2 g2 c2 NULL NULL o2 NULL dff
Af3 g3 c2b NULL NULL e3x NULL dff
Ae3 e3x c2 NULL NULL e3 NULL dff
Ao3 g3 c2 NULL NULL o3 NULL dff
Affa0 e0 c1b NULL NULL fa0x NULL dff2
Afra0 fa0x c1 NULL NULL fa0 NULL dff2
Ara0 e0 c1 NULL NULL ra0 NULL dff2
Affa1 e1 c1b NULL NULL fa1x NULL dff2
Afra1 fa1x c1 NULL NULL fa1 NULL dff2
Ara1 e1 c1 NULL NULL ra1 NULL dff2
Affa2 e2 c1b NULL NULL fa2x NULL dff2
Afra2 fa2x c1 NULL NULL fa2 NULL dff2
Ara2 e2 c1 NULL NULL ra2 NULL dff2
Affa3 e3 c1b NULL NULL fa3x NULL dff2
Afra3 fa3x c1 NULL NULL fa3 NULL dff2
Ara3 e3 c1 NULL NULL ra3 NULL dff2
Affb0 o0 c1b NULL NULL fb0x NULL dff2
Afrb0 fb0x c1 NULL NULL fb0 NULL dff2
Arb0 o0 c1 NULL NULL rb0 NULL dff2
Affb1 o1 c1b NULL NULL fb1x NULL dff2
Afrb1 fb1x c1 NULL NULL fb1 NULL dff2
Arb1 o1 c1 NULL NULL rb1 NULL dff2
Affb2 o2 c1b NULL NULL fb2x NULL dff2
Afrb2 fb2x c1 NULL NULL fb2 NULL dff2
Arb2 o2 c1 NULL NULL rb2 NULL dff2
Affb3 o3 c1b NULL NULL fb3x NULL dff2
Afrb3 fb3x c1 NULL NULL fb3 NULL dff2
Arb3 o3 c1 NULL NULL rb3 NULL dff2
Adac [fa0 fa1 fa2 fa3 fb0 fb1 fb2 fb3 ra0 ra1 ra2 ra3 rb0 rb1 rb2 rb3] [DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15] dac
.model adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.model dff d_dff(clk_delay=20p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)
.model dff2 d_dff(clk_delay=20p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p ic=0)
.model dac dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.ends
