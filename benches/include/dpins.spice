* D-pin word source shared by the whole-DAC benches.
* The deck defines, before including this file:
*   .param tck = {1/fclk}   clock period
*   .param t0 = ...         time of rising CLK edge 0 (50% crossing at the CLK pin)
*   .param tsu = ... th = ...   the datasheet's setup and hold of D at the CLK pin
*   .func word(n) {...}     the word sampled at rising edge n (n >= 0; words before edge 0 are word(0))
*   .param nslow = ...      0 for one rate; the settle bench's two-rate run sets N: edges 0..N-1 are 2 tck
*                           apart, the rest tck apart from edge N at t1 = t0 + 2 N tck (benches/include/
*                           clock2.spice makes the same clock)
* Each D pin carries its bit of word(n) from tsu before edge n to th after it, and the complement of that
* bit outside this window (a D-pin that is only valid inside the promised window;
* second review of the plan, case 2). Edges are 50 ps (XSPICE bridges, 1 ps delay), levels 0 and vdd.
* (ngspice's .func takes no ternary or logic operators here: u() is the unit step, 1 when its argument > 0.)
* (Names are case-blind: a function argument must not share a parameter's name, so x is time here.)
* dpedge: the edge nearest time x; dptime: the time of edge n.
.func dpedge(x) {max(0, u(t0 + (2*nslow-1)*tck - x) * floor((x-t0)/(2*tck) + 0.5) + u(x - t0 - (2*nslow-1)*tck) * (nslow + floor((x-t0-2*nslow*tck)/tck + 0.5)))}
.func dptime(n) {t0 + 2*tck*n*u(nslow - 0.5 - n) + (2*tck*nslow + tck*(n - nslow))*u(n - nslow + 0.5)}
.func dpphase(x) {x - dptime(dpedge(x))}
.func dpvalid(x) {u(dpphase(x) + tsu) * u(th - dpphase(x))}
.func dpbit(c, k) {floor(c / pow(2, k) + 1e-6) - 2 * floor(c / pow(2, k + 1) + 1e-6)}
.func dplevel(x, k) {dpvalid(x) * dpbit(word(dpedge(x)), k) + (1 - dpvalid(x)) * (1 - dpbit(word(dpedge(x)), k))}
Bdp0 dp_a0 0 V = dplevel(time, 0)
Bdp1 dp_a1 0 V = dplevel(time, 1)
Bdp2 dp_a2 0 V = dplevel(time, 2)
Bdp3 dp_a3 0 V = dplevel(time, 3)
Bdp4 dp_a4 0 V = dplevel(time, 4)
Bdp5 dp_a5 0 V = dplevel(time, 5)
Bdp6 dp_a6 0 V = dplevel(time, 6)
Bdp7 dp_a7 0 V = dplevel(time, 7)
.model dp_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model dp_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)
Adp_in [dp_a0 dp_a1 dp_a2 dp_a3 dp_a4 dp_a5 dp_a6 dp_a7] [dp_d0 dp_d1 dp_d2 dp_d3 dp_d4 dp_d5 dp_d6 dp_d7] dp_in
Adp_out [dp_d0 dp_d1 dp_d2 dp_d3 dp_d4 dp_d5 dp_d6 dp_d7] [dp_s0 dp_s1 dp_s2 dp_s3 dp_s4 dp_s5 dp_s6 dp_s7] dp_out

* 50 ohm source impedance of each D pin
Rdp0 dp_s0 D0 50
Rdp1 dp_s1 D1 50
Rdp2 dp_s2 D2 50
Rdp3 dp_s3 D3 50
Rdp4 dp_s4 D4 50
Rdp5 dp_s5 D5 50
Rdp6 dp_s6 D6 50
Rdp7 dp_s7 D7 50
