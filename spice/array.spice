* jj_array: the differential ping-pong pipeline capacitor array of Jujcap (array group).
*
* Stages -1 (M1) .. 7, each with four identical units (paths A/B x sides P/N), 36 units, each
* instantiated on its own so every unit draws its own mismatch. Unit TOP nodes: T_<stage>_<path>_<side>.
* Stage k's share switch (inside its unit, NEXT pin) joins its TOP to stage k+1's TOP of the same
* path and side; stage 7's is the output switch to OUTP (P side) / OUTN (N side).
* P side: pcH (to VRT) <- PH, pcL (to VRB) <- PL. N side (inverted bit): pcH <- PL, pcL <- PH.
* Stage -1 (bit held 0, PH held low by the driver): both sides pcH <- PH, pcL <- PL, so both start
* every word at VRB.
* Top-plate capacitance is equal stage to stage by construction: every TOP carries one cap_cmim,
* its own four tgates (2 pcH, pcL, sn/out) and the far side of one more 3 um tgate (the previous
* stage's sn switch; for stage -1 the off dummy XDM1_*, whose far side sits on VRB).
* No driver capacitance here: the driver gate (about 80 fF) is the analog group's / the bench's.

.subckt jj_array VRT VRB OUTP OUTN
+ SN_M1_A SNB_M1_A PH_M1_A PHB_M1_A PL_M1_A PLB_M1_A
+ SN_M1_B SNB_M1_B PH_M1_B PHB_M1_B PL_M1_B PLB_M1_B
+ SN_0_A SNB_0_A PH_0_A PHB_0_A PL_0_A PLB_0_A
+ SN_0_B SNB_0_B PH_0_B PHB_0_B PL_0_B PLB_0_B
+ SN_1_A SNB_1_A PH_1_A PHB_1_A PL_1_A PLB_1_A
+ SN_1_B SNB_1_B PH_1_B PHB_1_B PL_1_B PLB_1_B
+ SN_2_A SNB_2_A PH_2_A PHB_2_A PL_2_A PLB_2_A
+ SN_2_B SNB_2_B PH_2_B PHB_2_B PL_2_B PLB_2_B
+ SN_3_A SNB_3_A PH_3_A PHB_3_A PL_3_A PLB_3_A
+ SN_3_B SNB_3_B PH_3_B PHB_3_B PL_3_B PLB_3_B
+ SN_4_A SNB_4_A PH_4_A PHB_4_A PL_4_A PLB_4_A
+ SN_4_B SNB_4_B PH_4_B PHB_4_B PL_4_B PLB_4_B
+ SN_5_A SNB_5_A PH_5_A PHB_5_A PL_5_A PLB_5_A
+ SN_5_B SNB_5_B PH_5_B PHB_5_B PL_5_B PLB_5_B
+ SN_6_A SNB_6_A PH_6_A PHB_6_A PL_6_A PLB_6_A
+ SN_6_B SNB_6_B PH_6_B PHB_6_B PL_6_B PLB_6_B
+ SN_7_A SNB_7_A PH_7_A PHB_7_A PL_7_A PLB_7_A
+ SN_7_B SNB_7_B PH_7_B PHB_7_B PL_7_B PLB_7_B
+ VDD VSS

* stage -1 (no bit, starts each word at VRB)
XU_M1_A_P T_M1_A_P T_0_A_P VRT VRB PH_M1_A PHB_M1_A PL_M1_A PLB_M1_A SN_M1_A SNB_M1_A VDD VSS unit
XU_M1_A_N T_M1_A_N T_0_A_N VRT VRB PH_M1_A PHB_M1_A PL_M1_A PLB_M1_A SN_M1_A SNB_M1_A VDD VSS unit
XU_M1_B_P T_M1_B_P T_0_B_P VRT VRB PH_M1_B PHB_M1_B PL_M1_B PLB_M1_B SN_M1_B SNB_M1_B VDD VSS unit
XU_M1_B_N T_M1_B_N T_0_B_N VRT VRB PH_M1_B PHB_M1_B PL_M1_B PLB_M1_B SN_M1_B SNB_M1_B VDD VSS unit
* off dummies standing for the share switch that a stage -1 does not have (top-plate match)
XDM1_A_P VRB T_M1_A_P VSS VDD VDD VSS tgate
XDM1_A_N VRB T_M1_A_N VSS VDD VDD VSS tgate
XDM1_B_P VRB T_M1_B_P VSS VDD VDD VSS tgate
XDM1_B_N VRB T_M1_B_N VSS VDD VDD VSS tgate

* stage 0
XU_0_A_P T_0_A_P T_1_A_P VRT VRB PH_0_A PHB_0_A PL_0_A PLB_0_A SN_0_A SNB_0_A VDD VSS unit
XU_0_A_N T_0_A_N T_1_A_N VRT VRB PL_0_A PLB_0_A PH_0_A PHB_0_A SN_0_A SNB_0_A VDD VSS unit
XU_0_B_P T_0_B_P T_1_B_P VRT VRB PH_0_B PHB_0_B PL_0_B PLB_0_B SN_0_B SNB_0_B VDD VSS unit
XU_0_B_N T_0_B_N T_1_B_N VRT VRB PL_0_B PLB_0_B PH_0_B PHB_0_B SN_0_B SNB_0_B VDD VSS unit

* stage 1
XU_1_A_P T_1_A_P T_2_A_P VRT VRB PH_1_A PHB_1_A PL_1_A PLB_1_A SN_1_A SNB_1_A VDD VSS unit
XU_1_A_N T_1_A_N T_2_A_N VRT VRB PL_1_A PLB_1_A PH_1_A PHB_1_A SN_1_A SNB_1_A VDD VSS unit
XU_1_B_P T_1_B_P T_2_B_P VRT VRB PH_1_B PHB_1_B PL_1_B PLB_1_B SN_1_B SNB_1_B VDD VSS unit
XU_1_B_N T_1_B_N T_2_B_N VRT VRB PL_1_B PLB_1_B PH_1_B PHB_1_B SN_1_B SNB_1_B VDD VSS unit

* stage 2
XU_2_A_P T_2_A_P T_3_A_P VRT VRB PH_2_A PHB_2_A PL_2_A PLB_2_A SN_2_A SNB_2_A VDD VSS unit
XU_2_A_N T_2_A_N T_3_A_N VRT VRB PL_2_A PLB_2_A PH_2_A PHB_2_A SN_2_A SNB_2_A VDD VSS unit
XU_2_B_P T_2_B_P T_3_B_P VRT VRB PH_2_B PHB_2_B PL_2_B PLB_2_B SN_2_B SNB_2_B VDD VSS unit
XU_2_B_N T_2_B_N T_3_B_N VRT VRB PL_2_B PLB_2_B PH_2_B PHB_2_B SN_2_B SNB_2_B VDD VSS unit

* stage 3
XU_3_A_P T_3_A_P T_4_A_P VRT VRB PH_3_A PHB_3_A PL_3_A PLB_3_A SN_3_A SNB_3_A VDD VSS unit
XU_3_A_N T_3_A_N T_4_A_N VRT VRB PL_3_A PLB_3_A PH_3_A PHB_3_A SN_3_A SNB_3_A VDD VSS unit
XU_3_B_P T_3_B_P T_4_B_P VRT VRB PH_3_B PHB_3_B PL_3_B PLB_3_B SN_3_B SNB_3_B VDD VSS unit
XU_3_B_N T_3_B_N T_4_B_N VRT VRB PL_3_B PLB_3_B PH_3_B PHB_3_B SN_3_B SNB_3_B VDD VSS unit

* stage 4
XU_4_A_P T_4_A_P T_5_A_P VRT VRB PH_4_A PHB_4_A PL_4_A PLB_4_A SN_4_A SNB_4_A VDD VSS unit
XU_4_A_N T_4_A_N T_5_A_N VRT VRB PL_4_A PLB_4_A PH_4_A PHB_4_A SN_4_A SNB_4_A VDD VSS unit
XU_4_B_P T_4_B_P T_5_B_P VRT VRB PH_4_B PHB_4_B PL_4_B PLB_4_B SN_4_B SNB_4_B VDD VSS unit
XU_4_B_N T_4_B_N T_5_B_N VRT VRB PL_4_B PLB_4_B PH_4_B PHB_4_B SN_4_B SNB_4_B VDD VSS unit

* stage 5
XU_5_A_P T_5_A_P T_6_A_P VRT VRB PH_5_A PHB_5_A PL_5_A PLB_5_A SN_5_A SNB_5_A VDD VSS unit
XU_5_A_N T_5_A_N T_6_A_N VRT VRB PL_5_A PLB_5_A PH_5_A PHB_5_A SN_5_A SNB_5_A VDD VSS unit
XU_5_B_P T_5_B_P T_6_B_P VRT VRB PH_5_B PHB_5_B PL_5_B PLB_5_B SN_5_B SNB_5_B VDD VSS unit
XU_5_B_N T_5_B_N T_6_B_N VRT VRB PL_5_B PLB_5_B PH_5_B PHB_5_B SN_5_B SNB_5_B VDD VSS unit

* stage 6
XU_6_A_P T_6_A_P T_7_A_P VRT VRB PH_6_A PHB_6_A PL_6_A PLB_6_A SN_6_A SNB_6_A VDD VSS unit
XU_6_A_N T_6_A_N T_7_A_N VRT VRB PL_6_A PLB_6_A PH_6_A PHB_6_A SN_6_A SNB_6_A VDD VSS unit
XU_6_B_P T_6_B_P T_7_B_P VRT VRB PH_6_B PHB_6_B PL_6_B PLB_6_B SN_6_B SNB_6_B VDD VSS unit
XU_6_B_N T_6_B_N T_7_B_N VRT VRB PL_6_B PLB_6_B PH_6_B PHB_6_B SN_6_B SNB_6_B VDD VSS unit

* stage 7 (MSB; its sn switch is the output switch, on for a whole period)
XU_7_A_P T_7_A_P OUTP VRT VRB PH_7_A PHB_7_A PL_7_A PLB_7_A SN_7_A SNB_7_A VDD VSS unit
XU_7_A_N T_7_A_N OUTN VRT VRB PL_7_A PLB_7_A PH_7_A PHB_7_A SN_7_A SNB_7_A VDD VSS unit
XU_7_B_P T_7_B_P OUTP VRT VRB PH_7_B PHB_7_B PL_7_B PLB_7_B SN_7_B SNB_7_B VDD VSS unit
XU_7_B_N T_7_B_N OUTN VRT VRB PL_7_B PLB_7_B PH_7_B PHB_7_B SN_7_B SNB_7_B VDD VSS unit
.ends jj_array
