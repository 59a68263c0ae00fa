v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {.param wna=0.5u wnb=0.5u wp=2u l=0.13u}
E {}
T {gate_nor2: two-input NOR} -200 -300 0 0 0.3 0.3 {}
T {Y = not(A + B). A is the PMOS next to Y, B the one at VDD.
The NMOS widths are separate (wna, wnb), so an input that only holds Y low can be small.
Sizes are instance parameters, with defaults in the SPICE property (see gate_inv).} -200 -260 0 0 0.2 0.2 {}
C {ipin.sym} -180 -190 0 0 {name=p1 lab=A}
C {ipin.sym} -180 -160 0 0 {name=p2 lab=B}
C {opin.sym} 180 50 0 0 {name=p3 lab=Y}
C {iopin.sym} -180 -130 0 0 {name=p4 lab=VDD}
C {iopin.sym} -180 -100 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -110 0 0 {name=MPB
l=l
w=wp
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -20 0 0 {name=MPA
l=l
w=wp
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 80 0 0 {name=MNA
l=l
w=wna
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 80 0 0 {name=MNB
l=l
w=wnb
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -80 20 -50 {lab=#net1}
N 20 10 20 50 {lab=Y}
N -40 50 20 50 {lab=Y}
N 20 50 80 50 {lab=Y}
N 80 50 180 50 {lab=Y}
N 20 -140 20 -170 {lab=VDD}
N 20 -110 50 -110 {lab=VDD}
N 20 -20 50 -20 {lab=VDD}
N -40 80 -10 80 {lab=VSS}
N 80 80 110 80 {lab=VSS}
N -40 110 -40 140 {lab=VSS}
N 80 110 80 140 {lab=VSS}
C {lab_pin.sym} -20 -110 0 0 {name=l1 sig_type=std_logic lab=B}
C {lab_pin.sym} -20 -20 0 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} -80 80 0 0 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} 40 80 0 0 {name=l4 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 -170 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 50 -110 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 50 -20 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -10 80 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 110 80 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 140 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 140 0 1 {name=l11 sig_type=std_logic lab=VSS}
