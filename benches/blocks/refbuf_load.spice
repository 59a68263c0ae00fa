* Ideal array load on VRT and VRB

* one unit with ideal switches
* The switches are conductances V(ctl)/R on 0..1 V phases, so their edges are smooth.
.subckt refbuf_iunit TOP NEXT VRT VRB PC SN bit=0 rpc=1k rsh=1k load=1
C1 TOP 0 296f
Rlk TOP VRB 1T
Bh TOP VRT I = {load*bit/rpc} * V(PC) * V(TOP,VRT)
Bl TOP VRB I = {load*(1-bit)/rpc} * V(PC) * V(TOP,VRB)
Bs TOP NEXT I = {load/rsh} * V(SN) * V(TOP,NEXT)
.ends refbuf_iunit

* phases of the period 2T, 0..1 V
.subckt refbuf_phases Q0 Q1 Q2 Q3 H0 H1 H2 H3 E0 E1 E2 E3 P0 P1 P2 P3 R0 R1 R2 R3
+ q=2n gap=0.1n tedge=50p teq=0.4n tgap=75p
.param tpc={teq+tgap}
Vq0 Q0 0 pulse(0 1 {0*q+gap/2} {tedge} {tedge} {q-gap-tedge} {4*q})
Vq1 Q1 0 pulse(0 1 {1*q+gap/2} {tedge} {tedge} {q-gap-tedge} {4*q})
Vq2 Q2 0 pulse(0 1 {2*q+gap/2} {tedge} {tedge} {q-gap-tedge} {4*q})
Vq3 Q3 0 pulse(0 1 {3*q+gap/2} {tedge} {tedge} {q-gap-tedge} {4*q})
Vh0 H0 0 pulse(0 1 {0*q+gap/2} {tedge} {tedge} {2*q-gap-tedge} {4*q})
Vh1 H1 0 pulse(0 1 {1*q+gap/2} {tedge} {tedge} {2*q-gap-tedge} {4*q})
Vh2 H2 0 pulse(0 1 {2*q+gap/2} {tedge} {tedge} {2*q-gap-tedge} {4*q})
Vh3 H3 0 pulse(0 1 {3*q+gap/2} {tedge} {tedge} {2*q-gap-tedge} {4*q})
Ve0 E0 0 pulse(0 1 {0*q+gap/2} {tedge} {tedge} {teq-tedge} {4*q})
Ve1 E1 0 pulse(0 1 {1*q+gap/2} {tedge} {tedge} {teq-tedge} {4*q})
Ve2 E2 0 pulse(0 1 {2*q+gap/2} {tedge} {tedge} {teq-tedge} {4*q})
Ve3 E3 0 pulse(0 1 {3*q+gap/2} {tedge} {tedge} {teq-tedge} {4*q})
Vp0 P0 0 pulse(0 1 {0*q+gap/2+tpc} {tedge} {tedge} {2*q-gap-tedge-tpc} {4*q})
Vp1 P1 0 pulse(0 1 {1*q+gap/2+tpc} {tedge} {tedge} {2*q-gap-tedge-tpc} {4*q})
Vp2 P2 0 pulse(0 1 {2*q+gap/2+tpc} {tedge} {tedge} {2*q-gap-tedge-tpc} {4*q})
Vp3 P3 0 pulse(0 1 {3*q+gap/2+tpc} {tedge} {tedge} {2*q-gap-tedge-tpc} {4*q})
Vr0 R0 0 pulse(0 1 {0*q+gap/2+tpc} {tedge} {tedge} {q-gap-tedge-tpc} {4*q})
Vr1 R1 0 pulse(0 1 {1*q+gap/2+tpc} {tedge} {tedge} {q-gap-tedge-tpc} {4*q})
Vr2 R2 0 pulse(0 1 {2*q+gap/2+tpc} {tedge} {tedge} {q-gap-tedge-tpc} {4*q})
Vr3 R3 0 pulse(0 1 {3*q+gap/2+tpc} {tedge} {tedge} {q-gap-tedge-tpc} {4*q})
.ends refbuf_phases

