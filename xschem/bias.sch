v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=IBD}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=IBT}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=IBB}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
T {bias: NMOS mirror from IBIAS} -400 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=N0
l=8u
w=40u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 -30 60 -30 {lab=IBIAS}
C {lab_pin.sym} 60 -30 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
N 20 30 60 30 {lab=VSS}
C {lab_pin.sym} 60 30 0 1 {name=l2 sig_type=std_logic lab=VSS}
N -20 0 -60 0 {lab=IBIAS}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
N 20 0 40 0 {lab=VSS}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {N0 diode, 5 units of 8/8 um at 10 uA each. L 8 um: the outputs sit
0.1-0.7 V above the diode's Vds, and at L 1 um that moved them up to 10%.} 120 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=ND
l=8u
w=40u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 -30 960 -30 {lab=IBD}
C {lab_pin.sym} 960 -30 0 1 {name=l5 sig_type=std_logic lab=IBD}
N 920 30 960 30 {lab=VSS}
C {lab_pin.sym} 960 30 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 880 0 840 0 {lab=IBIAS}
C {lab_pin.sym} 840 0 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
N 920 0 940 0 {lab=VSS}
C {lab_pin.sym} 940 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {ND 5 units: 50 uA, the driver's reference
(its PMOS diode sets the tails 25x).} 1020 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=NT
l=8u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 170 60 170 {lab=IBT}
C {lab_pin.sym} 60 170 0 1 {name=l9 sig_type=std_logic lab=IBT}
N 20 230 60 230 {lab=VSS}
C {lab_pin.sym} 60 230 0 1 {name=l10 sig_type=std_logic lab=VSS}
N -20 200 -60 200 {lab=IBIAS}
C {lab_pin.sym} -60 200 0 0 {name=l11 sig_type=std_logic lab=IBIAS}
N 20 200 40 200 {lab=VSS}
C {lab_pin.sym} 40 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {NT 2 units: 20 uA for the VRT buffer.} 120 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=NB
l=8u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 170 960 170 {lab=IBB}
C {lab_pin.sym} 960 170 0 1 {name=l13 sig_type=std_logic lab=IBB}
N 920 230 960 230 {lab=VSS}
C {lab_pin.sym} 960 230 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 880 200 840 200 {lab=IBIAS}
C {lab_pin.sym} 840 200 0 0 {name=l15 sig_type=std_logic lab=IBIAS}
N 920 200 940 200 {lab=VSS}
C {lab_pin.sym} 940 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {NB 2 units: 20 uA for the VRB buffer.} 1020 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CG
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
N 0 370 0 340 {lab=IBIAS}
C {lab_pin.sym} 0 340 0 0 {name=l17 sig_type=std_logic lab=IBIAS}
N 0 430 0 460 {lab=VSS}
C {lab_pin.sym} 0 460 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {CG 1 pF on the mirror gates, beside about 6 pF of their own gate
area: filters the pin's noise and couplings.} 120 360 0 0 0.2 0.2 {}
