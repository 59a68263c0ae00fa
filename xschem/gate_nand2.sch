v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {.param wn=1u wp=1u l=0.13u}
E {}
T {gate_nand2: two-input NAND} -200 -280 0 0 0.3 0.3 {}
T {Y = not(A.B). A is the NMOS next to Y, B the one at VSS:
give the input that switches last to A.
Sizes are instance parameters, with defaults in the SPICE property (see gate_inv).} -200 -240 0 0 0.2 0.2 {}
C {ipin.sym} -180 -170 0 0 {name=p1 lab=A}
C {ipin.sym} -180 -140 0 0 {name=p2 lab=B}
C {opin.sym} 180 -50 0 0 {name=p3 lab=Y}
C {iopin.sym} -180 -110 0 0 {name=p4 lab=VDD}
C {iopin.sym} -180 -80 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -80 0 0 {name=MPA
l=l
w=wp
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -80 0 0 {name=MPB
l=l
w=wp
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MNA
l=l
w=wn
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 110 0 0 {name=MNB
l=l
w=wn
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -40 -50 20 -50 {lab=Y}
N 20 -50 80 -50 {lab=Y}
N 20 -50 20 -10 {lab=Y}
N 80 -50 180 -50 {lab=Y}
N 20 50 20 80 {lab=#net1}
N -40 -110 -40 -140 {lab=VDD}
N 80 -110 80 -140 {lab=VDD}
N -40 -80 -10 -80 {lab=VDD}
N 80 -80 110 -80 {lab=VDD}
N 20 20 50 20 {lab=VSS}
N 20 110 50 110 {lab=VSS}
N 20 140 20 170 {lab=VSS}
C {lab_pin.sym} -80 -80 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} 40 -80 0 0 {name=l2 sig_type=std_logic lab=B}
C {lab_pin.sym} -20 20 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 110 0 0 {name=l4 sig_type=std_logic lab=B}
C {lab_pin.sym} -40 -140 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -140 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -10 -80 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 110 -80 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 50 20 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 50 110 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 170 0 1 {name=l11 sig_type=std_logic lab=VSS}
