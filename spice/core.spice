* jj_core, the analog core

* The supply port is VDDC, because ngspice 45 replaces a node named like a parameter (vdd) by its value
* from token 100 of a line on, and the instance lines of Xtiming and Xarray are longer than that.
.subckt jj_core CLK D0 D1 D2 D3 D4 D5 D6 D7 CKD VREFT VREFB IBIAS OUTP OUTN VDDC VSS
Xtiming CLK D0 D1 D2 D3 D4 D5 D6 D7 CKD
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
+ VDDC VSS jj_timing
Xarray VRT VRB AOUTP AOUTN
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
+ VDDC VSS jj_array
Xanalog VREFT VREFB IBIAS AOUTP AOUTN OUTP OUTN VRT VRB VDDC VSS jj_analog

.ends jj_core
