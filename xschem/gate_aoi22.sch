v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {.param wna=1u wnb=1u wpa1=2u wpa2=2u wpb1=2u wpb2=2u l=0.13u}
E {}
T {gate_aoi22: AND-OR-invert, two pairs} -200 -380 0 0 0.3 0.3 {}
T {Y = not(A1.A2 + B1.B2). A1 and B1 are the NMOS next to Y; the B pair of PMOS sits at VDD.
Every PMOS has its own width and each NMOS stack one, so devices that only hold Y can be small.
Sizes are instance parameters, with defaults in the SPICE property (see gate_inv).} -200 -340 0 0 0.2 0.2 {}
C {ipin.sym} -220 -280 0 0 {name=p1 lab=A1}
C {ipin.sym} -220 -250 0 0 {name=p2 lab=A2}
C {ipin.sym} -220 -220 0 0 {name=p3 lab=B1}
C {ipin.sym} -220 -190 0 0 {name=p4 lab=B2}
C {opin.sym} 180 0 0 0 {name=p5 lab=Y}
C {iopin.sym} -220 -160 0 0 {name=p6 lab=VDD}
C {iopin.sym} -220 -130 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -160 0 0 {name=MPB1
l=l
w=wpb1
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -160 0 0 {name=MPB2
l=l
w=wpb2
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -70 0 0 {name=MPA1
l=l
w=wpa1
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 -70 0 0 {name=MPA2
l=l
w=wpa2
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 60 0 0 {name=MNA1
l=l
w=wna
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 150 0 0 {name=MNA2
l=l
w=wna
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 60 0 0 {name=MNB1
l=l
w=wnb
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 150 0 0 {name=MNB2
l=l
w=wnb
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -40 -130 20 -130 {lab=#net1}
N 20 -130 80 -130 {lab=#net1}
N 20 -130 20 -100 {lab=#net1}
N -40 -100 20 -100 {lab=#net1}
N 20 -100 80 -100 {lab=#net1}
N -40 -40 20 -40 {lab=Y}
N 20 -40 80 -40 {lab=Y}
N 20 -40 20 0 {lab=Y}
N -40 0 20 0 {lab=Y}
N 20 0 80 0 {lab=Y}
N -40 0 -40 30 {lab=Y}
N 80 0 80 30 {lab=Y}
N 80 0 180 0 {lab=Y}
N -40 90 -40 120 {lab=#net2}
N 80 90 80 120 {lab=#net3}
N -40 -190 -40 -220 {lab=VDD}
N 80 -190 80 -220 {lab=VDD}
N -40 -160 -10 -160 {lab=VDD}
N 80 -160 110 -160 {lab=VDD}
N -40 -70 -10 -70 {lab=VDD}
N 80 -70 110 -70 {lab=VDD}
N -40 60 -10 60 {lab=VSS}
N -40 150 -10 150 {lab=VSS}
N 80 60 110 60 {lab=VSS}
N 80 150 110 150 {lab=VSS}
N -40 180 -40 210 {lab=VSS}
N 80 180 80 210 {lab=VSS}
C {lab_pin.sym} -80 -160 0 0 {name=l1 sig_type=std_logic lab=B1}
C {lab_pin.sym} 40 -160 0 0 {name=l2 sig_type=std_logic lab=B2}
C {lab_pin.sym} -80 -70 0 0 {name=l3 sig_type=std_logic lab=A1}
C {lab_pin.sym} 40 -70 0 0 {name=l4 sig_type=std_logic lab=A2}
C {lab_pin.sym} -80 60 0 0 {name=l5 sig_type=std_logic lab=A1}
C {lab_pin.sym} -80 150 0 0 {name=l6 sig_type=std_logic lab=A2}
C {lab_pin.sym} 40 60 0 0 {name=l7 sig_type=std_logic lab=B1}
C {lab_pin.sym} 40 150 0 0 {name=l8 sig_type=std_logic lab=B2}
C {lab_pin.sym} -40 -220 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -220 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -10 -160 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 110 -160 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -10 -70 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 110 -70 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -10 60 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -10 150 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 110 60 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 110 150 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 210 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 210 0 1 {name=l20 sig_type=std_logic lab=VSS}
