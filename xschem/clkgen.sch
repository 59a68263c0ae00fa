v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {clkgen: clock generator} -700 -520 0 0 0.4 0.4 {}
T {n1 = NOR(ckb, f2) is phi1 (CLK high) and n2 = NOR(CLK, f1) is phi2; each reaches the other through a
12 kohm rppd, so the gap is that RC plus a NOR rise and a line gate. The poly RC spreads less over
corners than gate delays. The parity latches open only after the line gates hold on n1b or n2b, so the
parity never moves while a phi gates it, and every Q and H line is glitch-free by construction.
At DC (CLK low) the half keeper on Bn leaves B = 0 as the only state: the benches start in Q3 and the
first rising CLK edge starts Q0, with no .nodeset. Bench: benches/blocks/timing_phases.sp.} -700 -460 0 0 0.2 0.2 {}
C {ipin.sym} -700 -300 0 0 {name=p1 lab=CLK}
C {opin.sym} -700 -270 0 0 {name=p2 lab=Q0}
C {opin.sym} -700 -240 0 0 {name=p3 lab=Q1}
C {opin.sym} -700 -210 0 0 {name=p4 lab=Q2}
C {opin.sym} -700 -180 0 0 {name=p5 lab=Q3}
C {opin.sym} -700 -150 0 0 {name=p6 lab=H0}
C {opin.sym} -700 -120 0 0 {name=p7 lab=H1}
C {opin.sym} -700 -90 0 0 {name=p8 lab=H2}
C {opin.sym} -700 -60 0 0 {name=p9 lab=H3}
C {opin.sym} -700 -30 0 0 {name=p10 lab=CKD}
C {iopin.sym} -700 0 0 0 {name=p11 lab=VDD}
C {iopin.sym} -700 30 0 0 {name=p12 lab=VSS}
T {Two-phase clock} -60 -120 0 0 0.3 0.3 {}
C {gate_inv.sym} 0 0 0 0 {name=xckb wn=1u wp=2u l=0.13u}
C {lab_pin.sym} -60 0 0 0 {name=l1a sig_type=std_logic lab=CLK}
C {lab_pin.sym} 60 0 0 1 {name=l1y sig_type=std_logic lab=ckb}
C {lab_pin.sym} 0 -40 0 1 {name=l1p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 40 0 1 {name=l1n sig_type=std_logic lab=VSS}
T {CLK into phi1's NOR only} -60 70 0 0 0.15 0.15 {}
C {gate_nor2.sym} 400 0 0 0 {name=xn1 wna=0.6u wnb=0.6u wp=3.2u l=0.13u}
C {lab_pin.sym} 340 -20 0 0 {name=l2a sig_type=std_logic lab=f2}
C {lab_pin.sym} 340 20 0 0 {name=l2b sig_type=std_logic lab=ckb}
C {lab_pin.sym} 460 0 0 1 {name=l2y sig_type=std_logic lab=n1}
C {lab_pin.sym} 400 -40 0 1 {name=l2p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 40 0 1 {name=l2n sig_type=std_logic lab=VSS}
T {phi1: rises once CLK is high
and phi2 (f2) has fallen} 340 70 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R1
w=0.5e-6
l=23e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 -30 0 1 {name=l3a sig_type=std_logic lab=n1}
C {lab_pin.sym} 700 30 0 1 {name=l3b sig_type=std_logic lab=f1}
T {12 kohm into the other NOR:
most of the gap, and less
spread than gate delays} 740 -20 0 0 0.15 0.15 {}
C {gate_inv.sym} 1100 0 0 0 {name=xn1b wn=3u wp=6u l=0.13u}
C {lab_pin.sym} 1040 0 0 0 {name=l4a sig_type=std_logic lab=n1}
C {lab_pin.sym} 1160 0 0 1 {name=l4y sig_type=std_logic lab=n1b}
C {lab_pin.sym} 1100 -40 0 1 {name=l4p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 40 0 1 {name=l4n sig_type=std_logic lab=VSS}
T {not phi1: drives the Q0, Q2 NORs and
a factor of every H gate (about 100 fF)} 1040 70 0 0 0.15 0.15 {}
C {gate_nor2.sym} 400 300 0 0 {name=xn2 wna=0.6u wnb=0.52u wp=3.2u l=0.13u}
C {lab_pin.sym} 340 280 0 0 {name=l5a sig_type=std_logic lab=f1}
C {lab_pin.sym} 340 320 0 0 {name=l5b sig_type=std_logic lab=CLK}
C {lab_pin.sym} 460 300 0 1 {name=l5y sig_type=std_logic lab=n2}
C {lab_pin.sym} 400 260 0 1 {name=l5p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 340 0 1 {name=l5n sig_type=std_logic lab=VSS}
T {phi2. CLK's NMOS 0.52 um: n2 falls as late after
CLK as n1 after ckb (0.45 left phi1 quarters 79 ps
short at ss_cold, 0.6 left them 96 ps long)} 340 370 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 300 0 0 {name=R2
w=0.5e-6
l=23e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 270 0 1 {name=l6a sig_type=std_logic lab=n2}
C {lab_pin.sym} 700 330 0 1 {name=l6b sig_type=std_logic lab=f2}
T {as R1, phi2 to phi1} 740 280 0 0 0.15 0.15 {}
C {gate_inv.sym} 1100 300 0 0 {name=xn2b wn=3u wp=6u l=0.13u}
C {lab_pin.sym} 1040 300 0 0 {name=l7a sig_type=std_logic lab=n2}
C {lab_pin.sym} 1160 300 0 1 {name=l7y sig_type=std_logic lab=n2b}
C {lab_pin.sym} 1100 260 0 1 {name=l7p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 340 0 1 {name=l7n sig_type=std_logic lab=VSS}
T {not phi2: as n1b for Q1, Q3
and the other H factor} 1040 370 0 0 0.15 0.15 {}
T {Parity latch clocks} -60 480 0 0 0.3 0.3 {}
C {gate_inv.sym} 0 600 0 0 {name=xx2 wn=0.4u wp=0.8u l=0.8u}
C {lab_pin.sym} -60 600 0 0 {name=l8a sig_type=std_logic lab=n2b}
C {lab_pin.sym} 60 600 0 1 {name=l8y sig_type=std_logic lab=x2}
C {lab_pin.sym} 0 560 0 1 {name=l8p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 640 0 1 {name=l8n sig_type=std_logic lab=VSS}
T {latch A clock (NMOS)} -60 670 0 0 0.15 0.15 {}
C {gate_inv.sym} 400 600 0 0 {name=xy2 wn=0.4u wp=0.8u l=0.8u}
C {lab_pin.sym} 340 600 0 0 {name=l9a sig_type=std_logic lab=x2}
C {lab_pin.sym} 460 600 0 1 {name=l9y sig_type=std_logic lab=y2}
C {lab_pin.sym} 400 560 0 1 {name=l9p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 640 0 1 {name=l9n sig_type=std_logic lab=VSS}
T {latch A clock (PMOS)} 340 670 0 0 0.15 0.15 {}
C {gate_inv.sym} 800 600 0 0 {name=xx1 wn=0.4u wp=0.8u l=0.8u}
C {lab_pin.sym} 740 600 0 0 {name=l10a sig_type=std_logic lab=n1b}
C {lab_pin.sym} 860 600 0 1 {name=l10y sig_type=std_logic lab=x1}
C {lab_pin.sym} 800 560 0 1 {name=l10p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 640 0 1 {name=l10n sig_type=std_logic lab=VSS}
T {latch B clock (NMOS)} 740 670 0 0 0.15 0.15 {}
C {gate_inv.sym} 1200 600 0 0 {name=xy1 wn=0.4u wp=0.8u l=0.8u}
C {lab_pin.sym} 1140 600 0 0 {name=l11a sig_type=std_logic lab=x1}
C {lab_pin.sym} 1260 600 0 1 {name=l11y sig_type=std_logic lab=y1}
C {lab_pin.sym} 1200 560 0 1 {name=l11p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 640 0 1 {name=l11n sig_type=std_logic lab=VSS}
T {latch B clock (PMOS)} 1140 670 0 0 0.15 0.15 {}
T {L 0.8 um in all four: the latch clocks are slow, so the parity moves only after the line edges
are done (A/B out skew 12 -> 7 ps at ss_cold).} -60 720 0 0 0.15 0.15 {}
T {Parity latches} -60 780 0 0 0.3 0.3 {}
C {gate_cinv.sym} 0 900 0 0 {name=xan wn=0.8u wp=1.6u l=0.13u}
C {lab_pin.sym} -60 900 0 0 {name=l12a sig_type=std_logic lab=Bb}
C {lab_pin.sym} -20 860 0 0 {name=l12e sig_type=std_logic lab=x2}
C {lab_pin.sym} -20 940 0 0 {name=l12f sig_type=std_logic lab=y2}
C {lab_pin.sym} 60 900 0 1 {name=l12y sig_type=std_logic lab=An}
C {lab_pin.sym} 10 860 0 1 {name=l12p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10 940 0 1 {name=l12n sig_type=std_logic lab=VSS}
T {latch A: An = B while phi2 is high; dynamic
through phi1 (2.2 ns), one inverter of load} -60 970 0 0 0.15 0.15 {}
C {gate_inv.sym} 400 900 0 0 {name=xa wn=0.8u wp=1.6u l=0.13u}
C {lab_pin.sym} 340 900 0 0 {name=l13a sig_type=std_logic lab=An}
C {lab_pin.sym} 460 900 0 1 {name=l13y sig_type=std_logic lab=A}
C {lab_pin.sym} 400 860 0 1 {name=l13p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 940 0 1 {name=l13n sig_type=std_logic lab=VSS}
T {A, static: the line gates'
Miller charge cannot move it} 340 970 0 0 0.15 0.15 {}
C {gate_inv.sym} 800 900 0 0 {name=xab wn=0.8u wp=1.6u l=0.13u}
C {lab_pin.sym} 740 900 0 0 {name=l14a sig_type=std_logic lab=A}
C {lab_pin.sym} 860 900 0 1 {name=l14y sig_type=std_logic lab=Ab}
C {lab_pin.sym} 800 860 0 1 {name=l14p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 940 0 1 {name=l14n sig_type=std_logic lab=VSS}
T {A complement} 740 970 0 0 0.15 0.15 {}
C {gate_cinv.sym} 0 1200 0 0 {name=xbn wn=0.8u wp=1.6u l=0.13u}
C {lab_pin.sym} -60 1200 0 0 {name=l15a sig_type=std_logic lab=A}
C {lab_pin.sym} -20 1160 0 0 {name=l15e sig_type=std_logic lab=x1}
C {lab_pin.sym} -20 1240 0 0 {name=l15f sig_type=std_logic lab=y1}
C {lab_pin.sym} 60 1200 0 1 {name=l15y sig_type=std_logic lab=Bn}
C {lab_pin.sym} 10 1160 0 1 {name=l15p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 10 1240 0 1 {name=l15n sig_type=std_logic lab=VSS}
T {latch B: Bn = not A while phi1 is high} -60 1270 0 0 0.15 0.15 {}
C {gate_inv.sym} 400 1200 0 0 {name=xb wn=0.8u wp=1.6u l=0.13u}
C {lab_pin.sym} 340 1200 0 0 {name=l16a sig_type=std_logic lab=Bn}
C {lab_pin.sym} 460 1200 0 1 {name=l16y sig_type=std_logic lab=B}
C {lab_pin.sym} 400 1160 0 1 {name=l16p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 1240 0 1 {name=l16n sig_type=std_logic lab=VSS}
T {B = A, static} 340 1270 0 0 0.15 0.15 {}
C {gate_inv.sym} 800 1200 0 0 {name=xbb wn=0.8u wp=1.6u l=0.13u}
C {lab_pin.sym} 740 1200 0 0 {name=l17a sig_type=std_logic lab=B}
C {lab_pin.sym} 860 1200 0 1 {name=l17y sig_type=std_logic lab=Bb}
C {lab_pin.sym} 800 1160 0 1 {name=l17p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 1240 0 1 {name=l17n sig_type=std_logic lab=VSS}
T {B complement} 740 1270 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MKB
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 1200 0 0 {name=l18g sig_type=std_logic lab=B}
C {lab_pin.sym} 1220 1230 0 1 {name=l18d sig_type=std_logic lab=Bn}
C {lab_pin.sym} 1220 1170 0 1 {name=l18s sig_type=std_logic lab=VDD}
N 1220 1200 1250 1200 {lab=VDD}
C {lab_pin.sym} 1250 1200 0 1 {name=l18b sig_type=std_logic lab=VDD}
T {half keeper: Bn high statically, Bn low
only dynamic (2.2 ns), so B = 0 at DC} 1140 1270 0 0 0.15 0.15 {}
T {Quarter lines} 1740 -120 0 0 0.3 0.3 {}
C {gate_nor2.sym} 1800 0 0 0 {name=xq0 wna=2.5u wnb=0.3u wp=16u l=0.13u}
C {lab_pin.sym} 1740 -20 0 0 {name=l19a sig_type=std_logic lab=n1b}
C {lab_pin.sym} 1740 20 0 0 {name=l19b sig_type=std_logic lab=Ab}
C {lab_pin.sym} 1860 0 0 1 {name=l19y sig_type=std_logic lab=Q0}
C {lab_pin.sym} 1800 -40 0 1 {name=l19p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 40 0 1 {name=l19n sig_type=std_logic lab=VSS}
T {Q0 = phi1.A} 1740 70 0 0 0.15 0.15 {}
C {gate_nor2.sym} 1800 300 0 0 {name=xq1 wna=2.5u wnb=0.3u wp=16u l=0.13u}
C {lab_pin.sym} 1740 280 0 0 {name=l20a sig_type=std_logic lab=n2b}
C {lab_pin.sym} 1740 320 0 0 {name=l20b sig_type=std_logic lab=Bb}
C {lab_pin.sym} 1860 300 0 1 {name=l20y sig_type=std_logic lab=Q1}
C {lab_pin.sym} 1800 260 0 1 {name=l20p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 340 0 1 {name=l20n sig_type=std_logic lab=VSS}
T {Q1 = phi2.B} 1740 370 0 0 0.15 0.15 {}
C {gate_nor2.sym} 1800 600 0 0 {name=xq2 wna=2.5u wnb=0.3u wp=16u l=0.13u}
C {lab_pin.sym} 1740 580 0 0 {name=l21a sig_type=std_logic lab=n1b}
C {lab_pin.sym} 1740 620 0 0 {name=l21b sig_type=std_logic lab=A}
C {lab_pin.sym} 1860 600 0 1 {name=l21y sig_type=std_logic lab=Q2}
C {lab_pin.sym} 1800 560 0 1 {name=l21p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 640 0 1 {name=l21n sig_type=std_logic lab=VSS}
T {Q2 = phi1.not A} 1740 670 0 0 0.15 0.15 {}
C {gate_nor2.sym} 1800 900 0 0 {name=xq3 wna=2.5u wnb=0.3u wp=16u l=0.13u}
C {lab_pin.sym} 1740 880 0 0 {name=l22a sig_type=std_logic lab=n2b}
C {lab_pin.sym} 1740 920 0 0 {name=l22b sig_type=std_logic lab=B}
C {lab_pin.sym} 1860 900 0 1 {name=l22y sig_type=std_logic lab=Q3}
C {lab_pin.sym} 1800 860 0 1 {name=l22p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 940 0 1 {name=l22n sig_type=std_logic lab=VSS}
T {Q3 = phi2.not B} 1740 970 0 0 0.15 0.15 {}
T {Each Q NOR drives its line (60 fF of wire, five stage-buffer
inputs) directly. Its parity NMOS (0.3 um) only holds the line
low in the other quarter.} 1740 1010 0 0 0.15 0.15 {}
T {Bridged lines} 2340 -120 0 0 0.3 0.3 {}
C {gate_aoi22.sym} 2400 0 0 0 {name=xh0 wna=6u wnb=0.3u wpa1=0.3u wpa2=16u wpb1=16u wpb2=0.3u l=0.13u}
C {lab_pin.sym} 2340 -30 0 0 {name=l23a sig_type=std_logic lab=n2b}
C {lab_pin.sym} 2340 -10 0 0 {name=l23b sig_type=std_logic lab=Ab}
C {lab_pin.sym} 2340 10 0 0 {name=l23c sig_type=std_logic lab=n1b}
C {lab_pin.sym} 2340 30 0 0 {name=l23d sig_type=std_logic lab=Bb}
C {lab_pin.sym} 2460 0 0 1 {name=l23y sig_type=std_logic lab=H0}
C {lab_pin.sym} 2400 -60 0 1 {name=l23p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 60 0 1 {name=l23n sig_type=std_logic lab=VSS}
T {H0 = (phi2 + A).(phi1 + B) = Q0 + gap + Q1} 2340 80 0 0 0.15 0.15 {}
C {gate_aoi22.sym} 2400 300 0 0 {name=xh1 wna=6u wnb=0.3u wpa1=0.3u wpa2=16u wpb1=16u wpb2=0.3u l=0.13u}
C {lab_pin.sym} 2340 270 0 0 {name=l24a sig_type=std_logic lab=n1b}
C {lab_pin.sym} 2340 290 0 0 {name=l24b sig_type=std_logic lab=Bb}
C {lab_pin.sym} 2340 310 0 0 {name=l24c sig_type=std_logic lab=n2b}
C {lab_pin.sym} 2340 330 0 0 {name=l24d sig_type=std_logic lab=A}
C {lab_pin.sym} 2460 300 0 1 {name=l24y sig_type=std_logic lab=H1}
C {lab_pin.sym} 2400 240 0 1 {name=l24p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 360 0 1 {name=l24n sig_type=std_logic lab=VSS}
T {H1 = (phi1 + B).(phi2 + not A) = Q1 + gap + Q2} 2340 380 0 0 0.15 0.15 {}
C {gate_aoi22.sym} 2400 600 0 0 {name=xh2 wna=6u wnb=0.3u wpa1=0.3u wpa2=16u wpb1=16u wpb2=0.3u l=0.13u}
C {lab_pin.sym} 2340 570 0 0 {name=l25a sig_type=std_logic lab=n2b}
C {lab_pin.sym} 2340 590 0 0 {name=l25b sig_type=std_logic lab=A}
C {lab_pin.sym} 2340 610 0 0 {name=l25c sig_type=std_logic lab=n1b}
C {lab_pin.sym} 2340 630 0 0 {name=l25d sig_type=std_logic lab=B}
C {lab_pin.sym} 2460 600 0 1 {name=l25y sig_type=std_logic lab=H2}
C {lab_pin.sym} 2400 540 0 1 {name=l25p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 660 0 1 {name=l25n sig_type=std_logic lab=VSS}
T {H2 = (phi2 + not A).(phi1 + not B) = Q2 + gap + Q3} 2340 680 0 0 0.15 0.15 {}
C {gate_aoi22.sym} 2400 900 0 0 {name=xh3 wna=6u wnb=0.3u wpa1=0.3u wpa2=16u wpb1=16u wpb2=0.3u l=0.13u}
C {lab_pin.sym} 2340 870 0 0 {name=l26a sig_type=std_logic lab=n1b}
C {lab_pin.sym} 2340 890 0 0 {name=l26b sig_type=std_logic lab=B}
C {lab_pin.sym} 2340 910 0 0 {name=l26c sig_type=std_logic lab=n2b}
C {lab_pin.sym} 2340 930 0 0 {name=l26d sig_type=std_logic lab=Ab}
C {lab_pin.sym} 2460 900 0 1 {name=l26y sig_type=std_logic lab=H3}
C {lab_pin.sym} 2400 840 0 1 {name=l26p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2400 960 0 1 {name=l26n sig_type=std_logic lab=VSS}
T {H3 = (phi1 + not B).(phi2 + A) = Q3 + gap + Q0} 2340 980 0 0 0.15 0.15 {}
T {Each H gate is as strong as a Q NOR (A stack 6 um, P 16 um). Each factor is held by its phi
while the parity under it moves; the devices that only hold the line (the B stack, the A1 and B2
PMOS, 0.3 um) are small, so the parity moving under a phi edge does not shape it. H rises with the
phi edge that starts Qi and falls with the edge that ends Q(i+1).} 2340 1020 0 0 0.15 0.15 {}
T {Logic clock} 1740 1120 0 0 0.3 0.3 {}
C {gate_inv.sym} 1800 1200 0 0 {name=xcd1 wn=2u wp=4u l=0.13u}
C {lab_pin.sym} 1740 1200 0 0 {name=l27a sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1860 1200 0 1 {name=l27y sig_type=std_logic lab=cd1}
C {lab_pin.sym} 1800 1160 0 1 {name=l27p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 1240 0 1 {name=l27n sig_type=std_logic lab=VSS}
T {CKD's own input inverter,
fan-out 4} 1740 1270 0 0 0.15 0.15 {}
C {gate_inv.sym} 2200 1200 0 0 {name=xckd wn=8u wp=16u l=0.13u}
C {lab_pin.sym} 2140 1200 0 0 {name=l28a sig_type=std_logic lab=cd1}
C {lab_pin.sym} 2260 1200 0 1 {name=l28y sig_type=std_logic lab=CKD}
C {lab_pin.sym} 2200 1160 0 1 {name=l28p sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2200 1240 0 1 {name=l28n sig_type=std_logic lab=VSS}
T {CKD driver: 200 fF, the
deskew register's clock} 2140 1270 0 0 0.15 0.15 {}
