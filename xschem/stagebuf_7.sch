v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {stagebuf_7: stage buffer, stage 7} -900 -620 0 0 0.4 0.4 {}
T {QS is the output phase (H0 or H2, a whole period), QP the one-quarter precharge (Q2 or Q0) and QL
the latch phase (Q1 or Q3). The cell is stagebuf with the bit latch clocked by QL and its complement,
the PH and PL forks 2x for the wider precharge switches, a shorter eq delay, and SNB's pre-driver and
driver 2.65x for the output switch's dummies. See stagebuf for the forks.
Bench: benches/blocks/timing_phases.sp.} -900 -560 0 0 0.2 0.2 {}
C {ipin.sym} -900 -300 0 0 {name=p1 lab=QS_A}
C {ipin.sym} -900 -270 0 0 {name=p2 lab=QP_A}
C {ipin.sym} -900 -240 0 0 {name=p3 lab=QL_A}
C {ipin.sym} -900 -210 0 0 {name=p4 lab=QS_B}
C {ipin.sym} -900 -180 0 0 {name=p5 lab=QP_B}
C {ipin.sym} -900 -150 0 0 {name=p6 lab=QL_B}
C {ipin.sym} -900 -120 0 0 {name=p7 lab=D}
C {opin.sym} -900 -90 0 0 {name=p8 lab=SN_A}
C {opin.sym} -900 -60 0 0 {name=p9 lab=SNB_A}
C {opin.sym} -900 -30 0 0 {name=p10 lab=PH_A}
C {opin.sym} -900 0 0 0 {name=p11 lab=PHB_A}
C {opin.sym} -900 30 0 0 {name=p12 lab=PL_A}
C {opin.sym} -900 60 0 0 {name=p13 lab=PLB_A}
C {opin.sym} -900 90 0 0 {name=p14 lab=EQ_A}
C {opin.sym} -900 120 0 0 {name=p15 lab=EQB_A}
C {opin.sym} -900 150 0 0 {name=p16 lab=SN_B}
C {opin.sym} -900 180 0 0 {name=p17 lab=SNB_B}
C {opin.sym} -900 210 0 0 {name=p18 lab=PH_B}
C {opin.sym} -900 240 0 0 {name=p19 lab=PHB_B}
C {opin.sym} -900 270 0 0 {name=p20 lab=PL_B}
C {opin.sym} -900 300 0 0 {name=p21 lab=PLB_B}
C {opin.sym} -900 330 0 0 {name=p22 lab=EQ_B}
C {opin.sym} -900 360 0 0 {name=p23 lab=EQB_B}
C {iopin.sym} -900 390 0 0 {name=p24 lab=VDD}
C {iopin.sym} -900 420 0 0 {name=p25 lab=VSS}
T {Path A} -60 -200 0 0 0.4 0.4 {}
T {SN fork} -60 -120 0 0 0.3 0.3 {}
C {gate_inv.sym} 0 0 0 0 {name=xsAa wn=1.4u wp=2.8u l=0.13u}
C {lab_pin.sym} -60 0 0 0 {name=lA1a sig_type=std_logic lab=QS_A}
C {lab_pin.sym} 60 0 0 1 {name=lA1y sig_type=std_logic lab=sAa}
C {lab_pin.sym} 0 -40 0 1 {name=lA1p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 40 0 1 {name=lA1n sig_type=std_logic lab=VSS}
T {input, fan-out about 3} -60 70 0 0 0.15 0.15 {}
C {gate_tg.sym} 400 0 0 0 {name=xsAt wn=0.8u wp=2u l=0.13u}
C {lab_pin.sym} 340 0 0 0 {name=lA2a sig_type=std_logic lab=sAa}
C {lab_pin.sym} 460 0 0 1 {name=lA2y sig_type=std_logic lab=sAt}
C {lab_pin.sym} 380 -50 0 0 {name=lA2e sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 50 0 0 {name=lA2f sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -50 0 1 {name=lA2p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 50 0 1 {name=lA2n sig_type=std_logic lab=VSS}
T {always on: its RC stands for sAb's delay,
so SN and SNB cross together; P 2.5x N
so both edges pass alike} 340 70 0 0 0.15 0.15 {}
C {gate_inv.sym} 800 0 0 0 {name=xSN_A wn=1.6u wp=3.2u l=0.13u}
C {lab_pin.sym} 740 0 0 0 {name=lA3a sig_type=std_logic lab=sAt}
C {lab_pin.sym} 860 0 0 1 {name=lA3y sig_type=std_logic lab=SN_A}
C {lab_pin.sym} 800 -40 0 1 {name=lA3p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 40 0 1 {name=lA3n sig_type=std_logic lab=VSS}
T {SN driver (NMOS gates)} 740 70 0 0 0.15 0.15 {}
C {gate_inv.sym} 1200 0 0 0 {name=xsAb wn=2.12u wp=4.24u l=0.13u}
C {lab_pin.sym} 1140 0 0 0 {name=lA4a sig_type=std_logic lab=sAa}
C {lab_pin.sym} 1260 0 0 1 {name=lA4y sig_type=std_logic lab=sAb}
C {lab_pin.sym} 1200 -40 0 1 {name=lA4p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 40 0 1 {name=lA4n sig_type=std_logic lab=VSS}
T {SNB pre-driver, 2.65x: SNB also
carries the output switch's dummies} 1140 70 0 0 0.15 0.15 {}
C {gate_inv.sym} 1600 0 0 0 {name=xSNB_A wn=3.445u wp=6.89u l=0.13u}
C {lab_pin.sym} 1540 0 0 0 {name=lA5a sig_type=std_logic lab=sAb}
C {lab_pin.sym} 1660 0 0 1 {name=lA5y sig_type=std_logic lab=SNB_A}
C {lab_pin.sym} 1600 -40 0 1 {name=lA5p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 40 0 1 {name=lA5n sig_type=std_logic lab=VSS}
T {SNB driver, 2.65x (20.7 fF)} 1540 70 0 0 0.15 0.15 {}
T {Bit latch and eq delay} -460 180 0 0 0.3 0.3 {}
C {gate_inv.sym} -400 300 0 0 {name=xqlbA wn=12.3u wp=17.6u l=0.13u}
C {lab_pin.sym} -460 300 0 0 {name=lA0a sig_type=std_logic lab=QL_A}
C {lab_pin.sym} -340 300 0 1 {name=lA0y sig_type=std_logic lab=qlbA}
C {lab_pin.sym} -400 260 0 1 {name=lA0p sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 340 0 1 {name=lA0n sig_type=std_logic lab=VSS}
T {latch phase complement: as much gate
as the two QP NANDs, so Q1, Q3 carry
the load of Q0, Q2 (equal gaps)} -460 370 0 0 0.15 0.15 {}
C {gate_cinv.sym} 0 300 0 0 {name=xnbA wn=1u wp=2u l=0.13u}
C {lab_pin.sym} -60 300 0 0 {name=lA6a sig_type=std_logic lab=D}
C {lab_pin.sym} -20 260 0 0 {name=lA6e sig_type=std_logic lab=QL_A}
C {lab_pin.sym} -20 340 0 0 {name=lA6f sig_type=std_logic lab=qlbA}
C {lab_pin.sym} 60 300 0 1 {name=lA6y sig_type=std_logic lab=nbA}
C {lab_pin.sym} 10 260 0 1 {name=lA6p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10 340 0 1 {name=lA6n sig_type=std_logic lab=VSS}
T {bit latch, 2x: open while QL is high,
dynamic while closed} -60 370 0 0 0.15 0.15 {}
C {gate_inv.sym} 400 300 0 0 {name=xbitA wn=1u wp=2u l=0.13u}
C {lab_pin.sym} 340 300 0 0 {name=lA7a sig_type=std_logic lab=nbA}
C {lab_pin.sym} 460 300 0 1 {name=lA7y sig_type=std_logic lab=bitA}
C {lab_pin.sym} 400 260 0 1 {name=lA7p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 340 0 1 {name=lA7n sig_type=std_logic lab=VSS}
T {bit, 2x; still while QP is high} 340 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MKA
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 300 0 0 {name=lA8g sig_type=std_logic lab=bitA}
C {lab_pin.sym} 820 270 0 1 {name=lA8d sig_type=std_logic lab=nbA}
C {lab_pin.sym} 820 330 0 1 {name=lA8s sig_type=std_logic lab=VSS}
N 820 300 850 300 {lab=VSS}
C {lab_pin.sym} 850 300 0 1 {name=lA8b sig_type=std_logic lab=VSS}
T {half keeper: nb low statically,
so bit = 1 at DC when closed} 740 370 0 0 0.15 0.15 {}
C {gate_inv.sym} 1200 300 0 0 {name=xqnA wn=0.6u wp=1.2u l=0.13u}
C {lab_pin.sym} 1140 300 0 0 {name=lA9a sig_type=std_logic lab=QP_A}
C {lab_pin.sym} 1260 300 0 1 {name=lA9y sig_type=std_logic lab=qnA}
C {lab_pin.sym} 1200 260 0 1 {name=lA9p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 340 0 1 {name=lA9n sig_type=std_logic lab=VSS}
T {eq delay input: small,
QP carries it} 1140 370 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=RA
w=0.5e-6
l=2.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 270 0 1 {name=lA10a sig_type=std_logic lab=qnA}
C {lab_pin.sym} 1500 330 0 1 {name=lA10b sig_type=std_logic lab=qrA}
T {about 1.3 kohm: a shorter eq
leaves the one precharge
quarter 1.14 ns at ss} 1440 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=MCA
l=1.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1680 300 0 0 {name=lA11g sig_type=std_logic lab=qrA}
C {lab_pin.sym} 1720 270 0 1 {name=lA11d sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 330 0 1 {name=lA11s sig_type=std_logic lab=VSS}
N 1720 300 1750 300 {lab=VSS}
C {lab_pin.sym} 1750 300 0 1 {name=lA11b sig_type=std_logic lab=VSS}
T {MOS capacitor: 40 fF
with the next gate} 1640 370 0 0 0.15 0.15 {}
C {gate_inv.sym} 2000 300 0 0 {name=xqdA wn=0.5u wp=1u l=0.13u}
C {lab_pin.sym} 1940 300 0 0 {name=lA12a sig_type=std_logic lab=qrA}
C {lab_pin.sym} 2060 300 0 1 {name=lA12y sig_type=std_logic lab=qdA}
C {lab_pin.sym} 2000 260 0 1 {name=lA12p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 340 0 1 {name=lA12n sig_type=std_logic lab=VSS}
T {qd = QP delayed by t_eq} 1940 370 0 0 0.15 0.15 {}
C {gate_inv.sym} 2400 300 0 0 {name=xqdbA wn=1.5u wp=3u l=0.13u}
C {lab_pin.sym} 2340 300 0 0 {name=lA13a sig_type=std_logic lab=qdA}
C {lab_pin.sym} 2460 300 0 1 {name=lA13y sig_type=std_logic lab=qdbA}
C {lab_pin.sym} 2400 260 0 1 {name=lA13p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 340 0 1 {name=lA13n sig_type=std_logic lab=VSS}
T {qdb: into the EQ NAND and
both precharge enables} 2340 370 0 0 0.15 0.15 {}
T {EQ fork} -60 480 0 0 0.3 0.3 {}
C {gate_nand2.sym} 0 600 0 0 {name=xeAa wn=1.372u wp=1.96u l=0.13u}
C {lab_pin.sym} -60 580 0 0 {name=lA14a sig_type=std_logic lab=QP_A}
C {lab_pin.sym} -60 620 0 0 {name=lA14b sig_type=std_logic lab=qdbA}
C {lab_pin.sym} 60 600 0 1 {name=lA14y sig_type=std_logic lab=eAa}
C {lab_pin.sym} 0 560 0 1 {name=lA14p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 640 0 1 {name=lA14n sig_type=std_logic lab=VSS}
T {EQ = QP.not qd, the first t_eq of QP.
Fork 0.7x the SN fork, so EQ rises after
the last stage's OUT has fallen} -60 670 0 0 0.15 0.15 {}
C {gate_tg.sym} 400 600 0 0 {name=xeAt wn=0.56u wp=1.4u l=0.13u}
C {lab_pin.sym} 340 600 0 0 {name=lA15a sig_type=std_logic lab=eAa}
C {lab_pin.sym} 460 600 0 1 {name=lA15y sig_type=std_logic lab=eAt}
C {lab_pin.sym} 380 550 0 0 {name=lA15e sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 650 0 0 {name=lA15f sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 550 0 1 {name=lA15p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 650 0 1 {name=lA15n sig_type=std_logic lab=VSS}
T {delay TG, as in the SN fork} 340 670 0 0 0.15 0.15 {}
C {gate_inv.sym} 800 600 0 0 {name=xEQ_A wn=1.12u wp=2.24u l=0.13u}
C {lab_pin.sym} 740 600 0 0 {name=lA16a sig_type=std_logic lab=eAt}
C {lab_pin.sym} 860 600 0 1 {name=lA16y sig_type=std_logic lab=EQ_A}
C {lab_pin.sym} 800 560 0 1 {name=lA16p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 640 0 1 {name=lA16n sig_type=std_logic lab=VSS}
T {EQ driver} 740 670 0 0 0.15 0.15 {}
C {gate_inv.sym} 1200 600 0 0 {name=xeAb wn=0.56u wp=1.12u l=0.13u}
C {lab_pin.sym} 1140 600 0 0 {name=lA17a sig_type=std_logic lab=eAa}
C {lab_pin.sym} 1260 600 0 1 {name=lA17y sig_type=std_logic lab=eAb}
C {lab_pin.sym} 1200 560 0 1 {name=lA17p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 640 0 1 {name=lA17n sig_type=std_logic lab=VSS}
T {EQB pre-driver} 1140 670 0 0 0.15 0.15 {}
C {gate_inv.sym} 1600 600 0 0 {name=xEQB_A wn=0.91u wp=1.82u l=0.13u}
C {lab_pin.sym} 1540 600 0 0 {name=lA18a sig_type=std_logic lab=eAb}
C {lab_pin.sym} 1660 600 0 1 {name=lA18y sig_type=std_logic lab=EQB_A}
C {lab_pin.sym} 1600 560 0 1 {name=lA18p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 640 0 1 {name=lA18n sig_type=std_logic lab=VSS}
T {EQB driver} 1540 670 0 0 0.15 0.15 {}
T {PH fork} -60 780 0 0 0.3 0.3 {}
C {gate_nor2.sym} 0 900 0 0 {name=xhenA wna=0.7u wnb=0.7u wp=2.8u l=0.13u}
C {lab_pin.sym} -60 880 0 0 {name=lA19a sig_type=std_logic lab=qdbA}
C {lab_pin.sym} -60 920 0 0 {name=lA19b sig_type=std_logic lab=nbA}
C {lab_pin.sym} 60 900 0 1 {name=lA19y sig_type=std_logic lab=henA}
C {lab_pin.sym} 0 860 0 1 {name=lA19p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 940 0 1 {name=lA19n sig_type=std_logic lab=VSS}
T {henA = qd.bit: PH waits one gate
after EQ ends (gap at least 50 ps)} -60 970 0 0 0.15 0.15 {}
C {gate_nand2.sym} 400 900 0 0 {name=xhAa wn=6.16u wp=8.8u l=0.13u}
C {lab_pin.sym} 340 880 0 0 {name=lA20a sig_type=std_logic lab=QP_A}
C {lab_pin.sym} 340 920 0 0 {name=lA20b sig_type=std_logic lab=henA}
C {lab_pin.sym} 460 900 0 1 {name=lA20y sig_type=std_logic lab=hAa}
C {lab_pin.sym} 400 860 0 1 {name=lA20p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 940 0 1 {name=lA20n sig_type=std_logic lab=VSS}
T {input NAND: QP alone ends the precharge.
Fork 2x for the precharge switches
(the bench loads 18 um)} 340 970 0 0 0.15 0.15 {}
C {gate_tg.sym} 800 900 0 0 {name=xhAt wn=3u wp=7.6u l=0.13u}
C {lab_pin.sym} 740 900 0 0 {name=lA21a sig_type=std_logic lab=hAa}
C {lab_pin.sym} 860 900 0 1 {name=lA21y sig_type=std_logic lab=hAt}
C {lab_pin.sym} 780 850 0 0 {name=lA21e sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 950 0 0 {name=lA21f sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 850 0 1 {name=lA21p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 950 0 1 {name=lA21n sig_type=std_logic lab=VSS}
T {delay TG} 740 970 0 0 0.15 0.15 {}
C {gate_inv.sym} 1200 900 0 0 {name=xPH_A wn=8.8u wp=17.6u l=0.13u}
C {lab_pin.sym} 1140 900 0 0 {name=lA22a sig_type=std_logic lab=hAt}
C {lab_pin.sym} 1260 900 0 1 {name=lA22y sig_type=std_logic lab=PH_A}
C {lab_pin.sym} 1200 860 0 1 {name=lA22p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 940 0 1 {name=lA22n sig_type=std_logic lab=VSS}
T {PH driver} 1140 970 0 0 0.15 0.15 {}
C {gate_inv.sym} 1600 900 0 0 {name=xhAb wn=3u wp=6u l=0.13u}
C {lab_pin.sym} 1540 900 0 0 {name=lA23a sig_type=std_logic lab=hAa}
C {lab_pin.sym} 1660 900 0 1 {name=lA23y sig_type=std_logic lab=hAb}
C {lab_pin.sym} 1600 860 0 1 {name=lA23p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 940 0 1 {name=lA23n sig_type=std_logic lab=VSS}
T {PHB pre-driver} 1540 970 0 0 0.15 0.15 {}
C {gate_inv.sym} 2000 900 0 0 {name=xPHB_A wn=5.8u wp=11.6u l=0.13u}
C {lab_pin.sym} 1940 900 0 0 {name=lA24a sig_type=std_logic lab=hAb}
C {lab_pin.sym} 2060 900 0 1 {name=lA24y sig_type=std_logic lab=PHB_A}
C {lab_pin.sym} 2000 860 0 1 {name=lA24p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 940 0 1 {name=lA24n sig_type=std_logic lab=VSS}
T {PHB driver} 1940 970 0 0 0.15 0.15 {}
T {PL fork} -60 1080 0 0 0.3 0.3 {}
C {gate_nor2.sym} 0 1200 0 0 {name=xlenA wna=0.7u wnb=0.7u wp=2.8u l=0.13u}
C {lab_pin.sym} -60 1180 0 0 {name=lA25a sig_type=std_logic lab=qdbA}
C {lab_pin.sym} -60 1220 0 0 {name=lA25b sig_type=std_logic lab=bitA}
C {lab_pin.sym} 60 1200 0 1 {name=lA25y sig_type=std_logic lab=lenA}
C {lab_pin.sym} 0 1160 0 1 {name=lA25p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1240 0 1 {name=lA25n sig_type=std_logic lab=VSS}
T {lenA = qd.not bit, as henA} -60 1270 0 0 0.15 0.15 {}
C {gate_nand2.sym} 400 1200 0 0 {name=xlAa wn=6.16u wp=8.8u l=0.13u}
C {lab_pin.sym} 340 1180 0 0 {name=lA26a sig_type=std_logic lab=QP_A}
C {lab_pin.sym} 340 1220 0 0 {name=lA26b sig_type=std_logic lab=lenA}
C {lab_pin.sym} 460 1200 0 1 {name=lA26y sig_type=std_logic lab=lAa}
C {lab_pin.sym} 400 1160 0 1 {name=lA26p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1240 0 1 {name=lA26n sig_type=std_logic lab=VSS}
T {input NAND, as in the PH fork} 340 1270 0 0 0.15 0.15 {}
C {gate_tg.sym} 800 1200 0 0 {name=xlAt wn=3u wp=7.6u l=0.13u}
C {lab_pin.sym} 740 1200 0 0 {name=lA27a sig_type=std_logic lab=lAa}
C {lab_pin.sym} 860 1200 0 1 {name=lA27y sig_type=std_logic lab=lAt}
C {lab_pin.sym} 780 1150 0 0 {name=lA27e sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 1250 0 0 {name=lA27f sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 1150 0 1 {name=lA27p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1250 0 1 {name=lA27n sig_type=std_logic lab=VSS}
T {delay TG} 740 1270 0 0 0.15 0.15 {}
C {gate_inv.sym} 1200 1200 0 0 {name=xPL_A wn=8.8u wp=17.6u l=0.13u}
C {lab_pin.sym} 1140 1200 0 0 {name=lA28a sig_type=std_logic lab=lAt}
C {lab_pin.sym} 1260 1200 0 1 {name=lA28y sig_type=std_logic lab=PL_A}
C {lab_pin.sym} 1200 1160 0 1 {name=lA28p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 1240 0 1 {name=lA28n sig_type=std_logic lab=VSS}
T {PL driver} 1140 1270 0 0 0.15 0.15 {}
C {gate_inv.sym} 1600 1200 0 0 {name=xlAb wn=3u wp=6u l=0.13u}
C {lab_pin.sym} 1540 1200 0 0 {name=lA29a sig_type=std_logic lab=lAa}
C {lab_pin.sym} 1660 1200 0 1 {name=lA29y sig_type=std_logic lab=lAb}
C {lab_pin.sym} 1600 1160 0 1 {name=lA29p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 1240 0 1 {name=lA29n sig_type=std_logic lab=VSS}
T {PLB pre-driver} 1540 1270 0 0 0.15 0.15 {}
C {gate_inv.sym} 2000 1200 0 0 {name=xPLB_A wn=5.8u wp=11.6u l=0.13u}
C {lab_pin.sym} 1940 1200 0 0 {name=lA30a sig_type=std_logic lab=lAb}
C {lab_pin.sym} 2060 1200 0 1 {name=lA30y sig_type=std_logic lab=PLB_A}
C {lab_pin.sym} 2000 1160 0 1 {name=lA30p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 1240 0 1 {name=lA30n sig_type=std_logic lab=VSS}
T {PLB driver} 1940 1270 0 0 0.15 0.15 {}
T {Path B: as path A, on QS_B, QP_B and QL_B} -60 1600 0 0 0.4 0.4 {}
T {SN fork} -60 1680 0 0 0.3 0.3 {}
C {gate_inv.sym} 0 1800 0 0 {name=xsBa wn=1.4u wp=2.8u l=0.13u}
C {lab_pin.sym} -60 1800 0 0 {name=lB1a sig_type=std_logic lab=QS_B}
C {lab_pin.sym} 60 1800 0 1 {name=lB1y sig_type=std_logic lab=sBa}
C {lab_pin.sym} 0 1760 0 1 {name=lB1p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1840 0 1 {name=lB1n sig_type=std_logic lab=VSS}
C {gate_tg.sym} 400 1800 0 0 {name=xsBt wn=0.8u wp=2u l=0.13u}
C {lab_pin.sym} 340 1800 0 0 {name=lB2a sig_type=std_logic lab=sBa}
C {lab_pin.sym} 460 1800 0 1 {name=lB2y sig_type=std_logic lab=sBt}
C {lab_pin.sym} 380 1750 0 0 {name=lB2e sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1850 0 0 {name=lB2f sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1750 0 1 {name=lB2p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1850 0 1 {name=lB2n sig_type=std_logic lab=VSS}
C {gate_inv.sym} 800 1800 0 0 {name=xSN_B wn=1.6u wp=3.2u l=0.13u}
C {lab_pin.sym} 740 1800 0 0 {name=lB3a sig_type=std_logic lab=sBt}
C {lab_pin.sym} 860 1800 0 1 {name=lB3y sig_type=std_logic lab=SN_B}
C {lab_pin.sym} 800 1760 0 1 {name=lB3p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1840 0 1 {name=lB3n sig_type=std_logic lab=VSS}
C {gate_inv.sym} 1200 1800 0 0 {name=xsBb wn=2.12u wp=4.24u l=0.13u}
C {lab_pin.sym} 1140 1800 0 0 {name=lB4a sig_type=std_logic lab=sBa}
C {lab_pin.sym} 1260 1800 0 1 {name=lB4y sig_type=std_logic lab=sBb}
C {lab_pin.sym} 1200 1760 0 1 {name=lB4p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 1840 0 1 {name=lB4n sig_type=std_logic lab=VSS}
C {gate_inv.sym} 1600 1800 0 0 {name=xSNB_B wn=3.445u wp=6.89u l=0.13u}
C {lab_pin.sym} 1540 1800 0 0 {name=lB5a sig_type=std_logic lab=sBb}
C {lab_pin.sym} 1660 1800 0 1 {name=lB5y sig_type=std_logic lab=SNB_B}
C {lab_pin.sym} 1600 1760 0 1 {name=lB5p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 1840 0 1 {name=lB5n sig_type=std_logic lab=VSS}
T {Bit latch and eq delay} -460 1980 0 0 0.3 0.3 {}
C {gate_inv.sym} -400 2100 0 0 {name=xqlbB wn=12.3u wp=17.6u l=0.13u}
C {lab_pin.sym} -460 2100 0 0 {name=lB0a sig_type=std_logic lab=QL_B}
C {lab_pin.sym} -340 2100 0 1 {name=lB0y sig_type=std_logic lab=qlbB}
C {lab_pin.sym} -400 2060 0 1 {name=lB0p sig_type=std_logic lab=VDD}
C {lab_pin.sym} -400 2140 0 1 {name=lB0n sig_type=std_logic lab=VSS}
C {gate_cinv.sym} 0 2100 0 0 {name=xnbB wn=1u wp=2u l=0.13u}
C {lab_pin.sym} -60 2100 0 0 {name=lB6a sig_type=std_logic lab=D}
C {lab_pin.sym} -20 2060 0 0 {name=lB6e sig_type=std_logic lab=QL_B}
C {lab_pin.sym} -20 2140 0 0 {name=lB6f sig_type=std_logic lab=qlbB}
C {lab_pin.sym} 60 2100 0 1 {name=lB6y sig_type=std_logic lab=nbB}
C {lab_pin.sym} 10 2060 0 1 {name=lB6p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10 2140 0 1 {name=lB6n sig_type=std_logic lab=VSS}
C {gate_inv.sym} 400 2100 0 0 {name=xbitB wn=1u wp=2u l=0.13u}
C {lab_pin.sym} 340 2100 0 0 {name=lB7a sig_type=std_logic lab=nbB}
C {lab_pin.sym} 460 2100 0 1 {name=lB7y sig_type=std_logic lab=bitB}
C {lab_pin.sym} 400 2060 0 1 {name=lB7p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 2140 0 1 {name=lB7n sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MKB
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 2100 0 0 {name=lB8g sig_type=std_logic lab=bitB}
C {lab_pin.sym} 820 2070 0 1 {name=lB8d sig_type=std_logic lab=nbB}
C {lab_pin.sym} 820 2130 0 1 {name=lB8s sig_type=std_logic lab=VSS}
N 820 2100 850 2100 {lab=VSS}
C {lab_pin.sym} 850 2100 0 1 {name=lB8b sig_type=std_logic lab=VSS}
C {gate_inv.sym} 1200 2100 0 0 {name=xqnB wn=0.6u wp=1.2u l=0.13u}
C {lab_pin.sym} 1140 2100 0 0 {name=lB9a sig_type=std_logic lab=QP_B}
C {lab_pin.sym} 1260 2100 0 1 {name=lB9y sig_type=std_logic lab=qnB}
C {lab_pin.sym} 1200 2060 0 1 {name=lB9p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 2140 0 1 {name=lB9n sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1500 2100 0 0 {name=RB
w=0.5e-6
l=2.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 2070 0 1 {name=lB10a sig_type=std_logic lab=qnB}
C {lab_pin.sym} 1500 2130 0 1 {name=lB10b sig_type=std_logic lab=qrB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2100 0 0 {name=MCB
l=1.5u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1680 2100 0 0 {name=lB11g sig_type=std_logic lab=qrB}
C {lab_pin.sym} 1720 2070 0 1 {name=lB11d sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 2130 0 1 {name=lB11s sig_type=std_logic lab=VSS}
N 1720 2100 1750 2100 {lab=VSS}
C {lab_pin.sym} 1750 2100 0 1 {name=lB11b sig_type=std_logic lab=VSS}
C {gate_inv.sym} 2000 2100 0 0 {name=xqdB wn=0.5u wp=1u l=0.13u}
C {lab_pin.sym} 1940 2100 0 0 {name=lB12a sig_type=std_logic lab=qrB}
C {lab_pin.sym} 2060 2100 0 1 {name=lB12y sig_type=std_logic lab=qdB}
C {lab_pin.sym} 2000 2060 0 1 {name=lB12p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 2140 0 1 {name=lB12n sig_type=std_logic lab=VSS}
C {gate_inv.sym} 2400 2100 0 0 {name=xqdbB wn=1.5u wp=3u l=0.13u}
C {lab_pin.sym} 2340 2100 0 0 {name=lB13a sig_type=std_logic lab=qdB}
C {lab_pin.sym} 2460 2100 0 1 {name=lB13y sig_type=std_logic lab=qdbB}
C {lab_pin.sym} 2400 2060 0 1 {name=lB13p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 2140 0 1 {name=lB13n sig_type=std_logic lab=VSS}
T {EQ fork} -60 2280 0 0 0.3 0.3 {}
C {gate_nand2.sym} 0 2400 0 0 {name=xeBa wn=1.372u wp=1.96u l=0.13u}
C {lab_pin.sym} -60 2380 0 0 {name=lB14a sig_type=std_logic lab=QP_B}
C {lab_pin.sym} -60 2420 0 0 {name=lB14b sig_type=std_logic lab=qdbB}
C {lab_pin.sym} 60 2400 0 1 {name=lB14y sig_type=std_logic lab=eBa}
C {lab_pin.sym} 0 2360 0 1 {name=lB14p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 2440 0 1 {name=lB14n sig_type=std_logic lab=VSS}
C {gate_tg.sym} 400 2400 0 0 {name=xeBt wn=0.56u wp=1.4u l=0.13u}
C {lab_pin.sym} 340 2400 0 0 {name=lB15a sig_type=std_logic lab=eBa}
C {lab_pin.sym} 460 2400 0 1 {name=lB15y sig_type=std_logic lab=eBt}
C {lab_pin.sym} 380 2350 0 0 {name=lB15e sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 2450 0 0 {name=lB15f sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 2350 0 1 {name=lB15p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 2450 0 1 {name=lB15n sig_type=std_logic lab=VSS}
C {gate_inv.sym} 800 2400 0 0 {name=xEQ_B wn=1.12u wp=2.24u l=0.13u}
C {lab_pin.sym} 740 2400 0 0 {name=lB16a sig_type=std_logic lab=eBt}
C {lab_pin.sym} 860 2400 0 1 {name=lB16y sig_type=std_logic lab=EQ_B}
C {lab_pin.sym} 800 2360 0 1 {name=lB16p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 2440 0 1 {name=lB16n sig_type=std_logic lab=VSS}
C {gate_inv.sym} 1200 2400 0 0 {name=xeBb wn=0.56u wp=1.12u l=0.13u}
C {lab_pin.sym} 1140 2400 0 0 {name=lB17a sig_type=std_logic lab=eBa}
C {lab_pin.sym} 1260 2400 0 1 {name=lB17y sig_type=std_logic lab=eBb}
C {lab_pin.sym} 1200 2360 0 1 {name=lB17p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 2440 0 1 {name=lB17n sig_type=std_logic lab=VSS}
C {gate_inv.sym} 1600 2400 0 0 {name=xEQB_B wn=0.91u wp=1.82u l=0.13u}
C {lab_pin.sym} 1540 2400 0 0 {name=lB18a sig_type=std_logic lab=eBb}
C {lab_pin.sym} 1660 2400 0 1 {name=lB18y sig_type=std_logic lab=EQB_B}
C {lab_pin.sym} 1600 2360 0 1 {name=lB18p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 2440 0 1 {name=lB18n sig_type=std_logic lab=VSS}
T {PH fork} -60 2580 0 0 0.3 0.3 {}
C {gate_nor2.sym} 0 2700 0 0 {name=xhenB wna=0.7u wnb=0.7u wp=2.8u l=0.13u}
C {lab_pin.sym} -60 2680 0 0 {name=lB19a sig_type=std_logic lab=qdbB}
C {lab_pin.sym} -60 2720 0 0 {name=lB19b sig_type=std_logic lab=nbB}
C {lab_pin.sym} 60 2700 0 1 {name=lB19y sig_type=std_logic lab=henB}
C {lab_pin.sym} 0 2660 0 1 {name=lB19p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 2740 0 1 {name=lB19n sig_type=std_logic lab=VSS}
C {gate_nand2.sym} 400 2700 0 0 {name=xhBa wn=6.16u wp=8.8u l=0.13u}
C {lab_pin.sym} 340 2680 0 0 {name=lB20a sig_type=std_logic lab=QP_B}
C {lab_pin.sym} 340 2720 0 0 {name=lB20b sig_type=std_logic lab=henB}
C {lab_pin.sym} 460 2700 0 1 {name=lB20y sig_type=std_logic lab=hBa}
C {lab_pin.sym} 400 2660 0 1 {name=lB20p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 2740 0 1 {name=lB20n sig_type=std_logic lab=VSS}
C {gate_tg.sym} 800 2700 0 0 {name=xhBt wn=3u wp=7.6u l=0.13u}
C {lab_pin.sym} 740 2700 0 0 {name=lB21a sig_type=std_logic lab=hBa}
C {lab_pin.sym} 860 2700 0 1 {name=lB21y sig_type=std_logic lab=hBt}
C {lab_pin.sym} 780 2650 0 0 {name=lB21e sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 2750 0 0 {name=lB21f sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2650 0 1 {name=lB21p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 2750 0 1 {name=lB21n sig_type=std_logic lab=VSS}
C {gate_inv.sym} 1200 2700 0 0 {name=xPH_B wn=8.8u wp=17.6u l=0.13u}
C {lab_pin.sym} 1140 2700 0 0 {name=lB22a sig_type=std_logic lab=hBt}
C {lab_pin.sym} 1260 2700 0 1 {name=lB22y sig_type=std_logic lab=PH_B}
C {lab_pin.sym} 1200 2660 0 1 {name=lB22p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 2740 0 1 {name=lB22n sig_type=std_logic lab=VSS}
C {gate_inv.sym} 1600 2700 0 0 {name=xhBb wn=3u wp=6u l=0.13u}
C {lab_pin.sym} 1540 2700 0 0 {name=lB23a sig_type=std_logic lab=hBa}
C {lab_pin.sym} 1660 2700 0 1 {name=lB23y sig_type=std_logic lab=hBb}
C {lab_pin.sym} 1600 2660 0 1 {name=lB23p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 2740 0 1 {name=lB23n sig_type=std_logic lab=VSS}
C {gate_inv.sym} 2000 2700 0 0 {name=xPHB_B wn=5.8u wp=11.6u l=0.13u}
C {lab_pin.sym} 1940 2700 0 0 {name=lB24a sig_type=std_logic lab=hBb}
C {lab_pin.sym} 2060 2700 0 1 {name=lB24y sig_type=std_logic lab=PHB_B}
C {lab_pin.sym} 2000 2660 0 1 {name=lB24p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 2740 0 1 {name=lB24n sig_type=std_logic lab=VSS}
T {PL fork} -60 2880 0 0 0.3 0.3 {}
C {gate_nor2.sym} 0 3000 0 0 {name=xlenB wna=0.7u wnb=0.7u wp=2.8u l=0.13u}
C {lab_pin.sym} -60 2980 0 0 {name=lB25a sig_type=std_logic lab=qdbB}
C {lab_pin.sym} -60 3020 0 0 {name=lB25b sig_type=std_logic lab=bitB}
C {lab_pin.sym} 60 3000 0 1 {name=lB25y sig_type=std_logic lab=lenB}
C {lab_pin.sym} 0 2960 0 1 {name=lB25p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 3040 0 1 {name=lB25n sig_type=std_logic lab=VSS}
C {gate_nand2.sym} 400 3000 0 0 {name=xlBa wn=6.16u wp=8.8u l=0.13u}
C {lab_pin.sym} 340 2980 0 0 {name=lB26a sig_type=std_logic lab=QP_B}
C {lab_pin.sym} 340 3020 0 0 {name=lB26b sig_type=std_logic lab=lenB}
C {lab_pin.sym} 460 3000 0 1 {name=lB26y sig_type=std_logic lab=lBa}
C {lab_pin.sym} 400 2960 0 1 {name=lB26p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 3040 0 1 {name=lB26n sig_type=std_logic lab=VSS}
C {gate_tg.sym} 800 3000 0 0 {name=xlBt wn=3u wp=7.6u l=0.13u}
C {lab_pin.sym} 740 3000 0 0 {name=lB27a sig_type=std_logic lab=lBa}
C {lab_pin.sym} 860 3000 0 1 {name=lB27y sig_type=std_logic lab=lBt}
C {lab_pin.sym} 780 2950 0 0 {name=lB27e sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 3050 0 0 {name=lB27f sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 2950 0 1 {name=lB27p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 3050 0 1 {name=lB27n sig_type=std_logic lab=VSS}
C {gate_inv.sym} 1200 3000 0 0 {name=xPL_B wn=8.8u wp=17.6u l=0.13u}
C {lab_pin.sym} 1140 3000 0 0 {name=lB28a sig_type=std_logic lab=lBt}
C {lab_pin.sym} 1260 3000 0 1 {name=lB28y sig_type=std_logic lab=PL_B}
C {lab_pin.sym} 1200 2960 0 1 {name=lB28p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 3040 0 1 {name=lB28n sig_type=std_logic lab=VSS}
C {gate_inv.sym} 1600 3000 0 0 {name=xlBb wn=3u wp=6u l=0.13u}
C {lab_pin.sym} 1540 3000 0 0 {name=lB29a sig_type=std_logic lab=lBa}
C {lab_pin.sym} 1660 3000 0 1 {name=lB29y sig_type=std_logic lab=lBb}
C {lab_pin.sym} 1600 2960 0 1 {name=lB29p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 3040 0 1 {name=lB29n sig_type=std_logic lab=VSS}
C {gate_inv.sym} 2000 3000 0 0 {name=xPLB_B wn=5.8u wp=11.6u l=0.13u}
C {lab_pin.sym} 1940 3000 0 0 {name=lB30a sig_type=std_logic lab=lBb}
C {lab_pin.sym} 2060 3000 0 1 {name=lB30y sig_type=std_logic lab=PLB_B}
C {lab_pin.sym} 2000 2960 0 1 {name=lB30p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 3040 0 1 {name=lB30n sig_type=std_logic lab=VSS}
