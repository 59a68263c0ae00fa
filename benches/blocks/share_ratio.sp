* Array sharing ratio of each stage pair
.include spice/array.spice

.param NLEAD=4 NJ=17
.param TSTR=0 TEQ=0.4n TGE=100p
.param TW={1/fclk} TG=150p TR=50p TP={TW+TSTR}
.csparam TW={1/fclk}
.csparam TP={1/fclk+TSTR}
.csparam TG=150p
.csparam NLEAD={NLEAD}
.param TSTOP={(NLEAD + 2*NJ + 8)*TP}
.csparam TSTOP={(NLEAD + 2*NJ + 8)*(1/fclk+TSTR)}

Vsup VDDA 0 {vdd}
VSS VSS 0 0
VRT VRT 0 0.27
VRB VRB 0 0.10
COUTP OUTP VSS 80f
COUTN OUTN VSS 80f

* quarter and bridged phases
VQ0  Q0  0 PULSE(0 {vdd} {0+TG/2-TR/2} {TR} {TR} {TW/2+TSTR-TG-TR} {2*TP})
VQ0B Q0B 0 PULSE({vdd} 0 {0+TG/2-TR/2} {TR} {TR} {TW/2+TSTR-TG-TR} {2*TP})
VQ1  Q1  0 PULSE(0 {vdd} {TW/2+TSTR+TG/2-TR/2} {TR} {TR} {TW/2-TG-TR} {2*TP})
VQ1B Q1B 0 PULSE({vdd} 0 {TW/2+TSTR+TG/2-TR/2} {TR} {TR} {TW/2-TG-TR} {2*TP})
VQ2  Q2  0 PULSE(0 {vdd} {TP+TG/2-TR/2} {TR} {TR} {TW/2+TSTR-TG-TR} {2*TP})
VQ2B Q2B 0 PULSE({vdd} 0 {TP+TG/2-TR/2} {TR} {TR} {TW/2+TSTR-TG-TR} {2*TP})
VQ3  Q3  0 PULSE(0 {vdd} {TP+TW/2+TSTR+TG/2-TR/2} {TR} {TR} {TW/2-TG-TR} {2*TP})
VQ3B Q3B 0 PULSE({vdd} 0 {TP+TW/2+TSTR+TG/2-TR/2} {TR} {TR} {TW/2-TG-TR} {2*TP})
VH0  H0  0 PULSE(0 {vdd} {0+TG/2-TR/2} {TR} {TR} {TP-TG-TR} {2*TP})
VH0B H0B 0 PULSE({vdd} 0 {0+TG/2-TR/2} {TR} {TR} {TP-TG-TR} {2*TP})
VH1  H1  0 PULSE(0 {vdd} {TW/2+TSTR+TG/2-TR/2} {TR} {TR} {TP-TG-TR} {2*TP})
VH1B H1B 0 PULSE({vdd} 0 {TW/2+TSTR+TG/2-TR/2} {TR} {TR} {TP-TG-TR} {2*TP})
VH2  H2  0 PULSE(0 {vdd} {TP+TG/2-TR/2} {TR} {TR} {TP-TG-TR} {2*TP})
VH2B H2B 0 PULSE({vdd} 0 {TP+TG/2-TR/2} {TR} {TR} {TP-TG-TR} {2*TP})
VH3  H3  0 PULSE(0 {vdd} {TP+TW/2+TSTR+TG/2-TR/2} {TR} {TR} {TP-TG-TR} {2*TP})
VH3B H3B 0 PULSE({vdd} 0 {TP+TW/2+TSTR+TG/2-TR/2} {TR} {TR} {TP-TG-TR} {2*TP})

* eq pulses
VE0 E0 0 PULSE(0 {vdd} {TG/2-TR/2} {TR} {TR} {TEQ-TR} {2*TP})
VE1 E1 0 PULSE(0 {vdd} {TW/2+TSTR+TG/2-TR/2} {TR} {TR} {TEQ-TR} {2*TP})
VE2 E2 0 PULSE(0 {vdd} {TP+TG/2-TR/2} {TR} {TR} {TEQ-TR} {2*TP})
VE3 E3 0 PULSE(0 {vdd} {TP+TW/2+TSTR+TG/2-TR/2} {TR} {TR} {TEQ-TR} {2*TP})

