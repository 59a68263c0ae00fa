* jj_array, the capacitor array

* Each unit has its own line so that it draws its own mismatch. The N side takes the inverted bit, so its
* pcH is driven by PL and its pcL by PH.

.subckt jj_array VRT VRB OUTP OUTN
+ SN_M1_A SNB_M1_A PH_M1_A PHB_M1_A PL_M1_A PLB_M1_A
+ SN_M1_B SNB_M1_B PH_M1_B PHB_M1_B PL_M1_B PLB_M1_B
+ SN_0_A SNB_0_A PH_0_A PHB_0_A PL_0_A PLB_0_A EQ_0_A EQB_0_A
+ SN_0_B SNB_0_B PH_0_B PHB_0_B PL_0_B PLB_0_B EQ_0_B EQB_0_B
+ SN_1_A SNB_1_A PH_1_A PHB_1_A PL_1_A PLB_1_A EQ_1_A EQB_1_A
+ SN_1_B SNB_1_B PH_1_B PHB_1_B PL_1_B PLB_1_B EQ_1_B EQB_1_B
+ SN_2_A SNB_2_A PH_2_A PHB_2_A PL_2_A PLB_2_A EQ_2_A EQB_2_A
+ SN_2_B SNB_2_B PH_2_B PHB_2_B PL_2_B PLB_2_B EQ_2_B EQB_2_B
+ SN_3_A SNB_3_A PH_3_A PHB_3_A PL_3_A PLB_3_A EQ_3_A EQB_3_A
+ SN_3_B SNB_3_B PH_3_B PHB_3_B PL_3_B PLB_3_B EQ_3_B EQB_3_B
+ SN_4_A SNB_4_A PH_4_A PHB_4_A PL_4_A PLB_4_A EQ_4_A EQB_4_A
+ SN_4_B SNB_4_B PH_4_B PHB_4_B PL_4_B PLB_4_B EQ_4_B EQB_4_B
+ SN_5_A SNB_5_A PH_5_A PHB_5_A PL_5_A PLB_5_A EQ_5_A EQB_5_A
+ SN_5_B SNB_5_B PH_5_B PHB_5_B PL_5_B PLB_5_B EQ_5_B EQB_5_B
+ SN_6_A SNB_6_A PH_6_A PHB_6_A PL_6_A PLB_6_A EQ_6_A EQB_6_A
+ SN_6_B SNB_6_B PH_6_B PHB_6_B PL_6_B PLB_6_B EQ_6_B EQB_6_B
+ SN_7_A SNB_7_A PH_7_A PHB_7_A PL_7_A PLB_7_A EQ_7_A EQB_7_A
+ SN_7_B SNB_7_B PH_7_B PHB_7_B PL_7_B PLB_7_B EQ_7_B EQB_7_B
+ VDD VSS

* stage -1, bit 0 on both sides
XU_M1_A_P T_M1_A_P T_0_A_P VRT VRB PH_M1_A PHB_M1_A PL_M1_A PLB_M1_A SN_M1_A SNB_M1_A VDD VSS unit
XU_M1_A_N T_M1_A_N T_0_A_N VRT VRB PH_M1_A PHB_M1_A PL_M1_A PLB_M1_A SN_M1_A SNB_M1_A VDD VSS unit
XU_M1_B_P T_M1_B_P T_0_B_P VRT VRB PH_M1_B PHB_M1_B PL_M1_B PLB_M1_B SN_M1_B SNB_M1_B VDD VSS unit
XU_M1_B_N T_M1_B_N T_0_B_N VRT VRB PH_M1_B PHB_M1_B PL_M1_B PLB_M1_B SN_M1_B SNB_M1_B VDD VSS unit

* stage -1 dummies, off
XDM1a_A_P VRB T_M1_A_P VSS VDD VDD VSS tgate_h
XDM1b_A_P VRB T_M1_A_P VSS VDD VDD VSS tgate_h
XDM1a_A_N VRB T_M1_A_N VSS VDD VDD VSS tgate_h
XDM1b_A_N VRB T_M1_A_N VSS VDD VDD VSS tgate_h
XDM1a_B_P VRB T_M1_B_P VSS VDD VDD VSS tgate_h
XDM1b_B_P VRB T_M1_B_P VSS VDD VDD VSS tgate_h
XDM1a_B_N VRB T_M1_B_N VSS VDD VDD VSS tgate_h
XDM1b_B_N VRB T_M1_B_N VSS VDD VDD VSS tgate_h
XDEQ_M1_A T_M1_A_P T_M1_A_N VSS VDD VDD VSS tgate
XDEQ_M1_B T_M1_B_P T_M1_B_N VSS VDD VDD VSS tgate

