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
C {lab_pin.sym} -200 -60 0 0 {name=l_17 sig_type=std_logic lab=TOP}
N -200 30 -200 60 {lab=VSS}
C {lab_pin.sym} -200 60 0 0 {name=l_18 sig_type=std_logic lab=VSS}
T {C1 cap_cmim 14x14 um = 296 fF (1.5 fF/um2 + 40 aF/um edge):
sigma(Cu)/Cu = 1%/14 um = 0.071% (DNL budget 0.25 LSB random);
top with its switches 322 fF at tt (Cpar 26 fF);
a = Cu/(Cu+Cout) about 0.79 with the 80 fF driver gate.
c0 = top plate = TOP (switch side), c1 = bottom plate on VSS.} -380 80 0 0 0.25 0.25 {}
C {tgate.sym} 100 -250 0 0 {name=XH1}
N 40 -250 0 -250 {lab=TOP}
C {lab_pin.sym} 0 -250 0 0 {name=l_19 sig_type=std_logic lab=TOP}
N 160 -250 200 -250 {lab=VRT}
C {lab_pin.sym} 200 -250 0 1 {name=l_20 sig_type=std_logic lab=VRT}
C {lab_pin.sym} 80 -300 0 0 {name=l_21 sig_type=std_logic lab=PCH}
C {lab_pin.sym} 80 -200 0 0 {name=l_22 sig_type=std_logic lab=PCHB}
C {lab_pin.sym} 120 -300 0 1 {name=l_23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -200 0 1 {name=l_24 sig_type=std_logic lab=VSS}
C {tgate.sym} 100 -120 0 0 {name=XH2}
N 40 -120 0 -120 {lab=TOP}
C {lab_pin.sym} 0 -120 0 0 {name=l_25 sig_type=std_logic lab=TOP}
N 160 -120 200 -120 {lab=VRT}
C {lab_pin.sym} 200 -120 0 1 {name=l_26 sig_type=std_logic lab=VRT}
C {lab_pin.sym} 80 -170 0 0 {name=l_27 sig_type=std_logic lab=PCH}
C {lab_pin.sym} 80 -70 0 0 {name=l_28 sig_type=std_logic lab=PCHB}
C {lab_pin.sym} 120 -170 0 1 {name=l_29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -70 0 1 {name=l_30 sig_type=std_logic lab=VSS}
T {pcH = XH1 || XH2 (6 um): stage 7 precharges in one quarter
(1.85 ns): Ron at VRT = 0.27 V 0.36 kohm ss_cold, 0.34 ss_hot (sw_ron),
Ron (1.1 Cu + Cpar) = 0.13 ns (budget 0.19 ns, R2; msb_pc residue < 1e-5).
unit and unit_7 put the same devices on the top: tops match stage to stage.} 260 -270 0 0 0.25 0.25 {}
C {tgate.sym} 100 10 0 0 {name=XL}
N 40 10 0 10 {lab=TOP}
C {lab_pin.sym} 0 10 0 0 {name=l_31 sig_type=std_logic lab=TOP}
N 160 10 200 10 {lab=VRB}
C {lab_pin.sym} 200 10 0 1 {name=l_32 sig_type=std_logic lab=VRB}
C {lab_pin.sym} 80 -40 0 0 {name=l_33 sig_type=std_logic lab=PCL}
C {lab_pin.sym} 80 60 0 0 {name=l_34 sig_type=std_logic lab=PCLB}
C {lab_pin.sym} 120 -40 0 1 {name=l_35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 60 0 1 {name=l_36 sig_type=std_logic lab=VSS}
T {pcL = XL || XL2 (6 um): one 3 um tgate (0.40 kohm at ss_hot, 0.15 ns)
left stage 7's precharge after eq 2.5e-4 short at ss_hot (msb_pc).} 260 -10 0 0 0.25 0.25 {}
C {tgate.sym} 700 10 0 0 {name=XL2}
N 640 10 600 10 {lab=TOP}
C {lab_pin.sym} 600 10 0 0 {name=l_71 sig_type=std_logic lab=TOP}
N 760 10 800 10 {lab=VRB}
C {lab_pin.sym} 800 10 0 1 {name=l_72 sig_type=std_logic lab=VRB}
C {lab_pin.sym} 680 -40 0 0 {name=l_73 sig_type=std_logic lab=PCL}
C {lab_pin.sym} 680 60 0 0 {name=l_74 sig_type=std_logic lab=PCLB}
C {lab_pin.sym} 720 -40 0 1 {name=l_75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 60 0 1 {name=l_76 sig_type=std_logic lab=VSS}
C {tgate_h.sym} 100 140 0 0 {name=XS1}
N 40 140 0 140 {lab=TOP}
C {lab_pin.sym} 0 140 0 0 {name=l_37 sig_type=std_logic lab=TOP}
N 160 140 200 140 {lab=NEXT}
C {lab_pin.sym} 200 140 0 1 {name=l_38 sig_type=std_logic lab=NEXT}
C {lab_pin.sym} 80 90 0 0 {name=l_39 sig_type=std_logic lab=SN}
C {lab_pin.sym} 80 190 0 0 {name=l_40 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 120 90 0 1 {name=l_41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 190 0 1 {name=l_42 sig_type=std_logic lab=VSS}
C {tgate_h.sym} 100 270 0 0 {name=XS2}
N 40 270 0 270 {lab=TOP}
C {lab_pin.sym} 0 270 0 0 {name=l_43 sig_type=std_logic lab=TOP}
N 160 270 200 270 {lab=NEXT}
C {lab_pin.sym} 200 270 0 1 {name=l_44 sig_type=std_logic lab=NEXT}
C {lab_pin.sym} 80 220 0 0 {name=l_45 sig_type=std_logic lab=SN}
C {lab_pin.sym} 80 320 0 0 {name=l_46 sig_type=std_logic lab=SNB}
C {lab_pin.sym} 120 220 0 1 {name=l_47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 320 0 1 {name=l_48 sig_type=std_logic lab=VSS}
T {sn = XS1 || XS2 (2 x 1.5 um) to the next stage. Share tau =
0.71 kohm * 176 fF = 0.13 ns at ss_cold, 0.27 V (budget 0.19 ns).} 260 120 0 0 0.25 0.25 {}
T {unit: pipeline-DAC unit capacitor with its precharge (to VRT by
PCH, to VRB by PCL) and share (to NEXT by SN) transmission gates.} -500 -330 0 0 0.3 0.3 {}
