* jj_timing, clock generator and stage buffers

* Name the supply net of an instance otherwise than VDD (VDDC in jj_core): ngspice 45 replaces a node
* token named like a parameter (vdd) by its value from token 100 on, and an instance of jj_timing has
* more tokens than that.
.subckt jj_timing CLK D0 D1 D2 D3 D4 D5 D6 D7 CKD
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
Xclkgen CLK Q0 Q1 Q2 Q3 H0 H1 H2 H3 CKD VDD VSS clkgen

* phase lines along the buffer row, estimate until drawn
CwQ0 Q0 VSS 70f
CwQ1 Q1 VSS 70f
CwQ2 Q2 VSS 70f
CwQ3 Q3 VSS 70f
CwH0 H0 VSS 70f
CwH1 H1 VSS 70f
CwH2 H2 VSS 70f
CwH3 H3 VSS 70f

* stage -1: no bit (both sides start every word at VRB)
Xs_M1 Q0 H1 Q2 H3 SN_M1_A SNB_M1_A PH_M1_A PHB_M1_A PL_M1_A PLB_M1_A SN_M1_B SNB_M1_B PH_M1_B PHB_M1_B PL_M1_B PLB_M1_B VDD VSS stagebuf_m1
* stage 0: QS_A QP_A QS_B QP_B D
Xs_0 Q1 H2 Q3 H0 D0 SN_0_A SNB_0_A PH_0_A PHB_0_A PL_0_A PLB_0_A EQ_0_A EQB_0_A SN_0_B SNB_0_B PH_0_B PHB_0_B PL_0_B PLB_0_B EQ_0_B EQB_0_B VDD VSS stagebuf
* stage 1: QS_A QP_A QS_B QP_B D
Xs_1 Q2 H3 Q0 H1 D1 SN_1_A SNB_1_A PH_1_A PHB_1_A PL_1_A PLB_1_A EQ_1_A EQB_1_A SN_1_B SNB_1_B PH_1_B PHB_1_B PL_1_B PLB_1_B EQ_1_B EQB_1_B VDD VSS stagebuf
* stage 2: QS_A QP_A QS_B QP_B D
Xs_2 Q3 H0 Q1 H2 D2 SN_2_A SNB_2_A PH_2_A PHB_2_A PL_2_A PLB_2_A EQ_2_A EQB_2_A SN_2_B SNB_2_B PH_2_B PHB_2_B PL_2_B PLB_2_B EQ_2_B EQB_2_B VDD VSS stagebuf
* stage 3: QS_A QP_A QS_B QP_B D
Xs_3 Q0 H1 Q2 H3 D3 SN_3_A SNB_3_A PH_3_A PHB_3_A PL_3_A PLB_3_A EQ_3_A EQB_3_A SN_3_B SNB_3_B PH_3_B PHB_3_B PL_3_B PLB_3_B EQ_3_B EQB_3_B VDD VSS stagebuf
* stage 4: QS_A QP_A QS_B QP_B D
Xs_4 Q1 H2 Q3 H0 D4 SN_4_A SNB_4_A PH_4_A PHB_4_A PL_4_A PLB_4_A EQ_4_A EQB_4_A SN_4_B SNB_4_B PH_4_B PHB_4_B PL_4_B PLB_4_B EQ_4_B EQB_4_B VDD VSS stagebuf
* stage 5: QS_A QP_A QS_B QP_B D
Xs_5 Q2 H3 Q0 H1 D5 SN_5_A SNB_5_A PH_5_A PHB_5_A PL_5_A PLB_5_A EQ_5_A EQB_5_A SN_5_B SNB_5_B PH_5_B PHB_5_B PL_5_B PLB_5_B EQ_5_B EQB_5_B VDD VSS stagebuf
* stage 6: QS_A QP_A QS_B QP_B D
Xs_6 Q3 H0 Q1 H2 D6 SN_6_A SNB_6_A PH_6_A PHB_6_A PL_6_A PLB_6_A EQ_6_A EQB_6_A SN_6_B SNB_6_B PH_6_B PHB_6_B PL_6_B PLB_6_B EQ_6_B EQB_6_B VDD VSS stagebuf
* stage 7: QS_A QP_A QL_A QS_B QP_B QL_B D
Xs_7 H0 Q2 Q1 H2 Q0 Q3 D7 SN_7_A SNB_7_A PH_7_A PHB_7_A PL_7_A PLB_7_A EQ_7_A EQB_7_A SN_7_B SNB_7_B PH_7_B PHB_7_B PL_7_B PLB_7_B EQ_7_B EQB_7_B VDD VSS stagebuf_7
.ends jj_timing
