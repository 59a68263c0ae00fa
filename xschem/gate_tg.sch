v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {.param wn=0.5u wp=1u l=0.13u}
E {}
T {gate_tg: transmission gate} -200 -260 0 0 0.3 0.3 {}
T {A to B, on while EN = 1 (ENB = 0). With EN on VDD and ENB on VSS it is an RC delay element.
Sizes are instance parameters, with defaults in the SPICE property (see gate_inv).} -200 -220 0 0 0.2 0.2 {}
C {iopin.sym} -180 -170 0 0 {name=p1 lab=A}
C {iopin.sym} -180 -140 0 0 {name=p2 lab=B}
C {ipin.sym} -180 -110 0 0 {name=p3 lab=EN}
C {ipin.sym} -180 -80 0 0 {name=p4 lab=ENB}
C {iopin.sym} -180 -50 0 0 {name=p5 lab=VDD}
C {iopin.sym} -180 -20 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP
l=l
w=wp
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN
l=l
w=wn
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 20 0 {lab=B}
N 20 0 20 30 {lab=B}
N 20 0 120 0 {lab=B}
N 20 -90 20 -120 {lab=A}
N 20 90 20 120 {lab=A}
N 20 -60 50 -60 {lab=VDD}
N 20 60 50 60 {lab=VSS}
C {lab_pin.sym} 120 0 0 1 {name=l1 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 -120 0 1 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 120 0 1 {name=l3 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 -60 0 0 {name=l4 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 60 0 0 {name=l5 sig_type=std_logic lab=EN}
C {lab_pin.sym} 50 -60 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 50 60 0 1 {name=l7 sig_type=std_logic lab=VSS}
