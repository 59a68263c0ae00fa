v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -250 0 0 {name=p1 lab=TOP}
C {iopin.sym} -500 -220 0 0 {name=p2 lab=NEXT}
C {iopin.sym} -500 -190 0 0 {name=p3 lab=VRT}
C {iopin.sym} -500 -160 0 0 {name=p4 lab=VRB}
C {ipin.sym} -500 -130 0 0 {name=p5 lab=PCH}
C {ipin.sym} -500 -100 0 0 {name=p6 lab=PCHB}
C {ipin.sym} -500 -70 0 0 {name=p7 lab=PCL}
C {ipin.sym} -500 -40 0 0 {name=p8 lab=PCLB}
C {ipin.sym} -500 -10 0 0 {name=p9 lab=SN}
C {ipin.sym} -500 20 0 0 {name=p10 lab=SNB}
C {iopin.sym} -500 50 0 0 {name=p11 lab=VDD}
C {iopin.sym} -500 80 0 0 {name=p12 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=C1
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
N -200 -30 -200 -60 {lab=TOP}
C {lab_pin.sym} -200 -60 0 0 {name=l_77186772 sig_type=std_logic lab=TOP}
N -200 30 -200 60 {lab=VSS}
C {lab_pin.sym} -200 60 0 0 {name=l_16087361 sig_type=std_logic lab=VSS}
T {C1 cap_cmim 14x14 um = 296 fF (1.5 fF/um2 + 40 aF/um edge):
sigma(Cu)/Cu = 1%/14 um = 0.071% (DNL budget 0.25 LSB random);
a = Cu/(Cu+Cout) about 0.79 with the 80 fF driver gate.
c0 = top plate = TOP (switch side), c1 = bottom plate on VSS.} -380 80 0 0 0.25 0.25 {}
C {tgate.sym} 100 -250 0 0 {name=XH1}
N 40 -250 0 -250 {lab=TOP}
C {lab_pin.sym} 0 -250 0 0 {name=l_12314286 sig_type=std_logic lab=TOP}
N 160 -250 200 -250 {lab=VRT}
C {lab_pin.sym} 200 -250 0 1 {name=l_28605545 sig_type=std_logic lab=VRT}
C {lab_pin.sym} 80 -300 0 0 {name=l_26857150 sig_type=std_logic lab=PCH}
C {lab_pin.sym} 80 -200 0 0 {name=l_31190244 sig_type=std_logic lab=PCHB}
C {lab_pin.sym} 120 -300 0 1 {name=l_35934235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -200 0 1 {name=l_55934736 sig_type=std_logic lab=VSS}
C {tgate.sym} 100 -120 0 0 {name=XH2}
N 40 -120 0 -120 {lab=TOP}
C {lab_pin.sym} 0 -120 0 0 {name=l_38331302 sig_type=std_logic lab=TOP}
N 160 -120 200 -120 {lab=VRT}
C {lab_pin.sym} 200 -120 0 1 {name=l_12261866 sig_type=std_logic lab=VRT}
C {lab_pin.sym} 80 -170 0 0 {name=l_95922263 sig_type=std_logic lab=PCH}
C {lab_pin.sym} 80 -70 0 0 {name=l_4378388 sig_type=std_logic lab=PCHB}
C {lab_pin.sym} 120 -170 0 1 {name=l_34859792 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -70 0 1 {name=l_18048248 sig_type=std_logic lab=VSS}
T {pcH = XH1 || XH2 (6 um): stage 7 precharges in one quarter
(1.75 ns): Ron at VRT = 0.27 V, ss_cold = 2.6 kohm*um / 6 um = 0.44 kohm,
Ron (1.1 Cu + Cpar) = 0.15 ns (budget 0.19 ns, R2). Every unit is the
same cell, so top-plate capacitance matches stage to stage.} 260 -270 0 0 0.25 0.25 {}
C {tgate.sym} 100 10 0 0 {name=XL}
N 40 10 0 10 {lab=TOP}
C {lab_pin.sym} 0 10 0 0 {name=l_62497683 sig_type=std_logic lab=TOP}
N 160 10 200 10 {lab=VRB}
C {lab_pin.sym} 200 10 0 1 {name=l_33597503 sig_type=std_logic lab=VRB}
C {lab_pin.sym} 80 -40 0 0 {name=l_57648555 sig_type=std_logic lab=PCL}
C {lab_pin.sym} 80 60 0 0 {name=l_23192794 sig_type=std_logic lab=PCLB}
C {lab_pin.sym} 120 -40 0 1 {name=l_34147985 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 60 0 1 {name=l_68576658 sig_type=std_logic lab=VSS}
T {pcL = one 3 um tgate: at VRB = 0.10 V Ron = 1.35 kohm*um (ss_hot)
/ 3 um = 0.45 kohm, the same 0.15 ns as pcH.} 260 -10 0 0 0.25 0.25 {}
C {tgate.sym} 100 140 0 0 {name=XS}
N 40 140 0 140 {lab=TOP}
C {lab_pin.sym} 0 140 0 0 {name=l_95853429 sig_type=std_logic lab=TOP}
N 160 140 200 140 {lab=NEXT}
C {lab_pin.sym} 200 140 0 1 {name=l_25830326 sig_type=std_logic lab=NEXT}
C {lab_pin.sym} 80 90 0 0 {name=l_6765990 sig_type=std_logic lab=SN}
C {lab_pin.sym} 80 190 0 0 {name=l_79896988 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 120 90 0 1 {name=l_82195694 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 190 0 1 {name=l_37053020 sig_type=std_logic lab=VSS}
T {sn = one 3 um tgate to the next stage (stage 7: to the output).
Share tau = 0.87 kohm * 165 fF = 0.15 ns at ss_cold, 0.27 V.} 260 120 0 0 0.25 0.25 {}
T {unit: one pipeline-DAC unit capacitor with its precharge (to VRT by PCH,
to VRB by PCL) and share (to NEXT by SN) transmission gates.} -500 -330 0 0 0.3 0.3 {}
