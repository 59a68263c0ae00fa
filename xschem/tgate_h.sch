v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -150 0 0 {name=p1 lab=A}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=B}
C {ipin.sym} -300 -90 0 0 {name=p3 lab=EN}
C {ipin.sym} -300 -60 0 0 {name=p4 lab=ENB}
C {iopin.sym} -300 -30 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 0 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=MN
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 90 180 90 {lab=A}
C {lab_pin.sym} 180 90 0 1 {name=l_9 sig_type=std_logic lab=A}
N 120 150 180 150 {lab=B}
C {lab_pin.sym} 180 150 0 1 {name=l_10 sig_type=std_logic lab=B}
N 80 120 40 120 {lab=EN}
C {lab_pin.sym} 40 120 0 0 {name=l_11 sig_type=std_logic lab=EN}
N 120 120 150 120 {lab=VSS}
C {lab_pin.sym} 150 120 0 1 {name=l_12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MP
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 120 -90 180 -90 {lab=A}
C {lab_pin.sym} 180 -90 0 1 {name=l_13 sig_type=std_logic lab=A}
N 120 -150 180 -150 {lab=B}
C {lab_pin.sym} 180 -150 0 1 {name=l_14 sig_type=std_logic lab=B}
N 80 -120 40 -120 {lab=ENB}
C {lab_pin.sym} 40 -120 0 0 {name=l_15 sig_type=std_logic lab=ENB}
N 120 -120 150 -120 {lab=VDD}
C {lab_pin.sym} 150 -120 0 1 {name=l_16 sig_type=std_logic lab=VDD}
T {MN 1.5/0.13: half of the 3 um tgate. Two in parallel make every share
switch; in stage 7 one is the output switch and the other stays off, so the
top sees the same devices in every stage while the output switch carries
half the channel charge (its mismatch set the A/B path offset).
Ron 1.43 kohm at 0.27 V ss_cold: output share tau = 1.43 kohm x 67 fF
= 0.1 ns in a 3.85 ns out window.} 260 90 0 0 0.25 0.25 {}
T {MP 1.5/0.13 = MN: off over 0.10-0.27 V except partly at ff_hot;
equal to MN so its overlap charge cancels MN's at each edge.} 260 -150 0 0 0.25 0.25 {}
T {tgate_h: half-size array transmission gate A-B, on when EN=1/ENB=0.} -300 -220 0 0 0.3 0.3 {}
