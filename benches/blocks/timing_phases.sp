* Clock generator and stage buffers

* gate loads per um of switch width
* The NMOS figure is the kit's 2.0/0.13 um switch at ff_hot (3.3 fF with its channel at 0.2 V). The PMOS
* is never inverted over 0.10-0.27 V (2.0 fF), and kwire adds the wiring.
.param cgn=1.65f cgp=1.0f kwire=1.3
* switch widths in um, wpc7 1.5 times the array's 12 um
.param wsn=3 wpch=6 wpcl=6 wpc7=18 wdum7=6 weq=3
.param tdd=0.6n
* Keep 1 Tohm from every node to ground, because without it the operating point failed at ss_cold. It
* draws at most 1.3 pA a node and moves a 10 fF dynamic node by 0.5 mV over a quarter.
.options rshunt=1e12
.param tstop={2n + 12/fclk}
.include spice/timing.spice

* switch-gate loads of one stage
.subckt jt_load SN SNB PH PHB PL PLB EQ EQB wsnl=6 wphl=9 wpll=9 wdum=0 weql={weq}
Csn SN 0 {kwire*cgn*wsnl}
Csnb SNB 0 {kwire*(cgp*wsnl + cgn*wdum)}
Cph PH 0 {kwire*cgn*wphl}
Cphb PHB 0 {kwire*cgp*wphl}
Cpl PL 0 {kwire*cgn*wpll}
Cplb PLB 0 {kwire*cgp*wpll}
Ceq EQ 0 {kwire*cgn*weql}
Ceqb EQB 0 {kwire*cgp*weql}
.ends jt_load

* The supply node is not called VDD, because ngspice 45 replaces a node named like a parameter (vdd) by
* its value from token 100 of an instance line on, and the 121-token line of Xtim would leave jj_timing
* unpowered. The run starts from a DC operating point with CLK low until 2 ns, and its log must show no
* fallback to a transient operating point.
Vdd vsup 0 {vdd}
Vclk clks 0 pulse(0 {vdd} {2n} 50p 50p {0.5/fclk-50p} {1/fclk})
Rclk clks CLK 50

VD0 D0 0 pulse(0 {vdd} {2n+0.5/fclk+tdd} 50p 50p {2/fclk-50p} {4/fclk})
VD1 D1 0 pulse(0 {vdd} {2n+0+tdd+2/fclk} 50p 50p {2/fclk-50p} {4/fclk})
VD2 D2 0 pulse(0 {vdd} {2n+0.5/fclk+tdd} 50p 50p {2/fclk-50p} {4/fclk})
VD3 D3 0 pulse(0 {vdd} {2n+0+tdd+2/fclk} 50p 50p {2/fclk-50p} {4/fclk})
VD4 D4 0 pulse(0 {vdd} {2n+0.5/fclk+tdd} 50p 50p {4/fclk-50p} {8/fclk})
VD5 D5 0 pulse(0 {vdd} {2n+0+tdd+4/fclk} 50p 50p {4/fclk-50p} {8/fclk})
VD6 D6 0 pulse(0 {vdd} {2n+0.5/fclk+tdd} 50p 50p {4/fclk-50p} {8/fclk})
VD7 D7 0 pulse(0 {vdd} {2n+0.5/fclk+tdd+4/fclk} 50p 50p {4/fclk-50p} {8/fclk})