* end dummy columns, off
XC_DL_P VRB VSS cap_cmim w=14e-6 l=14e-6 m=1
XH1_DL_P VRB VRT VSS VDD VDD VSS tgate
XH2_DL_P VRB VRT VSS VDD VDD VSS tgate
XL_DL_P VRB VRB VSS VDD VDD VSS tgate
XL2_DL_P VRB VRB VSS VDD VDD VSS tgate
XC_DL_N VRB VSS cap_cmim w=14e-6 l=14e-6 m=1
XH1_DL_N VRB VRT VSS VDD VDD VSS tgate
XH2_DL_N VRB VRT VSS VDD VDD VSS tgate
XL_DL_N VRB VRB VSS VDD VDD VSS tgate
XL2_DL_N VRB VRB VSS VDD VDD VSS tgate
XEQ_DL VRB VRB VSS VDD VDD VSS tgate
XC_DR_P VRB VSS cap_cmim w=14e-6 l=14e-6 m=1
XH1_DR_P VRB VRT VSS VDD VDD VSS tgate
XH2_DR_P VRB VRT VSS VDD VDD VSS tgate
XL_DR_P VRB VRB VSS VDD VDD VSS tgate
XL2_DR_P VRB VRB VSS VDD VDD VSS tgate
XC_DR_N VRB VSS cap_cmim w=14e-6 l=14e-6 m=1
XH1_DR_N VRB VRT VSS VDD VDD VSS tgate
XH2_DR_N VRB VRT VSS VDD VDD VSS tgate
XL_DR_N VRB VRB VSS VDD VDD VSS tgate
XL2_DR_N VRB VRB VSS VDD VDD VSS tgate
XEQ_DR VRB VRB VSS VDD VDD VSS tgate

* stage 0
XU_0_A_P T_0_A_P T_1_A_P VRT VRB PH_0_A PHB_0_A PL_0_A PLB_0_A SN_0_A SNB_0_A VDD VSS unit
XU_0_A_N T_0_A_N T_1_A_N VRT VRB PL_0_A PLB_0_A PH_0_A PHB_0_A SN_0_A SNB_0_A VDD VSS unit
XU_0_B_P T_0_B_P T_1_B_P VRT VRB PH_0_B PHB_0_B PL_0_B PLB_0_B SN_0_B SNB_0_B VDD VSS unit
XU_0_B_N T_0_B_N T_1_B_N VRT VRB PL_0_B PLB_0_B PH_0_B PHB_0_B SN_0_B SNB_0_B VDD VSS unit
XEQ_0_A T_0_A_P T_0_A_N EQ_0_A EQB_0_A VDD VSS tgate
XEQ_0_B T_0_B_P T_0_B_N EQ_0_B EQB_0_B VDD VSS tgate

* stage 1
XU_1_A_P T_1_A_P T_2_A_P VRT VRB PH_1_A PHB_1_A PL_1_A PLB_1_A SN_1_A SNB_1_A VDD VSS unit
XU_1_A_N T_1_A_N T_2_A_N VRT VRB PL_1_A PLB_1_A PH_1_A PHB_1_A SN_1_A SNB_1_A VDD VSS unit
XU_1_B_P T_1_B_P T_2_B_P VRT VRB PH_1_B PHB_1_B PL_1_B PLB_1_B SN_1_B SNB_1_B VDD VSS unit
XU_1_B_N T_1_B_N T_2_B_N VRT VRB PL_1_B PLB_1_B PH_1_B PHB_1_B SN_1_B SNB_1_B VDD VSS unit
XEQ_1_A T_1_A_P T_1_A_N EQ_1_A EQB_1_A VDD VSS tgate
XEQ_1_B T_1_B_P T_1_B_N EQ_1_B EQB_1_B VDD VSS tgate

* stage 2
XU_2_A_P T_2_A_P T_3_A_P VRT VRB PH_2_A PHB_2_A PL_2_A PLB_2_A SN_2_A SNB_2_A VDD VSS unit
XU_2_A_N T_2_A_N T_3_A_N VRT VRB PL_2_A PLB_2_A PH_2_A PHB_2_A SN_2_A SNB_2_A VDD VSS unit
XU_2_B_P T_2_B_P T_3_B_P VRT VRB PH_2_B PHB_2_B PL_2_B PLB_2_B SN_2_B SNB_2_B VDD VSS unit
XU_2_B_N T_2_B_N T_3_B_N VRT VRB PL_2_B PLB_2_B PH_2_B PHB_2_B SN_2_B SNB_2_B VDD VSS unit
XEQ_2_A T_2_A_P T_2_A_N EQ_2_A EQB_2_A VDD VSS tgate
XEQ_2_B T_2_B_P T_2_B_N EQ_2_B EQB_2_B VDD VSS tgate

