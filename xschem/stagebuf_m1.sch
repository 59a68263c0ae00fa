v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {stagebuf_m1: stage buffer, stage -1} -900 -520 0 0 0.4 0.4 {}
T {Stage -1 has no bit. SN and SNB come from stagebuf's SN fork, PL and PLB (PL = QP) from a PH fork
without its NAND (12 um of pcL). PH is tied low and PHB high, so both sides start every word at VRB.
Bench: benches/blocks/timing_phases.sp.} -900 -460 0 0 0.2 0.2 {}
C {ipin.sym} -900 -300 0 0 {name=p1 lab=QS_A}
C {ipin.sym} -900 -270 0 0 {name=p2 lab=QP_A}
C {ipin.sym} -900 -240 0 0 {name=p3 lab=QS_B}
C {ipin.sym} -900 -210 0 0 {name=p4 lab=QP_B}
C {opin.sym} -900 -180 0 0 {name=p5 lab=SN_A}
C {opin.sym} -900 -150 0 0 {name=p6 lab=SNB_A}
C {opin.sym} -900 -120 0 0 {name=p7 lab=PH_A}
C {opin.sym} -900 -90 0 0 {name=p8 lab=PHB_A}
C {opin.sym} -900 -60 0 0 {name=p9 lab=PL_A}
C {opin.sym} -900 -30 0 0 {name=p10 lab=PLB_A}
C {opin.sym} -900 0 0 0 {name=p11 lab=SN_B}
C {opin.sym} -900 30 0 0 {name=p12 lab=SNB_B}
C {opin.sym} -900 60 0 0 {name=p13 lab=PH_B}
C {opin.sym} -900 90 0 0 {name=p14 lab=PHB_B}
C {opin.sym} -900 120 0 0 {name=p15 lab=PL_B}
C {opin.sym} -900 150 0 0 {name=p16 lab=PLB_B}
C {iopin.sym} -900 180 0 0 {name=p17 lab=VDD}
C {iopin.sym} -900 210 0 0 {name=p18 lab=VSS}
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
C {gate_inv.sym} 1200 0 0 0 {name=xsAb wn=0.8u wp=1.6u l=0.13u}
C {lab_pin.sym} 1140 0 0 0 {name=lA4a sig_type=std_logic lab=sAa}
C {lab_pin.sym} 1260 0 0 1 {name=lA4y sig_type=std_logic lab=sAb}
C {lab_pin.sym} 1200 -40 0 1 {name=lA4p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 40 0 1 {name=lA4n sig_type=std_logic lab=VSS}
T {SNB pre-driver} 1140 70 0 0 0.15 0.15 {}
C {gate_inv.sym} 1600 0 0 0 {name=xSNB_A wn=1.3u wp=2.6u l=0.13u}
C {lab_pin.sym} 1540 0 0 0 {name=lA5a sig_type=std_logic lab=sAb}
C {lab_pin.sym} 1660 0 0 1 {name=lA5y sig_type=std_logic lab=SNB_A}
C {lab_pin.sym} 1600 -40 0 1 {name=lA5p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 40 0 1 {name=lA5n sig_type=std_logic lab=VSS}
T {SNB driver (PMOS gates)} 1540 70 0 0 0.15 0.15 {}
T {PL fork} -60 180 0 0 0.3 0.3 {}
C {gate_inv.sym} 0 300 0 0 {name=xlAa wn=2.2u wp=4.4u l=0.13u}
C {lab_pin.sym} -60 300 0 0 {name=lA6a sig_type=std_logic lab=QP_A}
C {lab_pin.sym} 60 300 0 1 {name=lA6y sig_type=std_logic lab=lAa}
C {lab_pin.sym} 0 260 0 1 {name=lA6p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 340 0 1 {name=lA6n sig_type=std_logic lab=VSS}
T {input inverter: PL = QP drives the
pcL of both sides (12 um)} -60 370 0 0 0.15 0.15 {}
C {gate_tg.sym} 400 300 0 0 {name=xlAt wn=1.5u wp=3.8u l=0.13u}
C {lab_pin.sym} 340 300 0 0 {name=lA7a sig_type=std_logic lab=lAa}
C {lab_pin.sym} 460 300 0 1 {name=lA7y sig_type=std_logic lab=lAt}
C {lab_pin.sym} 380 250 0 0 {name=lA7e sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 350 0 0 {name=lA7f sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 250 0 1 {name=lA7p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 350 0 1 {name=lA7n sig_type=std_logic lab=VSS}
T {delay TG} 340 370 0 0 0.15 0.15 {}
C {gate_inv.sym} 800 300 0 0 {name=xPL_A wn=4.4u wp=8.8u l=0.13u}
C {lab_pin.sym} 740 300 0 0 {name=lA8a sig_type=std_logic lab=lAt}
C {lab_pin.sym} 860 300 0 1 {name=lA8y sig_type=std_logic lab=PL_A}
C {lab_pin.sym} 800 260 0 1 {name=lA8p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 340 0 1 {name=lA8n sig_type=std_logic lab=VSS}
T {PL driver} 740 370 0 0 0.15 0.15 {}
C {gate_inv.sym} 1200 300 0 0 {name=xlAb wn=1.5u wp=3u l=0.13u}
C {lab_pin.sym} 1140 300 0 0 {name=lA9a sig_type=std_logic lab=lAa}
C {lab_pin.sym} 1260 300 0 1 {name=lA9y sig_type=std_logic lab=lAb}
C {lab_pin.sym} 1200 260 0 1 {name=lA9p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 340 0 1 {name=lA9n sig_type=std_logic lab=VSS}
T {PLB pre-driver} 1140 370 0 0 0.15 0.15 {}
C {gate_inv.sym} 1600 300 0 0 {name=xPLB_A wn=2.9u wp=5.8u l=0.13u}
C {lab_pin.sym} 1540 300 0 0 {name=lA10a sig_type=std_logic lab=lAb}
C {lab_pin.sym} 1660 300 0 1 {name=lA10y sig_type=std_logic lab=PLB_A}
C {lab_pin.sym} 1600 260 0 1 {name=lA10p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 340 0 1 {name=lA10n sig_type=std_logic lab=VSS}
T {PLB driver} 1540 370 0 0 0.15 0.15 {}
T {PH ties} -60 480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MTLA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 600 0 0 {name=lA11g sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 570 0 1 {name=lA11d sig_type=std_logic lab=PH_A}
C {lab_pin.sym} 20 630 0 1 {name=lA11s sig_type=std_logic lab=VSS}
N 20 600 50 600 {lab=VSS}
C {lab_pin.sym} 50 600 0 1 {name=lA11b sig_type=std_logic lab=VSS}
T {PH held low: stage -1
never precharges to VRT} -60 670 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MTHA
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 600 0 0 {name=lA12g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 630 0 1 {name=lA12d sig_type=std_logic lab=PHB_A}
C {lab_pin.sym} 420 570 0 1 {name=lA12s sig_type=std_logic lab=VDD}
N 420 600 450 600 {lab=VDD}
C {lab_pin.sym} 450 600 0 1 {name=lA12b sig_type=std_logic lab=VDD}
T {PHB held high} 340 670 0 0 0.15 0.15 {}
T {Path B: as path A, on QS_B and QP_B} -60 800 0 0 0.4 0.4 {}
T {SN fork} -60 880 0 0 0.3 0.3 {}
C {gate_inv.sym} 0 1000 0 0 {name=xsBa wn=1.4u wp=2.8u l=0.13u}
C {lab_pin.sym} -60 1000 0 0 {name=lB1a sig_type=std_logic lab=QS_B}
C {lab_pin.sym} 60 1000 0 1 {name=lB1y sig_type=std_logic lab=sBa}
C {lab_pin.sym} 0 960 0 1 {name=lB1p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1040 0 1 {name=lB1n sig_type=std_logic lab=VSS}
C {gate_tg.sym} 400 1000 0 0 {name=xsBt wn=0.8u wp=2u l=0.13u}
C {lab_pin.sym} 340 1000 0 0 {name=lB2a sig_type=std_logic lab=sBa}
C {lab_pin.sym} 460 1000 0 1 {name=lB2y sig_type=std_logic lab=sBt}
C {lab_pin.sym} 380 950 0 0 {name=lB2e sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1050 0 0 {name=lB2f sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 950 0 1 {name=lB2p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1050 0 1 {name=lB2n sig_type=std_logic lab=VSS}
C {gate_inv.sym} 800 1000 0 0 {name=xSN_B wn=1.6u wp=3.2u l=0.13u}
C {lab_pin.sym} 740 1000 0 0 {name=lB3a sig_type=std_logic lab=sBt}
C {lab_pin.sym} 860 1000 0 1 {name=lB3y sig_type=std_logic lab=SN_B}
C {lab_pin.sym} 800 960 0 1 {name=lB3p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1040 0 1 {name=lB3n sig_type=std_logic lab=VSS}
C {gate_inv.sym} 1200 1000 0 0 {name=xsBb wn=0.8u wp=1.6u l=0.13u}
C {lab_pin.sym} 1140 1000 0 0 {name=lB4a sig_type=std_logic lab=sBa}
C {lab_pin.sym} 1260 1000 0 1 {name=lB4y sig_type=std_logic lab=sBb}
C {lab_pin.sym} 1200 960 0 1 {name=lB4p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 1040 0 1 {name=lB4n sig_type=std_logic lab=VSS}
C {gate_inv.sym} 1600 1000 0 0 {name=xSNB_B wn=1.3u wp=2.6u l=0.13u}
C {lab_pin.sym} 1540 1000 0 0 {name=lB5a sig_type=std_logic lab=sBb}
C {lab_pin.sym} 1660 1000 0 1 {name=lB5y sig_type=std_logic lab=SNB_B}
C {lab_pin.sym} 1600 960 0 1 {name=lB5p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 1040 0 1 {name=lB5n sig_type=std_logic lab=VSS}
T {PL fork} -60 1180 0 0 0.3 0.3 {}
C {gate_inv.sym} 0 1300 0 0 {name=xlBa wn=2.2u wp=4.4u l=0.13u}
C {lab_pin.sym} -60 1300 0 0 {name=lB6a sig_type=std_logic lab=QP_B}
C {lab_pin.sym} 60 1300 0 1 {name=lB6y sig_type=std_logic lab=lBa}
C {lab_pin.sym} 0 1260 0 1 {name=lB6p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 1340 0 1 {name=lB6n sig_type=std_logic lab=VSS}
C {gate_tg.sym} 400 1300 0 0 {name=xlBt wn=1.5u wp=3.8u l=0.13u}
C {lab_pin.sym} 340 1300 0 0 {name=lB7a sig_type=std_logic lab=lBa}
C {lab_pin.sym} 460 1300 0 1 {name=lB7y sig_type=std_logic lab=lBt}
C {lab_pin.sym} 380 1250 0 0 {name=lB7e sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1350 0 0 {name=lB7f sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1250 0 1 {name=lB7p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1350 0 1 {name=lB7n sig_type=std_logic lab=VSS}
C {gate_inv.sym} 800 1300 0 0 {name=xPL_B wn=4.4u wp=8.8u l=0.13u}
C {lab_pin.sym} 740 1300 0 0 {name=lB8a sig_type=std_logic lab=lBt}
C {lab_pin.sym} 860 1300 0 1 {name=lB8y sig_type=std_logic lab=PL_B}
C {lab_pin.sym} 800 1260 0 1 {name=lB8p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1340 0 1 {name=lB8n sig_type=std_logic lab=VSS}
C {gate_inv.sym} 1200 1300 0 0 {name=xlBb wn=1.5u wp=3u l=0.13u}
C {lab_pin.sym} 1140 1300 0 0 {name=lB9a sig_type=std_logic lab=lBa}
C {lab_pin.sym} 1260 1300 0 1 {name=lB9y sig_type=std_logic lab=lBb}
C {lab_pin.sym} 1200 1260 0 1 {name=lB9p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 1340 0 1 {name=lB9n sig_type=std_logic lab=VSS}
C {gate_inv.sym} 1600 1300 0 0 {name=xPLB_B wn=2.9u wp=5.8u l=0.13u}
C {lab_pin.sym} 1540 1300 0 0 {name=lB10a sig_type=std_logic lab=lBb}
C {lab_pin.sym} 1660 1300 0 1 {name=lB10y sig_type=std_logic lab=PLB_B}
C {lab_pin.sym} 1600 1260 0 1 {name=lB10p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 1340 0 1 {name=lB10n sig_type=std_logic lab=VSS}
T {PH ties} -60 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MTLB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 1600 0 0 {name=lB11g sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1570 0 1 {name=lB11d sig_type=std_logic lab=PH_B}
C {lab_pin.sym} 20 1630 0 1 {name=lB11s sig_type=std_logic lab=VSS}
N 20 1600 50 1600 {lab=VSS}
C {lab_pin.sym} 50 1600 0 1 {name=lB11b sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MTHB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 1600 0 0 {name=lB12g sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 1630 0 1 {name=lB12d sig_type=std_logic lab=PHB_B}
C {lab_pin.sym} 420 1570 0 1 {name=lB12s sig_type=std_logic lab=VDD}
N 420 1600 450 1600 {lab=VDD}
C {lab_pin.sym} 450 1600 0 1 {name=lB12b sig_type=std_logic lab=VDD}
