* refbuf_load.spice: the array's load on VRT and VRB for the reference-buffer bench, built from ideal parts.
* 36 units of 296 fF (stages -1..7 x paths A/B x sides P/N), each with a precharge switch to VRT or VRB
* chosen by its bit (P side: bit 1 to VRT; N side: inverted; stage -1: VRB on both sides) and a share
* switch to the next stage's unit of its path and side (stage 7: the output switch to AOP/AON).
* Switches are conductances V(ctl)/R with 0..1 V phases (so edges are smooth); R from the plan's budget:
* pc about 1 kohm (0.5-1.5 kohm), stage 7's pc 0.55 kohm (R2), share/out 1.0 kohm (at most 1.3 kohm).
* Phases (from the bench): Qi quarters of 2T, Hi = Qi + gap + Q(i+1). Path A stage k: sn in Q(k+1),
* pc in H(k+2); stage 7: out in H0, pc in Q2; path B: every phase index + 2 (mod 4).
* Parameter code (0..255) is the held input word; b0..b7 its bits. load = 0 disconnects every switch.

.subckt refbuf_iunit TOP NEXT VRT VRB PC SN bit=0 rpc=1k rsh=1k load=1
C1 TOP 0 296f
Rlk TOP 0 1T
Bh TOP VRT I = {load*bit/rpc} * V(PC) * V(TOP,VRT)
Bl TOP VRB I = {load*(1-bit)/rpc} * V(PC) * V(TOP,VRB)
Bs TOP NEXT I = {load/rsh} * V(SN) * V(TOP,NEXT)
.ends refbuf_iunit