* precharge windows after eq
VP0 P0 0 PULSE(0 {vdd} {TG/2-TR/2+TEQ+TGE} {TR} {TR} {TP-TG-TR-TEQ-TGE} {2*TP})
VP1 P1 0 PULSE(0 {vdd} {TW/2+TSTR+TG/2-TR/2+TEQ+TGE} {TR} {TR} {TP-TG-TR-TEQ-TGE} {2*TP})
VP2 P2 0 PULSE(0 {vdd} {TP+TG/2-TR/2+TEQ+TGE} {TR} {TR} {TP-TG-TR-TEQ-TGE} {2*TP})
VP3 P3 0 PULSE(0 {vdd} {TP+TW/2+TSTR+TG/2-TR/2+TEQ+TGE} {TR} {TR} {TP-TG-TR-TEQ-TGE} {2*TP})
VR0 R0 0 PULSE(0 {vdd} {TG/2-TR/2+TEQ+TGE} {TR} {TR} {TW/2+TSTR-TG-TR-TEQ-TGE} {2*TP})
VR2 R2 0 PULSE(0 {vdd} {TP+TG/2-TR/2+TEQ+TGE} {TR} {TR} {TW/2+TSTR-TG-TR-TEQ-TGE} {2*TP})

* bits of each stage and path
* Each bit changes a quarter before its precharge window opens. The expressions expand
* j = min(16, floor((n - NLEAD)/2)), m = floor((j-1)/2), r = j - 1 - 2m, code = (1+r) 2^m - r (0 for j <= 0)
* and bit k = floor(code/2^k) - 2 floor(code/2^(k+1)).
BBIT_0_A BIT_0_A 0 V = floor(max(0,floor((1+(min(16,floor(((2*floor((time-(0*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(0*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(0*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(0*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(0*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2))+0.01))/1) - 2*floor(max(0,floor((1+(min(16,floor(((2*floor((time-(0*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(0*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(0*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(0*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(0*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2))+0.01))/2)
BBIT_0_B BIT_0_B 0 V = floor(max(0,floor((1+(min(16,floor(((2*floor((time-(0*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(0*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(0*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(0*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(0*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))+0.01))/1) - 2*floor(max(0,floor((1+(min(16,floor(((2*floor((time-(0*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(0*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(0*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(0*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(0*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))+0.01))/2)
BBIT_1_A BIT_1_A 0 V = floor(max(0,floor((1+(min(16,floor(((2*floor((time-(1*TP))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(1*TP))/(2*TP)))-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(1*TP))/(2*TP)))-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(1*TP))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(1*TP))/(2*TP)))-NLEAD)/2))-1)/2))+0.01))/2) - 2*floor(max(0,floor((1+(min(16,floor(((2*floor((time-(1*TP))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(1*TP))/(2*TP)))-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(1*TP))/(2*TP)))-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(1*TP))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(1*TP))/(2*TP)))-NLEAD)/2))-1)/2))+0.01))/4)
BBIT_1_B BIT_1_B 0 V = floor(max(0,floor((1+(min(16,floor(((2*floor((time-(1*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(1*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(1*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(1*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(1*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))+0.01))/2) - 2*floor(max(0,floor((1+(min(16,floor(((2*floor((time-(1*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(1*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(1*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(1*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(1*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))+0.01))/4)
BBIT_2_A BIT_2_A 0 V = floor(max(0,floor((1+(min(16,floor(((2*floor((time-(1*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(1*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(1*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(1*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(1*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2))+0.01))/4) - 2*floor(max(0,floor((1+(min(16,floor(((2*floor((time-(1*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(1*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(1*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(1*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(1*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2))+0.01))/8)
BBIT_2_B BIT_2_B 0 V = floor(max(0,floor((1+(min(16,floor(((2*floor((time-(1*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(1*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(1*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(1*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(1*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))+0.01))/4) - 2*floor(max(0,floor((1+(min(16,floor(((2*floor((time-(1*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(1*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(1*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(1*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(1*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))+0.01))/8)
BBIT_3_A BIT_3_A 0 V = floor(max(0,floor((1+(min(16,floor(((2*floor((time-(2*TP))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(2*TP))/(2*TP)))-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(2*TP))/(2*TP)))-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(2*TP))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(2*TP))/(2*TP)))-NLEAD)/2))-1)/2))+0.01))/8) - 2*floor(max(0,floor((1+(min(16,floor(((2*floor((time-(2*TP))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(2*TP))/(2*TP)))-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(2*TP))/(2*TP)))-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(2*TP))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(2*TP))/(2*TP)))-NLEAD)/2))-1)/2))+0.01))/16)
BBIT_3_B BIT_3_B 0 V = floor(max(0,floor((1+(min(16,floor(((2*floor((time-(2*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(2*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(2*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(2*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(2*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))+0.01))/8) - 2*floor(max(0,floor((1+(min(16,floor(((2*floor((time-(2*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(2*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(2*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(2*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(2*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))+0.01))/16)
BBIT_4_A BIT_4_A 0 V = floor(max(0,floor((1+(min(16,floor(((2*floor((time-(2*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(2*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(2*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(2*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(2*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2))+0.01))/16) - 2*floor(max(0,floor((1+(min(16,floor(((2*floor((time-(2*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(2*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(2*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(2*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(2*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2))+0.01))/32)
BBIT_4_B BIT_4_B 0 V = floor(max(0,floor((1+(min(16,floor(((2*floor((time-(2*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(2*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(2*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(2*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(2*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))+0.01))/16) - 2*floor(max(0,floor((1+(min(16,floor(((2*floor((time-(2*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(2*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(2*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(2*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(2*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))+0.01))/32)
BBIT_5_A BIT_5_A 0 V = floor(max(0,floor((1+(min(16,floor(((2*floor((time-(3*TP))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(3*TP))/(2*TP)))-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(3*TP))/(2*TP)))-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(3*TP))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(3*TP))/(2*TP)))-NLEAD)/2))-1)/2))+0.01))/32) - 2*floor(max(0,floor((1+(min(16,floor(((2*floor((time-(3*TP))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(3*TP))/(2*TP)))-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(3*TP))/(2*TP)))-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(3*TP))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(3*TP))/(2*TP)))-NLEAD)/2))-1)/2))+0.01))/64)
BBIT_5_B BIT_5_B 0 V = floor(max(0,floor((1+(min(16,floor(((2*floor((time-(3*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(3*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(3*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(3*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(3*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))+0.01))/32) - 2*floor(max(0,floor((1+(min(16,floor(((2*floor((time-(3*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(3*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(3*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(3*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(3*TP)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))+0.01))/64)
BBIT_6_A BIT_6_A 0 V = floor(max(0,floor((1+(min(16,floor(((2*floor((time-(3*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(3*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(3*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(3*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(3*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2))+0.01))/64) - 2*floor(max(0,floor((1+(min(16,floor(((2*floor((time-(3*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(3*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(3*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(3*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(3*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2))+0.01))/128)
BBIT_6_B BIT_6_B 0 V = floor(max(0,floor((1+(min(16,floor(((2*floor((time-(3*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(3*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(3*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(3*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(3*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))+0.01))/64) - 2*floor(max(0,floor((1+(min(16,floor(((2*floor((time-(3*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(3*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(3*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(3*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(3*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))+0.01))/128)
BBIT_7_A BIT_7_A 0 V = floor(max(0,floor((1+(min(16,floor(((2*floor((time-(4*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(4*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(4*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(4*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(4*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2))+0.01))/128) - 2*floor(max(0,floor((1+(min(16,floor(((2*floor((time-(4*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(4*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(4*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(4*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(4*TP+TW/2+TSTR))/(2*TP)))-NLEAD)/2))-1)/2))+0.01))/256)
BBIT_7_B BIT_7_B 0 V = floor(max(0,floor((1+(min(16,floor(((2*floor((time-(4*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(4*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(4*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(4*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(4*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))+0.01))/128) - 2*floor(max(0,floor((1+(min(16,floor(((2*floor((time-(4*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(4*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2)))*pow(2,floor((min(16,floor(((2*floor((time-(4*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))-(min(16,floor(((2*floor((time-(4*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1-2*floor((min(16,floor(((2*floor((time-(4*TP+TW/2+TSTR)-TP)/(2*TP))+1)-NLEAD)/2))-1)/2))+0.01))/256)

* stage drives
BPH_0_A  PH_0_A  0 V = v(P2)*v(BIT_0_A)
BPHB_0_A PHB_0_A 0 V = {vdd} - v(P2)*v(BIT_0_A)
BPL_0_A  PL_0_A  0 V = v(P2)*(1-v(BIT_0_A))
BPLB_0_A PLB_0_A 0 V = {vdd} - v(P2)*(1-v(BIT_0_A))
BPH_0_B  PH_0_B  0 V = v(P0)*v(BIT_0_B)
BPHB_0_B PHB_0_B 0 V = {vdd} - v(P0)*v(BIT_0_B)
BPL_0_B  PL_0_B  0 V = v(P0)*(1-v(BIT_0_B))
BPLB_0_B PLB_0_B 0 V = {vdd} - v(P0)*(1-v(BIT_0_B))
BPH_1_A  PH_1_A  0 V = v(P3)*v(BIT_1_A)
BPHB_1_A PHB_1_A 0 V = {vdd} - v(P3)*v(BIT_1_A)
BPL_1_A  PL_1_A  0 V = v(P3)*(1-v(BIT_1_A))
BPLB_1_A PLB_1_A 0 V = {vdd} - v(P3)*(1-v(BIT_1_A))
BPH_1_B  PH_1_B  0 V = v(P1)*v(BIT_1_B)
BPHB_1_B PHB_1_B 0 V = {vdd} - v(P1)*v(BIT_1_B)
BPL_1_B  PL_1_B  0 V = v(P1)*(1-v(BIT_1_B))
BPLB_1_B PLB_1_B 0 V = {vdd} - v(P1)*(1-v(BIT_1_B))
BPH_2_A  PH_2_A  0 V = v(P0)*v(BIT_2_A)
BPHB_2_A PHB_2_A 0 V = {vdd} - v(P0)*v(BIT_2_A)
BPL_2_A  PL_2_A  0 V = v(P0)*(1-v(BIT_2_A))
BPLB_2_A PLB_2_A 0 V = {vdd} - v(P0)*(1-v(BIT_2_A))
BPH_2_B  PH_2_B  0 V = v(P2)*v(BIT_2_B)
BPHB_2_B PHB_2_B 0 V = {vdd} - v(P2)*v(BIT_2_B)
BPL_2_B  PL_2_B  0 V = v(P2)*(1-v(BIT_2_B))
BPLB_2_B PLB_2_B 0 V = {vdd} - v(P2)*(1-v(BIT_2_B))
BPH_3_A  PH_3_A  0 V = v(P1)*v(BIT_3_A)
BPHB_3_A PHB_3_A 0 V = {vdd} - v(P1)*v(BIT_3_A)
BPL_3_A  PL_3_A  0 V = v(P1)*(1-v(BIT_3_A))
BPLB_3_A PLB_3_A 0 V = {vdd} - v(P1)*(1-v(BIT_3_A))
BPH_3_B  PH_3_B  0 V = v(P3)*v(BIT_3_B)
BPHB_3_B PHB_3_B 0 V = {vdd} - v(P3)*v(BIT_3_B)
BPL_3_B  PL_3_B  0 V = v(P3)*(1-v(BIT_3_B))
BPLB_3_B PLB_3_B 0 V = {vdd} - v(P3)*(1-v(BIT_3_B))
BPH_4_A  PH_4_A  0 V = v(P2)*v(BIT_4_A)
BPHB_4_A PHB_4_A 0 V = {vdd} - v(P2)*v(BIT_4_A)
BPL_4_A  PL_4_A  0 V = v(P2)*(1-v(BIT_4_A))
BPLB_4_A PLB_4_A 0 V = {vdd} - v(P2)*(1-v(BIT_4_A))
BPH_4_B  PH_4_B  0 V = v(P0)*v(BIT_4_B)
BPHB_4_B PHB_4_B 0 V = {vdd} - v(P0)*v(BIT_4_B)
BPL_4_B  PL_4_B  0 V = v(P0)*(1-v(BIT_4_B))
BPLB_4_B PLB_4_B 0 V = {vdd} - v(P0)*(1-v(BIT_4_B))
BPH_5_A  PH_5_A  0 V = v(P3)*v(BIT_5_A)
BPHB_5_A PHB_5_A 0 V = {vdd} - v(P3)*v(BIT_5_A)
BPL_5_A  PL_5_A  0 V = v(P3)*(1-v(BIT_5_A))
BPLB_5_A PLB_5_A 0 V = {vdd} - v(P3)*(1-v(BIT_5_A))
BPH_5_B  PH_5_B  0 V = v(P1)*v(BIT_5_B)
BPHB_5_B PHB_5_B 0 V = {vdd} - v(P1)*v(BIT_5_B)
BPL_5_B  PL_5_B  0 V = v(P1)*(1-v(BIT_5_B))
BPLB_5_B PLB_5_B 0 V = {vdd} - v(P1)*(1-v(BIT_5_B))
BPH_6_A  PH_6_A  0 V = v(P0)*v(BIT_6_A)
BPHB_6_A PHB_6_A 0 V = {vdd} - v(P0)*v(BIT_6_A)
BPL_6_A  PL_6_A  0 V = v(P0)*(1-v(BIT_6_A))
BPLB_6_A PLB_6_A 0 V = {vdd} - v(P0)*(1-v(BIT_6_A))
BPH_6_B  PH_6_B  0 V = v(P2)*v(BIT_6_B)
BPHB_6_B PHB_6_B 0 V = {vdd} - v(P2)*v(BIT_6_B)
BPL_6_B  PL_6_B  0 V = v(P2)*(1-v(BIT_6_B))
BPLB_6_B PLB_6_B 0 V = {vdd} - v(P2)*(1-v(BIT_6_B))
BPH_7_A  PH_7_A  0 V = v(R2)*v(BIT_7_A)
BPHB_7_A PHB_7_A 0 V = {vdd} - v(R2)*v(BIT_7_A)
BPL_7_A  PL_7_A  0 V = v(R2)*(1-v(BIT_7_A))
BPLB_7_A PLB_7_A 0 V = {vdd} - v(R2)*(1-v(BIT_7_A))
BPH_7_B  PH_7_B  0 V = v(R0)*v(BIT_7_B)
BPHB_7_B PHB_7_B 0 V = {vdd} - v(R0)*v(BIT_7_B)
BPL_7_B  PL_7_B  0 V = v(R0)*(1-v(BIT_7_B))
BPLB_7_B PLB_7_B 0 V = {vdd} - v(R0)*(1-v(BIT_7_B))

XARR VRT VRB OUTP OUTN
+ Q0 Q0B VSS VDDA H1 H1B
+ Q2 Q2B VSS VDDA H3 H3B
+ Q1 Q1B PH_0_A PHB_0_A PL_0_A PLB_0_A E2 E2B
+ Q3 Q3B PH_0_B PHB_0_B PL_0_B PLB_0_B E0 E0B
+ Q2 Q2B PH_1_A PHB_1_A PL_1_A PLB_1_A E3 E3B
+ Q0 Q0B PH_1_B PHB_1_B PL_1_B PLB_1_B E1 E1B
+ Q3 Q3B PH_2_A PHB_2_A PL_2_A PLB_2_A E0 E0B
+ Q1 Q1B PH_2_B PHB_2_B PL_2_B PLB_2_B E2 E2B
+ Q0 Q0B PH_3_A PHB_3_A PL_3_A PLB_3_A E1 E1B
+ Q2 Q2B PH_3_B PHB_3_B PL_3_B PLB_3_B E3 E3B
+ Q1 Q1B PH_4_A PHB_4_A PL_4_A PLB_4_A E2 E2B
+ Q3 Q3B PH_4_B PHB_4_B PL_4_B PLB_4_B E0 E0B
+ Q2 Q2B PH_5_A PHB_5_A PL_5_A PLB_5_A E3 E3B
+ Q0 Q0B PH_5_B PHB_5_B PL_5_B PLB_5_B E1 E1B
+ Q3 Q3B PH_6_A PHB_6_A PL_6_A PLB_6_A E0 E0B
+ Q1 Q1B PH_6_B PHB_6_B PL_6_B PLB_6_B E2 E2B
+ H0 H0B PH_7_A PHB_7_A PL_7_A PLB_7_A E2 E2B
+ H2 H2B PH_7_B PHB_7_B PL_7_B PLB_7_B E0 E0B
+ VDDA VSS jj_array
BE0B E0B 0 V = {vdd} - v(E0)
BE1B E1B 0 V = {vdd} - v(E1)
BE2B E2B 0 V = {vdd} - v(E2)
BE3B E3B 0 V = {vdd} - v(E3)

.control
set num_threads=1
save v(xarr.t_m1_a_p) v(xarr.t_m1_a_n) v(xarr.t_0_a_p) v(xarr.t_0_a_n) v(xarr.t_1_a_p) v(xarr.t_1_a_n) v(xarr.t_2_a_p) v(xarr.t_2_a_n) v(xarr.t_3_a_p) v(xarr.t_3_a_n) v(xarr.t_4_a_p) v(xarr.t_4_a_n) v(xarr.t_5_a_p) v(xarr.t_5_a_n) v(xarr.t_6_a_p) v(xarr.t_6_a_n) v(xarr.t_7_a_p) v(xarr.t_7_a_n)
tran 20p $&TSTOP 0 1n uic
let emax = 0
let e0max = 0
let tb = (2*(NLEAD + 2*0) + 0 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_m1_a_p) at=$&tb
meas tran v2r find v(xarr.t_0_a_p) at=$&tb
meas tran vfr find v(xarr.t_0_a_p) at=$&ta
let tb = (2*(NLEAD + 2*1) + 0 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_m1_a_p) at=$&tb
meas tran v2x find v(xarr.t_0_a_p) at=$&tb
meas tran vfx find v(xarr.t_0_a_p) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e2_0_p = $&eppm
if abs(eppm) > e0max
  let e0max = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 0 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_m1_a_n) at=$&tb
meas tran v2r find v(xarr.t_0_a_n) at=$&tb
meas tran vfr find v(xarr.t_0_a_n) at=$&ta
let tb = (2*(NLEAD + 2*1) + 0 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_m1_a_n) at=$&tb
meas tran v2x find v(xarr.t_0_a_n) at=$&tb
meas tran vfx find v(xarr.t_0_a_n) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e2_0_n = $&eppm
if abs(eppm) > e0max
  let e0max = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 1 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_0_a_p) at=$&tb
meas tran v2r find v(xarr.t_1_a_p) at=$&tb
meas tran vfr find v(xarr.t_1_a_p) at=$&ta
let tb = (2*(NLEAD + 2*2) + 1 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_0_a_p) at=$&tb
meas tran v2x find v(xarr.t_1_a_p) at=$&tb
meas tran vfx find v(xarr.t_1_a_p) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e1_1_p = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 1 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_0_a_p) at=$&tb
meas tran v2r find v(xarr.t_1_a_p) at=$&tb
meas tran vfr find v(xarr.t_1_a_p) at=$&ta
let tb = (2*(NLEAD + 2*3) + 1 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_0_a_p) at=$&tb
meas tran v2x find v(xarr.t_1_a_p) at=$&tb
meas tran vfx find v(xarr.t_1_a_p) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e2_1_p = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 1 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_0_a_n) at=$&tb
meas tran v2r find v(xarr.t_1_a_n) at=$&tb
meas tran vfr find v(xarr.t_1_a_n) at=$&ta
let tb = (2*(NLEAD + 2*2) + 1 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_0_a_n) at=$&tb
meas tran v2x find v(xarr.t_1_a_n) at=$&tb
meas tran vfx find v(xarr.t_1_a_n) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e1_1_n = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 1 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_0_a_n) at=$&tb
meas tran v2r find v(xarr.t_1_a_n) at=$&tb
meas tran vfr find v(xarr.t_1_a_n) at=$&ta
let tb = (2*(NLEAD + 2*3) + 1 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_0_a_n) at=$&tb
meas tran v2x find v(xarr.t_1_a_n) at=$&tb
meas tran vfx find v(xarr.t_1_a_n) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e2_1_n = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 2 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_1_a_p) at=$&tb
meas tran v2r find v(xarr.t_2_a_p) at=$&tb
meas tran vfr find v(xarr.t_2_a_p) at=$&ta
let tb = (2*(NLEAD + 2*4) + 2 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_1_a_p) at=$&tb
meas tran v2x find v(xarr.t_2_a_p) at=$&tb
meas tran vfx find v(xarr.t_2_a_p) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e1_2_p = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 2 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_1_a_p) at=$&tb
meas tran v2r find v(xarr.t_2_a_p) at=$&tb
meas tran vfr find v(xarr.t_2_a_p) at=$&ta
let tb = (2*(NLEAD + 2*5) + 2 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_1_a_p) at=$&tb
meas tran v2x find v(xarr.t_2_a_p) at=$&tb
meas tran vfx find v(xarr.t_2_a_p) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e2_2_p = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 2 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_1_a_n) at=$&tb
meas tran v2r find v(xarr.t_2_a_n) at=$&tb
meas tran vfr find v(xarr.t_2_a_n) at=$&ta
let tb = (2*(NLEAD + 2*4) + 2 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_1_a_n) at=$&tb
meas tran v2x find v(xarr.t_2_a_n) at=$&tb
meas tran vfx find v(xarr.t_2_a_n) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e1_2_n = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 2 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_1_a_n) at=$&tb
meas tran v2r find v(xarr.t_2_a_n) at=$&tb
meas tran vfr find v(xarr.t_2_a_n) at=$&ta
let tb = (2*(NLEAD + 2*5) + 2 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_1_a_n) at=$&tb
meas tran v2x find v(xarr.t_2_a_n) at=$&tb
meas tran vfx find v(xarr.t_2_a_n) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e2_2_n = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 3 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_2_a_p) at=$&tb
meas tran v2r find v(xarr.t_3_a_p) at=$&tb
meas tran vfr find v(xarr.t_3_a_p) at=$&ta
let tb = (2*(NLEAD + 2*6) + 3 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_2_a_p) at=$&tb
meas tran v2x find v(xarr.t_3_a_p) at=$&tb
meas tran vfx find v(xarr.t_3_a_p) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e1_3_p = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 3 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_2_a_p) at=$&tb
meas tran v2r find v(xarr.t_3_a_p) at=$&tb
meas tran vfr find v(xarr.t_3_a_p) at=$&ta
let tb = (2*(NLEAD + 2*7) + 3 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_2_a_p) at=$&tb
meas tran v2x find v(xarr.t_3_a_p) at=$&tb
meas tran vfx find v(xarr.t_3_a_p) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e2_3_p = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 3 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_2_a_n) at=$&tb
meas tran v2r find v(xarr.t_3_a_n) at=$&tb
meas tran vfr find v(xarr.t_3_a_n) at=$&ta
let tb = (2*(NLEAD + 2*6) + 3 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_2_a_n) at=$&tb
meas tran v2x find v(xarr.t_3_a_n) at=$&tb
meas tran vfx find v(xarr.t_3_a_n) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e1_3_n = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 3 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_2_a_n) at=$&tb
meas tran v2r find v(xarr.t_3_a_n) at=$&tb
meas tran vfr find v(xarr.t_3_a_n) at=$&ta
let tb = (2*(NLEAD + 2*7) + 3 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_2_a_n) at=$&tb
meas tran v2x find v(xarr.t_3_a_n) at=$&tb
meas tran vfx find v(xarr.t_3_a_n) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e2_3_n = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 4 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_3_a_p) at=$&tb
meas tran v2r find v(xarr.t_4_a_p) at=$&tb
meas tran vfr find v(xarr.t_4_a_p) at=$&ta
let tb = (2*(NLEAD + 2*8) + 4 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_3_a_p) at=$&tb
meas tran v2x find v(xarr.t_4_a_p) at=$&tb
meas tran vfx find v(xarr.t_4_a_p) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e1_4_p = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 4 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_3_a_p) at=$&tb
meas tran v2r find v(xarr.t_4_a_p) at=$&tb
meas tran vfr find v(xarr.t_4_a_p) at=$&ta
let tb = (2*(NLEAD + 2*9) + 4 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_3_a_p) at=$&tb
meas tran v2x find v(xarr.t_4_a_p) at=$&tb
meas tran vfx find v(xarr.t_4_a_p) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e2_4_p = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 4 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_3_a_n) at=$&tb
meas tran v2r find v(xarr.t_4_a_n) at=$&tb
meas tran vfr find v(xarr.t_4_a_n) at=$&ta
let tb = (2*(NLEAD + 2*8) + 4 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_3_a_n) at=$&tb
meas tran v2x find v(xarr.t_4_a_n) at=$&tb
meas tran vfx find v(xarr.t_4_a_n) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e1_4_n = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 4 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_3_a_n) at=$&tb
meas tran v2r find v(xarr.t_4_a_n) at=$&tb
meas tran vfr find v(xarr.t_4_a_n) at=$&ta
let tb = (2*(NLEAD + 2*9) + 4 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_3_a_n) at=$&tb
meas tran v2x find v(xarr.t_4_a_n) at=$&tb
meas tran vfx find v(xarr.t_4_a_n) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e2_4_n = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 5 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_4_a_p) at=$&tb
meas tran v2r find v(xarr.t_5_a_p) at=$&tb
meas tran vfr find v(xarr.t_5_a_p) at=$&ta
let tb = (2*(NLEAD + 2*10) + 5 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_4_a_p) at=$&tb
meas tran v2x find v(xarr.t_5_a_p) at=$&tb
meas tran vfx find v(xarr.t_5_a_p) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e1_5_p = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 5 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_4_a_p) at=$&tb
meas tran v2r find v(xarr.t_5_a_p) at=$&tb
meas tran vfr find v(xarr.t_5_a_p) at=$&ta
let tb = (2*(NLEAD + 2*11) + 5 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_4_a_p) at=$&tb
meas tran v2x find v(xarr.t_5_a_p) at=$&tb
meas tran vfx find v(xarr.t_5_a_p) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e2_5_p = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 5 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_4_a_n) at=$&tb
meas tran v2r find v(xarr.t_5_a_n) at=$&tb
meas tran vfr find v(xarr.t_5_a_n) at=$&ta
let tb = (2*(NLEAD + 2*10) + 5 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_4_a_n) at=$&tb
meas tran v2x find v(xarr.t_5_a_n) at=$&tb
meas tran vfx find v(xarr.t_5_a_n) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e1_5_n = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 5 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_4_a_n) at=$&tb
meas tran v2r find v(xarr.t_5_a_n) at=$&tb
meas tran vfr find v(xarr.t_5_a_n) at=$&ta
let tb = (2*(NLEAD + 2*11) + 5 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_4_a_n) at=$&tb
meas tran v2x find v(xarr.t_5_a_n) at=$&tb
meas tran vfx find v(xarr.t_5_a_n) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e2_5_n = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 6 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_5_a_p) at=$&tb
meas tran v2r find v(xarr.t_6_a_p) at=$&tb
meas tran vfr find v(xarr.t_6_a_p) at=$&ta
let tb = (2*(NLEAD + 2*12) + 6 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_5_a_p) at=$&tb
meas tran v2x find v(xarr.t_6_a_p) at=$&tb
meas tran vfx find v(xarr.t_6_a_p) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e1_6_p = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 6 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_5_a_p) at=$&tb
meas tran v2r find v(xarr.t_6_a_p) at=$&tb
meas tran vfr find v(xarr.t_6_a_p) at=$&ta
let tb = (2*(NLEAD + 2*13) + 6 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_5_a_p) at=$&tb
meas tran v2x find v(xarr.t_6_a_p) at=$&tb
meas tran vfx find v(xarr.t_6_a_p) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e2_6_p = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 6 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_5_a_n) at=$&tb
meas tran v2r find v(xarr.t_6_a_n) at=$&tb
meas tran vfr find v(xarr.t_6_a_n) at=$&ta
let tb = (2*(NLEAD + 2*12) + 6 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_5_a_n) at=$&tb
meas tran v2x find v(xarr.t_6_a_n) at=$&tb
meas tran vfx find v(xarr.t_6_a_n) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e1_6_n = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 6 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_5_a_n) at=$&tb
meas tran v2r find v(xarr.t_6_a_n) at=$&tb
meas tran vfr find v(xarr.t_6_a_n) at=$&ta
let tb = (2*(NLEAD + 2*13) + 6 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_5_a_n) at=$&tb
meas tran v2x find v(xarr.t_6_a_n) at=$&tb
meas tran vfx find v(xarr.t_6_a_n) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e2_6_n = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 7 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_6_a_p) at=$&tb
meas tran v2r find v(xarr.t_7_a_p) at=$&tb
meas tran vfr find v(xarr.t_7_a_p) at=$&ta
let tb = (2*(NLEAD + 2*14) + 7 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_6_a_p) at=$&tb
meas tran v2x find v(xarr.t_7_a_p) at=$&tb
meas tran vfx find v(xarr.t_7_a_p) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e1_7_p = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 7 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_6_a_p) at=$&tb
meas tran v2r find v(xarr.t_7_a_p) at=$&tb
meas tran vfr find v(xarr.t_7_a_p) at=$&ta
let tb = (2*(NLEAD + 2*15) + 7 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_6_a_p) at=$&tb
meas tran v2x find v(xarr.t_7_a_p) at=$&tb
meas tran vfx find v(xarr.t_7_a_p) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e2_7_p = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 7 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_6_a_n) at=$&tb
meas tran v2r find v(xarr.t_7_a_n) at=$&tb
meas tran vfr find v(xarr.t_7_a_n) at=$&ta
let tb = (2*(NLEAD + 2*14) + 7 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_6_a_n) at=$&tb
meas tran v2x find v(xarr.t_7_a_n) at=$&tb
meas tran vfx find v(xarr.t_7_a_n) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e1_7_n = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
let tb = (2*(NLEAD + 2*0) + 7 + 4)*TP/2
let ta = tb + TP/2
meas tran v1r find v(xarr.t_6_a_n) at=$&tb
meas tran v2r find v(xarr.t_7_a_n) at=$&tb
meas tran vfr find v(xarr.t_7_a_n) at=$&ta
let tb = (2*(NLEAD + 2*15) + 7 + 4)*TP/2
let ta = tb + TP/2
meas tran v1x find v(xarr.t_6_a_n) at=$&tb
meas tran v2x find v(xarr.t_7_a_n) at=$&tb
meas tran vfx find v(xarr.t_7_a_n) at=$&ta
let eps = (vfx - vfr - (v2x - v2r))/(v1x - v1r - (v2x - v2r)) - 0.5
let eppm = 1e6*eps
echo share_e2_7_n = $&eppm
if abs(eppm) > emax
  let emax = abs(eppm)
end
echo share_e_max_ppm = $&emax
echo share_e0_ppm = $&e0max
.endc
.end
