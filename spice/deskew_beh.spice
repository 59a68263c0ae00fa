* Jujcap deskew register, behavioural view

* Use this view in the whole-DAC benches other than the tt sfdr run, because the gate netlist's 1,172
* transistors are more than half of a run's time (tt, 15 words: 265 s, against 102 s with the bit lines
* taken straight from the pins). An XSPICE view (d_cosim) took about 2.4 times as many Newton iterations.

* logic level of a node: a smooth step at half the supply, 30 mV wide
.func jd_on(x, s) {0.5*(1 + tanh((x - 0.5*s)/0.03))}

* One edge-triggered register. Its clock and reset come as logic levels CKH and RH (0 to 1 V), found once
* for the whole view, so that each register evaluates two smooth steps instead of eight. The master tracks
* D while the clock is low (high for a falling-edge register), the slave takes the master on the other
* level. The reset, sampled like D, loads mid.
.subckt jd_ff D RH CKH Q VDD VSS mid=0 fall=0
* master: 1 mS into 10 fF tracks in 10 ps, and holds to 4e-18 of that
Bm VSS M I = 1m*(fall*v(CKH) + (1 - fall)*(1 - v(CKH)))
+ * (v(VDD)*(v(RH)*jd_on(v(D), v(VDD)) + (1 - v(RH))*mid) - v(M))
Cm M VSS 10f
* slave
Bs VSS S I = 1m*(fall*(1 - v(CKH)) + (1 - fall)*v(CKH)) * (v(M) - v(S))
Cs S VSS 10f
* clock to output: 10 kohm into 50 fF (0.5 ns) reaches half the supply 0.35 ns after the slave; with the
* output's 2 kohm into the bit line, about 0.4 ns, the slow Liberty's clock to Q of sg13g2_dfrbpq_1
* into 20 fF (0.39 ns)
Rd S T 10k
Ct T VSS 50f
Bq Q VSS V = v(VDD)*jd_on(v(T), v(VDD))
.ends jd_ff

* Bit k reaches its line after k + 1 half periods (bit 7 after nine): whole periods on rising edges, the
* last half on a falling edge, whose register and output take the retimed reset RQ. Mid-scale is 0x80.
.subckt jujcap_deskew_beh CLK RST_N DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 D0 D1 D2 D3 D4 D5 D6 D7 VDD VSS
* input loads of the gate cells, from the typical Liberty: 24 clock pins and 5 inverters on CLK, one
* gate input on each DIN, 28 on RST_N
Cclk CLK VSS 80f
Crst RST_N VSS 70f
Cd0 DIN0 VSS 2.5f
Cd1 DIN1 VSS 2.5f
Cd2 DIN2 VSS 2.5f
Cd3 DIN3 VSS 2.5f
Cd4 DIN4 VSS 2.5f
Cd5 DIN5 VSS 2.5f
Cd6 DIN6 VSS 2.5f
Cd7 DIN7 VSS 2.5f

* clock, reset and retimed reset as logic levels
Bckh CKH VSS V = jd_on(v(CLK), v(VDD))
Brsh RSH VSS V = jd_on(v(RST_N), v(VDD))
Brqh RQH VSS V = jd_on(v(RQ), v(VDD))
Bone ONE VSS V = 1

* retimed reset and input register
Xrq RST_N ONE CKH RQ VDD VSS jd_ff
Xs0 DIN0 RSH CKH S0 VDD VSS jd_ff
Xs1 DIN1 RSH CKH S1 VDD VSS jd_ff
Xs2 DIN2 RSH CKH S2 VDD VSS jd_ff
Xs3 DIN3 RSH CKH S3 VDD VSS jd_ff
Xs4 DIN4 RSH CKH S4 VDD VSS jd_ff
Xs5 DIN5 RSH CKH S5 VDD VSS jd_ff
Xs6 DIN6 RSH CKH S6 VDD VSS jd_ff
Xs7 DIN7 RSH CKH S7 VDD VSS jd_ff mid=1

* bit 0: half a period
Xl0 S0 RQH CKH L0 VDD VSS jd_ff fall=1
* bit 1: one period
Xc1_1 S1 RSH CKH C1_1 VDD VSS jd_ff
* bit 2: one period and a half
Xc2_1 S2 RSH CKH C2_1 VDD VSS jd_ff
Xl2 C2_1 RQH CKH L2 VDD VSS jd_ff fall=1
* bit 3: two periods
Xc3_1 S3 RSH CKH C3_1 VDD VSS jd_ff
Xc3_2 C3_1 RSH CKH C3_2 VDD VSS jd_ff
* bit 4: two periods and a half
Xc4_1 S4 RSH CKH C4_1 VDD VSS jd_ff
Xc4_2 C4_1 RSH CKH C4_2 VDD VSS jd_ff
Xl4 C4_2 RQH CKH L4 VDD VSS jd_ff fall=1
* bit 5: three periods
Xc5_1 S5 RSH CKH C5_1 VDD VSS jd_ff
Xc5_2 C5_1 RSH CKH C5_2 VDD VSS jd_ff
Xc5_3 C5_2 RSH CKH C5_3 VDD VSS jd_ff
* bit 6: three periods and a half
Xc6_1 S6 RSH CKH C6_1 VDD VSS jd_ff
Xc6_2 C6_1 RSH CKH C6_2 VDD VSS jd_ff
Xc6_3 C6_2 RSH CKH C6_3 VDD VSS jd_ff
Xl6 C6_3 RQH CKH L6 VDD VSS jd_ff fall=1
* bit 7: four periods and a half
Xc7_1 S7 RSH CKH C7_1 VDD VSS jd_ff mid=1
Xc7_2 C7_1 RSH CKH C7_2 VDD VSS jd_ff mid=1
Xc7_3 C7_2 RSH CKH C7_3 VDD VSS jd_ff mid=1
Xc7_4 C7_3 RSH CKH C7_4 VDD VSS jd_ff mid=1
Xl7 C7_4 RQH CKH L7 VDD VSS jd_ff mid=1 fall=1

* outputs: the falling-edge bits held at mid-scale while RQ is low; 2 kohm is a gate cell's drive
Bo0 O0 VSS V = v(RQH)*v(L0)
Bo1 O1 VSS V = v(C1_1)
Bo2 O2 VSS V = v(RQH)*v(L2)
Bo3 O3 VSS V = v(C3_2)
Bo4 O4 VSS V = v(RQH)*v(L4)
Bo5 O5 VSS V = v(C5_3)
Bo6 O6 VSS V = v(RQH)*v(L6)
Bo7 O7 VSS V = v(VDD) - v(RQH)*(v(VDD) - v(L7))
Ro0 O0 D0 2k
Ro1 O1 D1 2k
Ro2 O2 D2 2k
Ro3 O3 D3 2k
Ro4 O4 D4 2k
Ro5 O5 D5 2k
Ro6 O6 D6 2k
Ro7 O7 D7 2k
.ends jujcap_deskew_beh
