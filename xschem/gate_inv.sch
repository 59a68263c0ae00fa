v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {.param wn=0.5u wp=1u l=0.13u}
E {}
T {gate_inv: inverter} -160 -330 0 0 0.3 0.3 {}
T {Sizes are instance parameters. Their defaults are a .param in the schematic's SPICE property,
because xschem writes no parameters on the .subckt line of the cell it netlists on its own;
ngspice takes a .param inside a subcircuit as its default. The symbol lists the parameters in
extra, so the .subckt line is the same in this cell's netlist and in a parent's.} -160 -290 0 0 0.2 0.2 {}
C {ipin.sym} -120 0 0 0 {name=p1 lab=A}
C {opin.sym} 120 0 0 0 {name=p2 lab=Y}
C {iopin.sym} -140 -130 0 0 {name=p3 lab=VDD}
C {iopin.sym} -140 -100 0 0 {name=p4 lab=VSS}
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
N -120 0 -40 0 {lab=A}
N -40 -60 -40 0 {lab=A}
N -40 0 -40 60 {lab=A}
N -40 -60 -20 -60 {lab=A}
N -40 60 -20 60 {lab=A}
N 20 -30 20 0 {lab=Y}
N 20 0 20 30 {lab=Y}
N 20 0 120 0 {lab=Y}
N 20 -60 50 -60 {lab=VDD}
N 20 -90 20 -120 {lab=VDD}
N 20 60 50 60 {lab=VSS}
N 20 90 20 120 {lab=VSS}
C {lab_pin.sym} 50 -60 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -120 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 50 60 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l4 sig_type=std_logic lab=VSS}