* stage 3
XU_3_A_P T_3_A_P T_4_A_P VRT VRB PH_3_A PHB_3_A PL_3_A PLB_3_A SN_3_A SNB_3_A VDD VSS unit
XU_3_A_N T_3_A_N T_4_A_N VRT VRB PL_3_A PLB_3_A PH_3_A PHB_3_A SN_3_A SNB_3_A VDD VSS unit
XU_3_B_P T_3_B_P T_4_B_P VRT VRB PH_3_B PHB_3_B PL_3_B PLB_3_B SN_3_B SNB_3_B VDD VSS unit
XU_3_B_N T_3_B_N T_4_B_N VRT VRB PL_3_B PLB_3_B PH_3_B PHB_3_B SN_3_B SNB_3_B VDD VSS unit
XEQ_3_A T_3_A_P T_3_A_N EQ_3_A EQB_3_A VDD VSS tgate
XEQ_3_B T_3_B_P T_3_B_N EQ_3_B EQB_3_B VDD VSS tgate

* stage 4
XU_4_A_P T_4_A_P T_5_A_P VRT VRB PH_4_A PHB_4_A PL_4_A PLB_4_A SN_4_A SNB_4_A VDD VSS unit
XU_4_A_N T_4_A_N T_5_A_N VRT VRB PL_4_A PLB_4_A PH_4_A PHB_4_A SN_4_A SNB_4_A VDD VSS unit
XU_4_B_P T_4_B_P T_5_B_P VRT VRB PH_4_B PHB_4_B PL_4_B PLB_4_B SN_4_B SNB_4_B VDD VSS unit
XU_4_B_N T_4_B_N T_5_B_N VRT VRB PL_4_B PLB_4_B PH_4_B PHB_4_B SN_4_B SNB_4_B VDD VSS unit
XEQ_4_A T_4_A_P T_4_A_N EQ_4_A EQB_4_A VDD VSS tgate
XEQ_4_B T_4_B_P T_4_B_N EQ_4_B EQB_4_B VDD VSS tgate

* stage 5
XU_5_A_P T_5_A_P T_6_A_P VRT VRB PH_5_A PHB_5_A PL_5_A PLB_5_A SN_5_A SNB_5_A VDD VSS unit
XU_5_A_N T_5_A_N T_6_A_N VRT VRB PL_5_A PLB_5_A PH_5_A PHB_5_A SN_5_A SNB_5_A VDD VSS unit
XU_5_B_P T_5_B_P T_6_B_P VRT VRB PH_5_B PHB_5_B PL_5_B PLB_5_B SN_5_B SNB_5_B VDD VSS unit
XU_5_B_N T_5_B_N T_6_B_N VRT VRB PL_5_B PLB_5_B PH_5_B PHB_5_B SN_5_B SNB_5_B VDD VSS unit
XEQ_5_A T_5_A_P T_5_A_N EQ_5_A EQB_5_A VDD VSS tgate
XEQ_5_B T_5_B_P T_5_B_N EQ_5_B EQB_5_B VDD VSS tgate

* stage 6
XU_6_A_P T_6_A_P T_7_A_P VRT VRB PH_6_A PHB_6_A PL_6_A PLB_6_A SN_6_A SNB_6_A VDD VSS unit
XU_6_A_N T_6_A_N T_7_A_N VRT VRB PL_6_A PLB_6_A PH_6_A PHB_6_A SN_6_A SNB_6_A VDD VSS unit
XU_6_B_P T_6_B_P T_7_B_P VRT VRB PH_6_B PHB_6_B PL_6_B PLB_6_B SN_6_B SNB_6_B VDD VSS unit
XU_6_B_N T_6_B_N T_7_B_N VRT VRB PL_6_B PLB_6_B PH_6_B PHB_6_B SN_6_B SNB_6_B VDD VSS unit
XEQ_6_A T_6_A_P T_6_A_N EQ_6_A EQB_6_A VDD VSS tgate
XEQ_6_B T_6_B_P T_6_B_N EQ_6_B EQB_6_B VDD VSS tgate

* stage 7 with the output switch
XU_7_A_P T_7_A_P OUTP VRT VRB PH_7_A PHB_7_A PL_7_A PLB_7_A SN_7_A SNB_7_A VDD VSS unit_7
XU_7_A_N T_7_A_N OUTN VRT VRB PL_7_A PLB_7_A PH_7_A PHB_7_A SN_7_A SNB_7_A VDD VSS unit_7
XU_7_B_P T_7_B_P OUTP VRT VRB PH_7_B PHB_7_B PL_7_B PLB_7_B SN_7_B SNB_7_B VDD VSS unit_7
XU_7_B_N T_7_B_N OUTN VRT VRB PL_7_B PLB_7_B PH_7_B PHB_7_B SN_7_B SNB_7_B VDD VSS unit_7
XEQ_7_A T_7_A_P T_7_A_N EQ_7_A EQB_7_A VDD VSS tgate
XEQ_7_B T_7_B_P T_7_B_N EQ_7_B EQB_7_B VDD VSS tgate
.ends jj_array
