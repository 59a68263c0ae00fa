v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {.param wn=0.5u wp=1u l=0.13u}
E {}
T {gate_cinv: clocked inverter (C2MOS)} -200 -340 0 0 0.3 0.3 {}
T {Y = not A while EN = 1 (ENB = 0), else Y floats. The clock devices sit next to Y,
so A moving while the gate is off does not reach Y.
Sizes are instance parameters, with defaults in the SPICE property (see gate_inv).} -200 -300 0 0 0.2 0.2 {}
C {ipin.sym} -180 -230 0 0 {name=p1 lab=A}
C {ipin.sym} -180 -200 0 0 {name=p2 lab=EN}
C {ipin.sym} -180 -170 0 0 {name=p3 lab=ENB}
C {opin.sym} 140 0 0 0 {name=p4 lab=Y}
C {iopin.sym} -180 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -180 -110 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MPA
l=l
w=wp
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPE
l=l
w=wp
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MNE
l=l
w=wn
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNA
l=l
w=wn
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -120 20 -90 {lab=#net1}
N 20 -30 20 0 {lab=Y}
N 20 0 20 30 {lab=Y}
N 20 0 140 0 {lab=Y}
N 20 90 20 120 {lab=#net2}
N 20 -180 20 -210 {lab=VDD}
N 20 -150 50 -150 {lab=VDD}
N 20 -60 50 -60 {lab=VDD}
N 20 60 50 60 {lab=VSS}
N 20 150 50 150 {lab=VSS}
N 20 180 20 210 {lab=VSS}
C {lab_pin.sym} -20 -150 0 0 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 -60 0 0 {name=l2 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 60 0 0 {name=l3 sig_type=std_logic lab=EN}
C {lab_pin.sym} -20 150 0 0 {name=l4 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -210 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 50 -150 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 50 -60 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 50 60 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 50 150 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 210 0 1 {name=l10 sig_type=std_logic lab=VSS}