* 36 units and 16 eq switches
* The switch resistances are the budgets (stage 7 precharge 0.36 kohm). Setting load = 0 opens every switch.
.subckt refbuf_iarray VRT VRB AOP AON Q0 Q1 Q2 Q3 H0 H1 H2 H3 E0 E1 E2 E3 P0 P1 P2 P3 R0 R1 R2 R3
+ code=0 rpc=1k rpc7=0.36k rsh=1k req=1.2k load=1
.param b0 = {floor(code/1) - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b5 = {floor(code/32) - 2*floor(code/64)}
.param b6 = {floor(code/64) - 2*floor(code/128)}
.param b7 = {floor(code/128) - 2*floor(code/256)}

* path A, P side
xu_M1_A_P T_M1_A_P T_0_A_P VRT VRB P1 Q0 refbuf_iunit bit={0} rpc={rpc} rsh={rsh} load={load}
xu_0_A_P T_0_A_P T_1_A_P VRT VRB P2 Q1 refbuf_iunit bit={b0} rpc={rpc} rsh={rsh} load={load}
xu_1_A_P T_1_A_P T_2_A_P VRT VRB P3 Q2 refbuf_iunit bit={b1} rpc={rpc} rsh={rsh} load={load}
xu_2_A_P T_2_A_P T_3_A_P VRT VRB P0 Q3 refbuf_iunit bit={b2} rpc={rpc} rsh={rsh} load={load}
xu_3_A_P T_3_A_P T_4_A_P VRT VRB P1 Q0 refbuf_iunit bit={b3} rpc={rpc} rsh={rsh} load={load}
xu_4_A_P T_4_A_P T_5_A_P VRT VRB P2 Q1 refbuf_iunit bit={b4} rpc={rpc} rsh={rsh} load={load}
xu_5_A_P T_5_A_P T_6_A_P VRT VRB P3 Q2 refbuf_iunit bit={b5} rpc={rpc} rsh={rsh} load={load}
xu_6_A_P T_6_A_P T_7_A_P VRT VRB P0 Q3 refbuf_iunit bit={b6} rpc={rpc} rsh={rsh} load={load}
xu_7_A_P T_7_A_P AOP VRT VRB R2 H0 refbuf_iunit bit={b7} rpc={rpc7} rsh={rsh} load={load}

* path A, N side
xu_M1_A_N T_M1_A_N T_0_A_N VRT VRB P1 Q0 refbuf_iunit bit={0} rpc={rpc} rsh={rsh} load={load}
xu_0_A_N T_0_A_N T_1_A_N VRT VRB P2 Q1 refbuf_iunit bit={(1-b0)} rpc={rpc} rsh={rsh} load={load}
xu_1_A_N T_1_A_N T_2_A_N VRT VRB P3 Q2 refbuf_iunit bit={(1-b1)} rpc={rpc} rsh={rsh} load={load}
xu_2_A_N T_2_A_N T_3_A_N VRT VRB P0 Q3 refbuf_iunit bit={(1-b2)} rpc={rpc} rsh={rsh} load={load}
xu_3_A_N T_3_A_N T_4_A_N VRT VRB P1 Q0 refbuf_iunit bit={(1-b3)} rpc={rpc} rsh={rsh} load={load}
xu_4_A_N T_4_A_N T_5_A_N VRT VRB P2 Q1 refbuf_iunit bit={(1-b4)} rpc={rpc} rsh={rsh} load={load}
xu_5_A_N T_5_A_N T_6_A_N VRT VRB P3 Q2 refbuf_iunit bit={(1-b5)} rpc={rpc} rsh={rsh} load={load}
xu_6_A_N T_6_A_N T_7_A_N VRT VRB P0 Q3 refbuf_iunit bit={(1-b6)} rpc={rpc} rsh={rsh} load={load}
xu_7_A_N T_7_A_N AON VRT VRB R2 H0 refbuf_iunit bit={(1-b7)} rpc={rpc7} rsh={rsh} load={load}

* path B, P side
xu_M1_B_P T_M1_B_P T_0_B_P VRT VRB P3 Q2 refbuf_iunit bit={0} rpc={rpc} rsh={rsh} load={load}
xu_0_B_P T_0_B_P T_1_B_P VRT VRB P0 Q3 refbuf_iunit bit={b0} rpc={rpc} rsh={rsh} load={load}
xu_1_B_P T_1_B_P T_2_B_P VRT VRB P1 Q0 refbuf_iunit bit={b1} rpc={rpc} rsh={rsh} load={load}
xu_2_B_P T_2_B_P T_3_B_P VRT VRB P2 Q1 refbuf_iunit bit={b2} rpc={rpc} rsh={rsh} load={load}
xu_3_B_P T_3_B_P T_4_B_P VRT VRB P3 Q2 refbuf_iunit bit={b3} rpc={rpc} rsh={rsh} load={load}
xu_4_B_P T_4_B_P T_5_B_P VRT VRB P0 Q3 refbuf_iunit bit={b4} rpc={rpc} rsh={rsh} load={load}
xu_5_B_P T_5_B_P T_6_B_P VRT VRB P1 Q0 refbuf_iunit bit={b5} rpc={rpc} rsh={rsh} load={load}
xu_6_B_P T_6_B_P T_7_B_P VRT VRB P2 Q1 refbuf_iunit bit={b6} rpc={rpc} rsh={rsh} load={load}
xu_7_B_P T_7_B_P AOP VRT VRB R0 H2 refbuf_iunit bit={b7} rpc={rpc7} rsh={rsh} load={load}

* path B, N side
xu_M1_B_N T_M1_B_N T_0_B_N VRT VRB P3 Q2 refbuf_iunit bit={0} rpc={rpc} rsh={rsh} load={load}
xu_0_B_N T_0_B_N T_1_B_N VRT VRB P0 Q3 refbuf_iunit bit={(1-b0)} rpc={rpc} rsh={rsh} load={load}
xu_1_B_N T_1_B_N T_2_B_N VRT VRB P1 Q0 refbuf_iunit bit={(1-b1)} rpc={rpc} rsh={rsh} load={load}
xu_2_B_N T_2_B_N T_3_B_N VRT VRB P2 Q1 refbuf_iunit bit={(1-b2)} rpc={rpc} rsh={rsh} load={load}
xu_3_B_N T_3_B_N T_4_B_N VRT VRB P3 Q2 refbuf_iunit bit={(1-b3)} rpc={rpc} rsh={rsh} load={load}
xu_4_B_N T_4_B_N T_5_B_N VRT VRB P0 Q3 refbuf_iunit bit={(1-b4)} rpc={rpc} rsh={rsh} load={load}
xu_5_B_N T_5_B_N T_6_B_N VRT VRB P1 Q0 refbuf_iunit bit={(1-b5)} rpc={rpc} rsh={rsh} load={load}
xu_6_B_N T_6_B_N T_7_B_N VRT VRB P2 Q1 refbuf_iunit bit={(1-b6)} rpc={rpc} rsh={rsh} load={load}
xu_7_B_N T_7_B_N AON VRT VRB R0 H2 refbuf_iunit bit={(1-b7)} rpc={rpc7} rsh={rsh} load={load}

* eq switches
Beq_0_A T_0_A_P T_0_A_N I = {load/req} * V(E2) * V(T_0_A_P,T_0_A_N)
Beq_1_A T_1_A_P T_1_A_N I = {load/req} * V(E3) * V(T_1_A_P,T_1_A_N)
Beq_2_A T_2_A_P T_2_A_N I = {load/req} * V(E0) * V(T_2_A_P,T_2_A_N)
Beq_3_A T_3_A_P T_3_A_N I = {load/req} * V(E1) * V(T_3_A_P,T_3_A_N)
Beq_4_A T_4_A_P T_4_A_N I = {load/req} * V(E2) * V(T_4_A_P,T_4_A_N)
Beq_5_A T_5_A_P T_5_A_N I = {load/req} * V(E3) * V(T_5_A_P,T_5_A_N)
Beq_6_A T_6_A_P T_6_A_N I = {load/req} * V(E0) * V(T_6_A_P,T_6_A_N)
Beq_7_A T_7_A_P T_7_A_N I = {load/req} * V(E2) * V(T_7_A_P,T_7_A_N)
Beq_0_B T_0_B_P T_0_B_N I = {load/req} * V(E0) * V(T_0_B_P,T_0_B_N)
Beq_1_B T_1_B_P T_1_B_N I = {load/req} * V(E1) * V(T_1_B_P,T_1_B_N)
Beq_2_B T_2_B_P T_2_B_N I = {load/req} * V(E2) * V(T_2_B_P,T_2_B_N)
Beq_3_B T_3_B_P T_3_B_N I = {load/req} * V(E3) * V(T_3_B_P,T_3_B_N)
Beq_4_B T_4_B_P T_4_B_N I = {load/req} * V(E0) * V(T_4_B_P,T_4_B_N)
Beq_5_B T_5_B_P T_5_B_N I = {load/req} * V(E1) * V(T_5_B_P,T_5_B_N)
Beq_6_B T_6_B_P T_6_B_N I = {load/req} * V(E2) * V(T_6_B_P,T_6_B_N)
Beq_7_B T_7_B_P T_7_B_N I = {load/req} * V(E0) * V(T_7_B_P,T_7_B_N)
.ends refbuf_iarray