.subckt refbuf_iarray VRT VRB AOP AON Q0 Q1 Q2 Q3 H0 H1 H2 H3 code=0 rpc=1k rpc7=0.55k rsh=1k load=1
.param b0 = {floor(code/1) - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8) - 2*floor(code/16)}
.param b4 = {floor(code/16) - 2*floor(code/32)}
.param b5 = {floor(code/32) - 2*floor(code/64)}
.param b6 = {floor(code/64) - 2*floor(code/128)}
.param b7 = {floor(code/128) - 2*floor(code/256)}
xu_M1_A_P T_M1_A_P T_0_A_P VRT VRB H1 Q0 refbuf_iunit bit={0} rpc={rpc} rsh={rsh} load={load}
xu_0_A_P T_0_A_P T_1_A_P VRT VRB H2 Q1 refbuf_iunit bit={b0} rpc={rpc} rsh={rsh} load={load}
xu_1_A_P T_1_A_P T_2_A_P VRT VRB H3 Q2 refbuf_iunit bit={b1} rpc={rpc} rsh={rsh} load={load}
xu_2_A_P T_2_A_P T_3_A_P VRT VRB H0 Q3 refbuf_iunit bit={b2} rpc={rpc} rsh={rsh} load={load}
xu_3_A_P T_3_A_P T_4_A_P VRT VRB H1 Q0 refbuf_iunit bit={b3} rpc={rpc} rsh={rsh} load={load}
xu_4_A_P T_4_A_P T_5_A_P VRT VRB H2 Q1 refbuf_iunit bit={b4} rpc={rpc} rsh={rsh} load={load}
xu_5_A_P T_5_A_P T_6_A_P VRT VRB H3 Q2 refbuf_iunit bit={b5} rpc={rpc} rsh={rsh} load={load}
xu_6_A_P T_6_A_P T_7_A_P VRT VRB H0 Q3 refbuf_iunit bit={b6} rpc={rpc} rsh={rsh} load={load}
xu_7_A_P T_7_A_P AOP VRT VRB Q2 H0 refbuf_iunit bit={b7} rpc={rpc7} rsh={rsh} load={load}
xu_M1_A_N T_M1_A_N T_0_A_N VRT VRB H1 Q0 refbuf_iunit bit={0} rpc={rpc} rsh={rsh} load={load}
xu_0_A_N T_0_A_N T_1_A_N VRT VRB H2 Q1 refbuf_iunit bit={(1-b0)} rpc={rpc} rsh={rsh} load={load}
xu_1_A_N T_1_A_N T_2_A_N VRT VRB H3 Q2 refbuf_iunit bit={(1-b1)} rpc={rpc} rsh={rsh} load={load}
xu_2_A_N T_2_A_N T_3_A_N VRT VRB H0 Q3 refbuf_iunit bit={(1-b2)} rpc={rpc} rsh={rsh} load={load}
xu_3_A_N T_3_A_N T_4_A_N VRT VRB H1 Q0 refbuf_iunit bit={(1-b3)} rpc={rpc} rsh={rsh} load={load}
xu_4_A_N T_4_A_N T_5_A_N VRT VRB H2 Q1 refbuf_iunit bit={(1-b4)} rpc={rpc} rsh={rsh} load={load}
xu_5_A_N T_5_A_N T_6_A_N VRT VRB H3 Q2 refbuf_iunit bit={(1-b5)} rpc={rpc} rsh={rsh} load={load}
xu_6_A_N T_6_A_N T_7_A_N VRT VRB H0 Q3 refbuf_iunit bit={(1-b6)} rpc={rpc} rsh={rsh} load={load}
xu_7_A_N T_7_A_N AON VRT VRB Q2 H0 refbuf_iunit bit={(1-b7)} rpc={rpc7} rsh={rsh} load={load}
xu_M1_B_P T_M1_B_P T_0_B_P VRT VRB H3 Q2 refbuf_iunit bit={0} rpc={rpc} rsh={rsh} load={load}
xu_0_B_P T_0_B_P T_1_B_P VRT VRB H0 Q3 refbuf_iunit bit={b0} rpc={rpc} rsh={rsh} load={load}
xu_1_B_P T_1_B_P T_2_B_P VRT VRB H1 Q0 refbuf_iunit bit={b1} rpc={rpc} rsh={rsh} load={load}
xu_2_B_P T_2_B_P T_3_B_P VRT VRB H2 Q1 refbuf_iunit bit={b2} rpc={rpc} rsh={rsh} load={load}
xu_3_B_P T_3_B_P T_4_B_P VRT VRB H3 Q2 refbuf_iunit bit={b3} rpc={rpc} rsh={rsh} load={load}
xu_4_B_P T_4_B_P T_5_B_P VRT VRB H0 Q3 refbuf_iunit bit={b4} rpc={rpc} rsh={rsh} load={load}
xu_5_B_P T_5_B_P T_6_B_P VRT VRB H1 Q0 refbuf_iunit bit={b5} rpc={rpc} rsh={rsh} load={load}
xu_6_B_P T_6_B_P T_7_B_P VRT VRB H2 Q1 refbuf_iunit bit={b6} rpc={rpc} rsh={rsh} load={load}
xu_7_B_P T_7_B_P AOP VRT VRB Q0 H2 refbuf_iunit bit={b7} rpc={rpc7} rsh={rsh} load={load}
xu_M1_B_N T_M1_B_N T_0_B_N VRT VRB H3 Q2 refbuf_iunit bit={0} rpc={rpc} rsh={rsh} load={load}
xu_0_B_N T_0_B_N T_1_B_N VRT VRB H0 Q3 refbuf_iunit bit={(1-b0)} rpc={rpc} rsh={rsh} load={load}
xu_1_B_N T_1_B_N T_2_B_N VRT VRB H1 Q0 refbuf_iunit bit={(1-b1)} rpc={rpc} rsh={rsh} load={load}
xu_2_B_N T_2_B_N T_3_B_N VRT VRB H2 Q1 refbuf_iunit bit={(1-b2)} rpc={rpc} rsh={rsh} load={load}
xu_3_B_N T_3_B_N T_4_B_N VRT VRB H3 Q2 refbuf_iunit bit={(1-b3)} rpc={rpc} rsh={rsh} load={load}
xu_4_B_N T_4_B_N T_5_B_N VRT VRB H0 Q3 refbuf_iunit bit={(1-b4)} rpc={rpc} rsh={rsh} load={load}
xu_5_B_N T_5_B_N T_6_B_N VRT VRB H1 Q0 refbuf_iunit bit={(1-b5)} rpc={rpc} rsh={rsh} load={load}
xu_6_B_N T_6_B_N T_7_B_N VRT VRB H2 Q1 refbuf_iunit bit={(1-b6)} rpc={rpc} rsh={rsh} load={load}
xu_7_B_N T_7_B_N AON VRT VRB Q0 H2 refbuf_iunit bit={(1-b7)} rpc={rpc7} rsh={rsh} load={load}
.ends refbuf_iarray