Xtim CLK D0 D1 D2 D3 D4 D5 D6 D7 CKD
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
+ vsup 0 jj_timing
Cckd CKD 0 200f
* switch-gate loads, stage -1 with PH on both pcH
XL_M1_A SN_M1_A SNB_M1_A PH_M1_A PHB_M1_A PL_M1_A PLB_M1_A eqm1a eqbm1a jt_load wsnl={2*wsn} wphl={2*wpch} wpll={2*wpcl}
XL_M1_B SN_M1_B SNB_M1_B PH_M1_B PHB_M1_B PL_M1_B PLB_M1_B eqm1b eqbm1b jt_load wsnl={2*wsn} wphl={2*wpch} wpll={2*wpcl}
XL_0_A SN_0_A SNB_0_A PH_0_A PHB_0_A PL_0_A PLB_0_A EQ_0_A EQB_0_A jt_load wsnl={2*wsn} wphl={wpch+wpcl} wpll={wpch+wpcl}
XL_0_B SN_0_B SNB_0_B PH_0_B PHB_0_B PL_0_B PLB_0_B EQ_0_B EQB_0_B jt_load wsnl={2*wsn} wphl={wpch+wpcl} wpll={wpch+wpcl}
XL_1_A SN_1_A SNB_1_A PH_1_A PHB_1_A PL_1_A PLB_1_A EQ_1_A EQB_1_A jt_load wsnl={2*wsn} wphl={wpch+wpcl} wpll={wpch+wpcl}
XL_1_B SN_1_B SNB_1_B PH_1_B PHB_1_B PL_1_B PLB_1_B EQ_1_B EQB_1_B jt_load wsnl={2*wsn} wphl={wpch+wpcl} wpll={wpch+wpcl}
XL_2_A SN_2_A SNB_2_A PH_2_A PHB_2_A PL_2_A PLB_2_A EQ_2_A EQB_2_A jt_load wsnl={2*wsn} wphl={wpch+wpcl} wpll={wpch+wpcl}
XL_2_B SN_2_B SNB_2_B PH_2_B PHB_2_B PL_2_B PLB_2_B EQ_2_B EQB_2_B jt_load wsnl={2*wsn} wphl={wpch+wpcl} wpll={wpch+wpcl}
XL_3_A SN_3_A SNB_3_A PH_3_A PHB_3_A PL_3_A PLB_3_A EQ_3_A EQB_3_A jt_load wsnl={2*wsn} wphl={wpch+wpcl} wpll={wpch+wpcl}
XL_3_B SN_3_B SNB_3_B PH_3_B PHB_3_B PL_3_B PLB_3_B EQ_3_B EQB_3_B jt_load wsnl={2*wsn} wphl={wpch+wpcl} wpll={wpch+wpcl}
XL_4_A SN_4_A SNB_4_A PH_4_A PHB_4_A PL_4_A PLB_4_A EQ_4_A EQB_4_A jt_load wsnl={2*wsn} wphl={wpch+wpcl} wpll={wpch+wpcl}
XL_4_B SN_4_B SNB_4_B PH_4_B PHB_4_B PL_4_B PLB_4_B EQ_4_B EQB_4_B jt_load wsnl={2*wsn} wphl={wpch+wpcl} wpll={wpch+wpcl}
XL_5_A SN_5_A SNB_5_A PH_5_A PHB_5_A PL_5_A PLB_5_A EQ_5_A EQB_5_A jt_load wsnl={2*wsn} wphl={wpch+wpcl} wpll={wpch+wpcl}
XL_5_B SN_5_B SNB_5_B PH_5_B PHB_5_B PL_5_B PLB_5_B EQ_5_B EQB_5_B jt_load wsnl={2*wsn} wphl={wpch+wpcl} wpll={wpch+wpcl}
XL_6_A SN_6_A SNB_6_A PH_6_A PHB_6_A PL_6_A PLB_6_A EQ_6_A EQB_6_A jt_load wsnl={2*wsn} wphl={wpch+wpcl} wpll={wpch+wpcl}
XL_6_B SN_6_B SNB_6_B PH_6_B PHB_6_B PL_6_B PLB_6_B EQ_6_B EQB_6_B jt_load wsnl={2*wsn} wphl={wpch+wpcl} wpll={wpch+wpcl}
XL_7_A SN_7_A SNB_7_A PH_7_A PHB_7_A PL_7_A PLB_7_A EQ_7_A EQB_7_A jt_load wsnl={2*wsn} wphl={wpc7} wpll={wpc7} wdum={wdum7}
XL_7_B SN_7_B SNB_7_B PH_7_B PHB_7_B PL_7_B PLB_7_B EQ_7_B EQB_7_B jt_load wsnl={2*wsn} wphl={wpc7} wpll={wpc7} wdum={wdum7}

.tran 5p {tstop}

.control
set num_threads=1
save CLK CKD D0 D1 D2 D3 D4 D5 D6 D7 vsup i(Vdd) xtim.q0 xtim.q1 xtim.q2 xtim.q3 xtim.h0 xtim.h1 xtim.h2 xtim.h3
save SN_M1_A SNB_M1_A PH_M1_A PHB_M1_A PL_M1_A PLB_M1_A SN_M1_B SNB_M1_B PH_M1_B PHB_M1_B PL_M1_B PLB_M1_B
save SN_0_A SNB_0_A PH_0_A PHB_0_A PL_0_A PLB_0_A SN_0_B SNB_0_B PH_0_B PHB_0_B PL_0_B PLB_0_B EQ_0_A EQB_0_A EQ_0_B EQB_0_B
save SN_1_A SNB_1_A PH_1_A PHB_1_A PL_1_A PLB_1_A SN_1_B SNB_1_B PH_1_B PHB_1_B PL_1_B PLB_1_B EQ_1_A EQB_1_A EQ_1_B EQB_1_B
save SN_2_A SNB_2_A PH_2_A PHB_2_A PL_2_A PLB_2_A SN_2_B SNB_2_B PH_2_B PHB_2_B PL_2_B PLB_2_B EQ_2_A EQB_2_A EQ_2_B EQB_2_B
save SN_3_A SNB_3_A PH_3_A PHB_3_A PL_3_A PLB_3_A SN_3_B SNB_3_B PH_3_B PHB_3_B PL_3_B PLB_3_B EQ_3_A EQB_3_A EQ_3_B EQB_3_B
save SN_4_A SNB_4_A PH_4_A PHB_4_A PL_4_A PLB_4_A SN_4_B SNB_4_B PH_4_B PHB_4_B PL_4_B PLB_4_B EQ_4_A EQB_4_A EQ_4_B EQB_4_B
save SN_5_A SNB_5_A PH_5_A PHB_5_A PL_5_A PLB_5_A SN_5_B SNB_5_B PH_5_B PHB_5_B PL_5_B PLB_5_B EQ_5_A EQB_5_A EQ_5_B EQB_5_B
save SN_6_A SNB_6_A PH_6_A PHB_6_A PL_6_A PLB_6_A SN_6_B SNB_6_B PH_6_B PHB_6_B PL_6_B PLB_6_B EQ_6_A EQB_6_A EQ_6_B EQB_6_B
save SN_7_A SNB_7_A PH_7_A PHB_7_A PL_7_A PLB_7_A SN_7_B SNB_7_B PH_7_B PHB_7_B PL_7_B PLB_7_B EQ_7_A EQB_7_A EQ_7_B EQB_7_B
run
write timing_phases.raw
echo "sim_done = 1"
.endc
.end
