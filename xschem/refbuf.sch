v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=VIN}
C {opin.sym} -400 -270 0 0 {name=p2 lab=VOUT}
C {iopin.sym} -400 -240 0 0 {name=p3 lab=IB}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VSS}
T {refbuf: reference buffer} -400 -400 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=P0
l=2u
w=64u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 -30 60 -30 {lab=VDD}
C {lab_pin.sym} 60 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 20 30 60 30 {lab=IB}
C {lab_pin.sym} 60 30 0 1 {name=l2 sig_type=std_logic lab=IB}
N -20 0 -60 0 {lab=IB}
C {lab_pin.sym} -60 0 0 0 {name=l3 sig_type=std_logic lab=IB}
N 20 0 40 0 {lab=VDD}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {P0 diode, unit 64/2 um at 20 uA. Weak inversion, so every
mirror output keeps its Vsd above Vdsat down to 0.2 V.} 120 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=PR
l=2u
w=64u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 -30 960 -30 {lab=VDD}
C {lab_pin.sym} 960 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
N 920 30 960 30 {lab=A}
C {lab_pin.sym} 960 30 0 1 {name=l6 sig_type=std_logic lab=A}
N 880 0 840 0 {lab=IB}
C {lab_pin.sym} 840 0 0 0 {name=l7 sig_type=std_logic lab=IB}
N 920 0 940 0 {lab=VDD}
C {lab_pin.sym} 940 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {PR 1 unit: 15 uA for the replica, 5 uA for NL.} 1020 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=PL
l=2u
w=64u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 170 60 170 {lab=VDD}
C {lab_pin.sym} 60 170 0 1 {name=l9 sig_type=std_logic lab=VDD}
N 20 230 60 230 {lab=NB}
C {lab_pin.sym} 60 230 0 1 {name=l10 sig_type=std_logic lab=NB}
N -20 200 -60 200 {lab=IB}
C {lab_pin.sym} -60 200 0 0 {name=l11 sig_type=std_logic lab=IB}
N 20 200 40 200 {lab=VDD}
C {lab_pin.sym} 40 200 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {PL 1 unit into NB.} 120 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=PC
l=2u
w=64u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 920 170 960 170 {lab=VDD}
C {lab_pin.sym} 960 170 0 1 {name=l13 sig_type=std_logic lab=VDD}
N 920 230 960 230 {lab=VC}
C {lab_pin.sym} 960 230 0 1 {name=l14 sig_type=std_logic lab=VC}
N 880 200 840 200 {lab=IB}
C {lab_pin.sym} 840 200 0 0 {name=l15 sig_type=std_logic lab=IB}
N 920 200 940 200 {lab=VDD}
C {lab_pin.sym} 940 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {PC 1 unit into MD; this 20 uA leaves through the pin.} 1020 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=PX
l=2u
w=128u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 370 60 370 {lab=VDD}
C {lab_pin.sym} 60 370 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 20 430 60 430 {lab=X}
C {lab_pin.sym} 60 430 0 1 {name=l18 sig_type=std_logic lab=X}
N -20 400 -60 400 {lab=IB}
C {lab_pin.sym} -60 400 0 0 {name=l19 sig_type=std_logic lab=IB}
N 20 400 40 400 {lab=VDD}
C {lab_pin.sym} 40 400 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {PX 2 units: the follower's 40 uA, 8/3 of the replica's 15 uA.
Its Vsd is MS's Vsg, least (0.2 V) at ff_hot on VRB.} 120 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=NB
l=4u
w=16u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 370 960 370 {lab=NB}
C {lab_pin.sym} 960 370 0 1 {name=l21 sig_type=std_logic lab=NB}
N 920 430 960 430 {lab=VSS}
C {lab_pin.sym} 960 430 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 880 400 840 400 {lab=NB}
C {lab_pin.sym} 840 400 0 0 {name=l23 sig_type=std_logic lab=NB}
N 920 400 940 400 {lab=VSS}
C {lab_pin.sym} 940 400 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {NB diode, 4 units of 4/4 um.} 1020 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=NL
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 570 60 570 {lab=G}
C {lab_pin.sym} 60 570 0 1 {name=l25 sig_type=std_logic lab=G}
N 20 630 60 630 {lab=VSS}
C {lab_pin.sym} 60 630 0 1 {name=l26 sig_type=std_logic lab=VSS}
N -20 600 -60 600 {lab=NB}
C {lab_pin.sym} -60 600 0 0 {name=l27 sig_type=std_logic lab=NB}
N 20 600 40 600 {lab=VSS}
C {lab_pin.sym} 40 600 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {NL 1 unit, 5 uA through RS. Kept small because the replica
takes PR - NL, so its error counts a third; L 4 um for matching.} 120 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=RS
w=0.5u
l=90u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 900 570 900 540 {lab=A}
C {lab_pin.sym} 900 540 0 0 {name=l29 sig_type=std_logic lab=A}
N 900 630 900 660 {lab=G}
C {lab_pin.sym} 900 660 0 0 {name=l30 sig_type=std_logic lab=G}
T {RS 47 kohm: A sits 0.23 V above G, the drain room
that MC3 needs at ff_hot.} 1020 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=CS
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
N 0 770 0 740 {lab=A}
C {lab_pin.sym} 0 740 0 0 {name=l31 sig_type=std_logic lab=A}
N 0 830 0 860 {lab=G}
C {lab_pin.sym} 0 860 0 0 {name=l32 sig_type=std_logic lab=G}
T {CS 1 pF across RS, so G adds no pole to the replica loop.} 120 760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 800 0 0 {name=CA
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X}
N 900 770 900 740 {lab=A}
C {lab_pin.sym} 900 740 0 0 {name=l33 sig_type=std_logic lab=A}
N 900 830 900 860 {lab=VSS}
C {lab_pin.sym} 900 860 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {CA 1 pF: dominant pole of the replica loop, gm3/CA about 70 MHz.
It also holds G against M1's Cgs under the array's kicks. At 2.4 pF
CS and CA would filter a step at the pin, so that a pin step no longer
shows how the follower loop settles.} 1020 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MC3
l=0.5u
w=96u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 970 60 970 {lab=A}
C {lab_pin.sym} 60 970 0 1 {name=l35 sig_type=std_logic lab=A}
N 20 1030 60 1030 {lab=D3}
C {lab_pin.sym} 60 1030 0 1 {name=l36 sig_type=std_logic lab=D3}
N -20 1000 -60 1000 {lab=VC}
C {lab_pin.sym} -60 1000 0 0 {name=l37 sig_type=std_logic lab=VC}
N 20 1000 40 1000 {lab=VSS}
C {lab_pin.sym} 40 1000 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {MC3 replica cascode, 3 units of MC.} 120 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1000 0 0 {name=M3
l=1u
w=24u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 970 960 970 {lab=D3}
C {lab_pin.sym} 960 970 0 1 {name=l39 sig_type=std_logic lab=D3}
N 920 1030 960 1030 {lab=VIN}
C {lab_pin.sym} 960 1030 0 1 {name=l40 sig_type=std_logic lab=VIN}
N 880 1000 840 1000 {lab=G}
C {lab_pin.sym} 840 1000 0 0 {name=l41 sig_type=std_logic lab=G}
N 920 1000 940 1000 {lab=VSS}
C {lab_pin.sym} 940 1000 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {M3 replica, 3 units of 8/1 um at 15 uA, source on the pin.
Both cascodes hold its Vds equal to M1's, so DIBL cancels.} 1020 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MD
l=0.5u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 1170 60 1170 {lab=VC}
C {lab_pin.sym} 60 1170 0 1 {name=l43 sig_type=std_logic lab=VC}
N 20 1230 60 1230 {lab=E}
C {lab_pin.sym} 60 1230 0 1 {name=l44 sig_type=std_logic lab=E}
N -20 1200 -60 1200 {lab=VC}
C {lab_pin.sym} -60 1200 0 0 {name=l45 sig_type=std_logic lab=VC}
N 20 1200 40 1200 {lab=VSS}
C {lab_pin.sym} 40 1200 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {MD 8/0.5 um at 20 uA, 16x the density of MC: D1 and D3 sit
0.13 V (cold) to 0.20 V (hot) above the pin. The shift is PTAT
like M1's Vdsat, which leaves MC its Vds at ss_cold on VRT.} 120 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1200 0 0 {name=RE
w=0.5u
l=1u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 900 1170 900 1140 {lab=E}
C {lab_pin.sym} 900 1140 0 0 {name=l47 sig_type=std_logic lab=E}
N 900 1230 900 1260 {lab=VIN}
C {lab_pin.sym} 900 1260 0 0 {name=l48 sig_type=std_logic lab=VIN}
T {RE 0.5 kohm: 10 mV more Vds for M1 and M3 at 125 C.} 1020 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MC
l=0.5u
w=256u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 20 1370 60 1370 {lab=X}
C {lab_pin.sym} 60 1370 0 1 {name=l49 sig_type=std_logic lab=X}
N 20 1430 60 1430 {lab=D1}
C {lab_pin.sym} 60 1430 0 1 {name=l50 sig_type=std_logic lab=D1}
N -20 1400 -60 1400 {lab=VC}
C {lab_pin.sym} -60 1400 0 0 {name=l51 sig_type=std_logic lab=VC}
N 20 1400 40 1400 {lab=VSS}
C {lab_pin.sym} 40 1400 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {MC cascode 8 x 32/0.5 um at 40 uA, weak inversion for a low
Vdsat: X moves with VDD and MS, D1 does not.} 120 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1400 0 0 {name=M1
l=1u
w=64u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 920 1370 960 1370 {lab=D1}
C {lab_pin.sym} 960 1370 0 1 {name=l53 sig_type=std_logic lab=D1}
N 920 1430 960 1430 {lab=VOUT}
C {lab_pin.sym} 960 1430 0 1 {name=l54 sig_type=std_logic lab=VOUT}
N 880 1400 840 1400 {lab=G}
C {lab_pin.sym} 840 1400 0 0 {name=l55 sig_type=std_logic lab=G}
N 920 1400 940 1400 {lab=VSS}
C {lab_pin.sym} 940 1400 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {M1 follower 8 x 8/1 um at 40 uA, 8/3 of M3.} 1020 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MS
l=0.13u
w=320u
ng=64
m=1
model=sg13_lv_pmos
spiceprefix=X
}
N 20 1570 60 1570 {lab=VDD}
C {lab_pin.sym} 60 1570 0 1 {name=l57 sig_type=std_logic lab=VDD}
N 20 1630 60 1630 {lab=VOUT}
C {lab_pin.sym} 60 1630 0 1 {name=l58 sig_type=std_logic lab=VOUT}
N -20 1600 -60 1600 {lab=X}
C {lab_pin.sym} -60 1600 0 0 {name=l59 sig_type=std_logic lab=X}
N 20 1600 40 1600 {lab=VDD}
C {lab_pin.sym} 40 1600 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {MS shunt pull-up 320/0.13 um, 0.84 mA on VRT, 0.22 mA on VRB
(tt, mean array load). Vsg at most 0.56 V at ss_cold (MC keeps its Vds)
and at least 0.22 V at ff_hot (PX keeps its Vsd).} 120 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 1600 0 0 {name=RD
w=1u
l=1.0u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 900 1570 900 1540 {lab=VOUT}
C {lab_pin.sym} 900 1540 0 0 {name=l61 sig_type=std_logic lab=VOUT}
N 900 1630 900 1660 {lab=VSS}
C {lab_pin.sym} 900 1660 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {RD 0.33 kohm pull-down: 0.3 mA at VRB, so MS keeps about 0.2 mA
there beside M1's 40 uA and the array's 52 uA. VRB's loop gain follows
gm(MS), so this current sets its crossover (21 MHz at ss_hot).
A resistor, because no MOS sink is saturated at Vds = 0.10 V and 125 C
(Vdsat at least 0.15 V).} 1020 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RZ
w=0.5u
l=6.6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 0 1770 0 1740 {lab=X}
C {lab_pin.sym} 0 1740 0 0 {name=l63 sig_type=std_logic lab=X}
N 0 1830 0 1860 {lab=Z}
C {lab_pin.sym} 0 1860 0 0 {name=l64 sig_type=std_logic lab=Z}
T {RZ 3.5 kohm with CZ: X's impedance around the loop's crossover.
Loop gain there is gm1 RZ gm(MS), low enough that X's own pole
stays above it; phase margin at least 47 degrees (VRT, ss_cold).} 120 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1800 0 0 {name=CZ
model=cap_cmim
w=52u
l=52u
m=1
spiceprefix=X}
N 900 1770 900 1740 {lab=Z}
C {lab_pin.sym} 900 1740 0 0 {name=l65 sig_type=std_logic lab=Z}
N 900 1830 900 1860 {lab=VDD}
C {lab_pin.sym} 900 1860 0 0 {name=l66 sig_type=std_logic lab=VDD}
T {CZ 4 pF to VDD, MS's source, so X's DC level is untouched.
Its zero (RZ CZ = 14 ns) sets the tail after a change of the mean
load, so keep it near half of VRB's crossover, the lowest one.} 1020 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2000 0 0 {name=CD
model=cap_cmim
w=50u
l=50u
m=16
spiceprefix=X}
N 0 1970 0 1940 {lab=VOUT}
C {lab_pin.sym} 0 1940 0 0 {name=l67 sig_type=std_logic lab=VOUT}
N 0 2030 0 2060 {lab=VSS}
C {lab_pin.sym} 0 2060 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {CD decap 60 pF (16 x 50x50 um): supplies each precharge's charge,
about 25 fC for a 0.4 mV step; the loop restores the mean.} 120 1960 0 0 0.2 0.2 {}
