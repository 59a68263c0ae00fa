* Jujcap static ramp, array alone
.include spice/array.spice
.include benches/include/options.spice
.option klu                             $ no latches here, and KLU is faster

* timing and word codes
* The lead-in steps from code 255 (words 0-5) to 0 (words 6-11) so that the post-script can fit each path's
* output recursion. TSTR lengthens Q0 and Q2, the precharge quarters of stage 7.
.param NLEAD=12 NPER=2 NCODE=256 NWORD={NLEAD + NPER*NCODE}
.param TSTR=0 TEQ=0.4n TGE=100p
.param TW={1/fclk} TG=150p TR=50p TP={TW+TSTR}
.csparam TP={1/fclk+TSTR}
.csparam TG=150p
.csparam NWORD={NLEAD + NPER*NCODE}
.csparam TSTOP={(NLEAD + NPER*NCODE + 7)*(1/fclk+TSTR)}
.func wcode(n) {255*(1 - u(n - 5.5)) + u(n - NLEAD + 0.5)*min(NCODE - 1, floor((n - NLEAD)/NPER))}
.func worda(x) {2*floor(x/(2*TP))}
.func wordb(x) {2*floor((x - TP)/(2*TP)) + 1}

* supplies, ideal references, load
* The supply node is not called VDD, because ngspice replaces a node named like a parameter from token
* 100 of an instance line on.
Vsup VDDA 0 {vdd}
VSS VSS 0 0
VRT VRT 0 0.27
VRB VRB 0 0.10
COUTP OUTP VSS 80f
COUTN OUTN VSS 80f

* quarter and bridged phases
VQ0  Q0  0 PULSE(0 {vdd} {TG/2-TR/2} {TR} {TR} {TW/2+TSTR-TG-TR} {2*TP})
VQ0B Q0B 0 PULSE({vdd} 0 {TG/2-TR/2} {TR} {TR} {TW/2+TSTR-TG-TR} {2*TP})
VQ1  Q1  0 PULSE(0 {vdd} {TW/2+TSTR+TG/2-TR/2} {TR} {TR} {TW/2-TG-TR} {2*TP})
VQ1B Q1B 0 PULSE({vdd} 0 {TW/2+TSTR+TG/2-TR/2} {TR} {TR} {TW/2-TG-TR} {2*TP})
VQ2  Q2  0 PULSE(0 {vdd} {TP+TG/2-TR/2} {TR} {TR} {TW/2+TSTR-TG-TR} {2*TP})
VQ2B Q2B 0 PULSE({vdd} 0 {TP+TG/2-TR/2} {TR} {TR} {TW/2+TSTR-TG-TR} {2*TP})
VQ3  Q3  0 PULSE(0 {vdd} {TP+TW/2+TSTR+TG/2-TR/2} {TR} {TR} {TW/2-TG-TR} {2*TP})
VQ3B Q3B 0 PULSE({vdd} 0 {TP+TW/2+TSTR+TG/2-TR/2} {TR} {TR} {TW/2-TG-TR} {2*TP})
VH0  H0  0 PULSE(0 {vdd} {TG/2-TR/2} {TR} {TR} {TP-TG-TR} {2*TP})
VH0B H0B 0 PULSE({vdd} 0 {TG/2-TR/2} {TR} {TR} {TP-TG-TR} {2*TP})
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

