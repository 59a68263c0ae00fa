v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -240 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 -210 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=IB}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=VSS}
T {driver: degenerated PMOS pair} -400 -400 0 0 0.4 0.4 {}
T {OUTP is the drain of the INN device, so OUTP - OUTN = +G (INP - INN).} -400 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -30 60 -30 {lab=SP}
C {lab_pin.sym} 60 -30 0 1 {name=l19 sig_type=std_logic lab=SP}
N 20 30 60 30 {lab=OUTN}
C {lab_pin.sym} 60 30 0 1 {name=l20 sig_type=std_logic lab=OUTN}
N -20 0 -60 0 {lab=INP}
C {lab_pin.sym} -60 0 0 0 {name=l21 sig_type=std_logic lab=INP}
N 20 0 40 0 {lab=SP}
C {lab_pin.sym} 40 0 0 1 {name=l22 sig_type=std_logic lab=SP}
T {M1 64/0.13 (16 x 4 um), n-well on its source: 1.25 mA at
Vsg 0.65-0.68 V (ss_cold, 0.76-0.94 mA at the peak) keeps the tail
at Vsd >= 0.12 V with the gate at VRT; Cin about 80 fF (AC run).} 120 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M2
l=0.13u
w=64u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 -30 960 -30 {lab=SN}
C {lab_pin.sym} 960 -30 0 1 {name=l23 sig_type=std_logic lab=SN}
N 920 30 960 30 {lab=OUTP}
C {lab_pin.sym} 960 30 0 1 {name=l24 sig_type=std_logic lab=OUTP}
N 880 0 840 0 {lab=INN}
C {lab_pin.sym} 840 0 0 0 {name=l25 sig_type=std_logic lab=INN}
N 920 0 940 0 {lab=SN}
C {lab_pin.sym} 940 0 0 1 {name=l26 sig_type=std_logic lab=SN}
T {M2 = XM1 (pair).} 1020 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=TD
l=1u
w=50u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 170 60 170 {lab=VDD}
C {lab_pin.sym} 60 170 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 20 230 60 230 {lab=IB}
C {lab_pin.sym} 60 230 0 1 {name=l28 sig_type=std_logic lab=IB}
N -20 200 -60 200 {lab=IB}
C {lab_pin.sym} -60 200 0 0 {name=l29 sig_type=std_logic lab=IB}
N 20 200 40 200 {lab=VDD}
C {lab_pin.sym} 40 200 0 1 {name=l30 sig_type=std_logic lab=VDD}
T {TD diode 50/1 um (5 x 10 um): 50 uA from bias;
the tails are 25x (1.25 mA).} 120 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=T1
l=1u
w=1250u
ng=125
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 170 960 170 {lab=VDD}
C {lab_pin.sym} 960 170 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 920 230 960 230 {lab=SP}
C {lab_pin.sym} 960 230 0 1 {name=l32 sig_type=std_logic lab=SP}
N 880 200 840 200 {lab=IB}
C {lab_pin.sym} 840 200 0 0 {name=l33 sig_type=std_logic lab=IB}
N 920 200 940 200 {lab=VDD}
C {lab_pin.sym} 940 200 0 1 {name=l34 sig_type=std_logic lab=VDD}
T {T1 1250/1 um (125 x 10 um): 1.25 mA tail. L 1 um because its Vsd
(0.14-0.6 V) differs from TD's; at L 0.5 um the tail fell 11%
at ss_cold.} 1020 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=T2
l=1u
w=1250u
ng=125
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 370 60 370 {lab=VDD}
C {lab_pin.sym} 60 370 0 1 {name=l35 sig_type=std_logic lab=VDD}
N 20 430 60 430 {lab=SN}
C {lab_pin.sym} 60 430 0 1 {name=l36 sig_type=std_logic lab=SN}
N -20 400 -60 400 {lab=IB}
C {lab_pin.sym} -60 400 0 0 {name=l37 sig_type=std_logic lab=IB}
N 20 400 40 400 {lab=VDD}
C {lab_pin.sym} 40 400 0 1 {name=l38 sig_type=std_logic lab=VDD}
T {T2 = XT1.} 120 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 400 0 0 {name=RS
w=4u
l=1.656u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 900 370 900 340 {lab=SP}
C {lab_pin.sym} 900 340 0 0 {name=l39 sig_type=std_logic lab=SP}
N 900 430 900 460 {lab=SN}
C {lab_pin.sym} 900 460 0 0 {name=l40 sig_type=std_logic lab=SN}
T {RS 125 ohm rppd (4/1.656 um) between sources: 62.5 ohm a side.
A larger RS with a wider pair tracks better but costs input capacitance.} 1020 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RL1
w=4u
l=3.63u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 570 0 540 {lab=OUTP}
C {lab_pin.sym} 0 540 0 0 {name=l41 sig_type=std_logic lab=OUTP}
N 0 630 0 660 {lab=VSS}
C {lab_pin.sym} 0 660 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {RL1 253 ohm rppd (4/3.63 um): gain 0.92 at tt, which centres the
full scale with VRT - VRB at 168 mV; CM 0.31 V. 4 um wide for 1.6 mA peak.} 120 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=RL2
w=4u
l=3.63u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 900 570 900 540 {lab=OUTN}
C {lab_pin.sym} 900 540 0 0 {name=l43 sig_type=std_logic lab=OUTN}
N 900 630 900 660 {lab=VSS}
C {lab_pin.sym} 900 660 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {RL2 = XRL1.} 1020 560 0 0 0.2 0.2 {}
