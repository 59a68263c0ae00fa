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
w=3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 120 90 180 90 {lab=A}
C {lab_pin.sym} 180 90 0 1 {name=l_1 sig_type=std_logic lab=A}
N 120 150 180 150 {lab=B}
C {lab_pin.sym} 180 150 0 1 {name=l_2 sig_type=std_logic lab=B}
N 80 120 40 120 {lab=EN}
C {lab_pin.sym} 40 120 0 0 {name=l_3 sig_type=std_logic lab=EN}
N 120 120 150 120 {lab=VSS}
C {lab_pin.sym} 150 120 0 1 {name=l_4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -120 0 0 {name=MP
l=0.13u
w=3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 120 -90 180 -90 {lab=A}
C {lab_pin.sym} 180 -90 0 1 {name=l_5 sig_type=std_logic lab=A}
N 120 -150 180 -150 {lab=B}
C {lab_pin.sym} 180 -150 0 1 {name=l_6 sig_type=std_logic lab=B}
N 80 -120 40 -120 {lab=ENB}
C {lab_pin.sym} 40 -120 0 0 {name=l_7 sig_type=std_logic lab=ENB}
N 120 -120 150 -120 {lab=VDD}
C {lab_pin.sym} 150 -120 0 1 {name=l_8 sig_type=std_logic lab=VDD}
T {MN 3/0.13: carries the signal (the array works at 0.10-0.27 V).
Ron 0.71 kohm at 0.27 V, ss_cold 1.08 V (sw_ron; 0.68 ss_hot, 0.37 tt):
share tau = Ron (1.1 Cu + Cpar)/2 = 0.13 ns, 14 tau in a 1.85 ns quarter
(budget 1.3 kohm); L minimum for speed and least channel charge.} 260 90 0 0 0.25 0.25 {}
T {MP 3/0.13 = MN: off over 0.10-0.27 V (Vsg <= 0.27 V) except
partly at ff_hot; sized equal to MN so its gate overlap charge
cancels MN's at each edge (ENB falls as EN rises).} 260 -150 0 0 0.25 0.25 {}
T {tgate: array transmission gate A-B, on when EN=1/ENB=0.
Symmetric (ng=1) so a share switch splits its charge evenly.} -300 -220 0 0 0.3 0.3 {}