* bits, a quarter before precharge
* Each bit reads its word's code from a node of its own, because a nested .func is expanded in place at
* every use (tt, 67 words, 2026-12-24: 72 s against 106 s, with the same levels to the last digit).
.func cbit(c, k) {floor(c/pow(2, k) + 1e-6) - 2*floor(c/pow(2, k + 1) + 1e-6)}
BC_0_A C_0_A 0 V = wcode(worda(time - (TW/2+TSTR)))
BBIT_0_A BIT_0_A 0 V = cbit(v(C_0_A), 0)
BC_0_B C_0_B 0 V = wcode(wordb(time - (TW/2+TSTR)))
BBIT_0_B BIT_0_B 0 V = cbit(v(C_0_B), 0)
BC_1_A C_1_A 0 V = wcode(worda(time - TP))
BBIT_1_A BIT_1_A 0 V = cbit(v(C_1_A), 1)
BC_1_B C_1_B 0 V = wcode(wordb(time - TP))
BBIT_1_B BIT_1_B 0 V = cbit(v(C_1_B), 1)
BC_2_A C_2_A 0 V = wcode(worda(time - (TP+TW/2+TSTR)))
BBIT_2_A BIT_2_A 0 V = cbit(v(C_2_A), 2)
BC_2_B C_2_B 0 V = wcode(wordb(time - (TP+TW/2+TSTR)))
BBIT_2_B BIT_2_B 0 V = cbit(v(C_2_B), 2)
BC_3_A C_3_A 0 V = wcode(worda(time - 2*TP))
BBIT_3_A BIT_3_A 0 V = cbit(v(C_3_A), 3)
BC_3_B C_3_B 0 V = wcode(wordb(time - 2*TP))
BBIT_3_B BIT_3_B 0 V = cbit(v(C_3_B), 3)
BC_4_A C_4_A 0 V = wcode(worda(time - (2*TP+TW/2+TSTR)))
BBIT_4_A BIT_4_A 0 V = cbit(v(C_4_A), 4)
BC_4_B C_4_B 0 V = wcode(wordb(time - (2*TP+TW/2+TSTR)))
BBIT_4_B BIT_4_B 0 V = cbit(v(C_4_B), 4)
BC_5_A C_5_A 0 V = wcode(worda(time - 3*TP))
BBIT_5_A BIT_5_A 0 V = cbit(v(C_5_A), 5)
BC_5_B C_5_B 0 V = wcode(wordb(time - 3*TP))
BBIT_5_B BIT_5_B 0 V = cbit(v(C_5_B), 5)
BC_6_A C_6_A 0 V = wcode(worda(time - (3*TP+TW/2+TSTR)))
BBIT_6_A BIT_6_A 0 V = cbit(v(C_6_A), 6)
BC_6_B C_6_B 0 V = wcode(wordb(time - (3*TP+TW/2+TSTR)))
BBIT_6_B BIT_6_B 0 V = cbit(v(C_6_B), 6)
BC_7_A C_7_A 0 V = wcode(worda(time - (4*TP+TW/2+TSTR)))
BBIT_7_A BIT_7_A 0 V = cbit(v(C_7_A), 7)
BC_7_B C_7_B 0 V = wcode(wordb(time - (4*TP+TW/2+TSTR)))
BBIT_7_B BIT_7_B 0 V = cbit(v(C_7_B), 7)

* precharge drives
.subckt pcdrive WIN BIT PH PHB PL PLB
BPH  PH  0 V = v(WIN)*v(BIT)
BPHB PHB 0 V = {vdd} - v(WIN)*v(BIT)
BPL  PL  0 V = v(WIN)*(1 - v(BIT))
BPLB PLB 0 V = {vdd} - v(WIN)*(1 - v(BIT))
.ends pcdrive
XD_0_A P2 BIT_0_A PH_0_A PHB_0_A PL_0_A PLB_0_A pcdrive
XD_0_B P0 BIT_0_B PH_0_B PHB_0_B PL_0_B PLB_0_B pcdrive
XD_1_A P3 BIT_1_A PH_1_A PHB_1_A PL_1_A PLB_1_A pcdrive
XD_1_B P1 BIT_1_B PH_1_B PHB_1_B PL_1_B PLB_1_B pcdrive
XD_2_A P0 BIT_2_A PH_2_A PHB_2_A PL_2_A PLB_2_A pcdrive
XD_2_B P2 BIT_2_B PH_2_B PHB_2_B PL_2_B PLB_2_B pcdrive
XD_3_A P1 BIT_3_A PH_3_A PHB_3_A PL_3_A PLB_3_A pcdrive
XD_3_B P3 BIT_3_B PH_3_B PHB_3_B PL_3_B PLB_3_B pcdrive
XD_4_A P2 BIT_4_A PH_4_A PHB_4_A PL_4_A PLB_4_A pcdrive
XD_4_B P0 BIT_4_B PH_4_B PHB_4_B PL_4_B PLB_4_B pcdrive
XD_5_A P3 BIT_5_A PH_5_A PHB_5_A PL_5_A PLB_5_A pcdrive
XD_5_B P1 BIT_5_B PH_5_B PHB_5_B PL_5_B PLB_5_B pcdrive
XD_6_A P0 BIT_6_A PH_6_A PHB_6_A PL_6_A PLB_6_A pcdrive
XD_6_B P2 BIT_6_B PH_6_B PHB_6_B PL_6_B PLB_6_B pcdrive
XD_7_A R2 BIT_7_A PH_7_A PHB_7_A PL_7_A PLB_7_A pcdrive
XD_7_B R0 BIT_7_B PH_7_B PHB_7_B PL_7_B PLB_7_B pcdrive

* array, path B two quarters behind A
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
save v(OUTP) v(OUTN)

* Skip the operating point, because the unit tops float. The lead-in words settle them.
tran 20p $&TSTOP 0 1n uic
let vd = v(OUTP) - v(OUTN)
linearize vd
let dt = time[1] - time[0]
let nt = length(time)

* mean level of each word
let n = 0
let bad = 0
while n < NWORD
  let i1 = ceil(((n + 6)*TP + TG/2)/dt)
  let i2 = floor(((n + 7)*TP - TG/2)/dt)
  if i2 >= nt
    let bad = bad + 1
    break
  end
  let level = mean(vd[i1,i2])
  if n = 0
    echo $&n $&level > words.txt
  else
    echo $&n $&level >> words.txt
  end
  let n = n + 1
end
echo words_written = $&n
echo window_misses = $&bad
.endc
.end
