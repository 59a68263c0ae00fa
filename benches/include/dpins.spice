* Jujcap D-pin and RSTN sources
* The pins are plain B-sources, because XSPICE bridges made ngspice take about 2.4 times as many Newton
* iterations over the whole DAC. Function arguments must not share a parameter's name (names are
* case-blind), so time is x here.

* edge number and time
.func dplast(x) {u(t0 + 2*nslow*tck - x) * floor((x - t0)/(2*tck)) + (1 - u(t0 + 2*nslow*tck - x)) * (nslow + floor((x - t0 - 2*nslow*tck)/tck))}
.func dptime(n) {t0 + 2*tck*n*u(nslow - 0.5 - n) + (2*tck*nslow + tck*(n - nslow))*u(n - nslow + 0.5)}
.func dpgap(n) {dptime(n + 1) - dptime(n)}

* bit of a word, 50 ps ramp
.func dpbit(c, k) {floor(c / pow(2, k) + 1e-6) - 2 * floor(c / pow(2, k + 1) + 1e-6)}
.func dpramp(y) {min(1, max(0, y/0.05))}

* edge state as node voltages
* Edge number, phase, gap and the two words are node voltages, because nested .func calls are expanded in
* place and cost more than the transistor models.
Bdpn dp_n 0 V = dplast(time)
Bdpq dp_q 0 V = 1e9*(time - dptime(floor(v(dp_n) + 0.5)))
Bdpg dp_g 0 V = 1e9*dpgap(floor(v(dp_n) + 0.5))
Bdpw dp_w 0 V = word(max(0, floor(v(dp_n) + 0.5)))
Bdpv dp_v 0 V = word(max(0, floor(v(dp_n) + 0.5) + 1))

* pin level between edges
.func dpwave(q, g, bl, bn) {bl + (1 - 2*bl)*dpramp(q - 1e9*th) + (bl - bn)*dpramp(q - g/2) + (2*bn - 1)*dpramp(q - g + 1e9*tsu)}
.func dplevel(k) {dpwave(v(dp_q), v(dp_g), dpbit(v(dp_w), k), dpbit(v(dp_v), k))}

* pin sources through 50 ohm
Bdp0 dp_s0 0 V = vdd*dplevel(0)
Bdp1 dp_s1 0 V = vdd*dplevel(1)
Bdp2 dp_s2 0 V = vdd*dplevel(2)
Bdp3 dp_s3 0 V = vdd*dplevel(3)
Bdp4 dp_s4 0 V = vdd*dplevel(4)
Bdp5 dp_s5 0 V = vdd*dplevel(5)
Bdp6 dp_s6 0 V = vdd*dplevel(6)
Bdp7 dp_s7 0 V = vdd*dplevel(7)
Rdp0 dp_s0 D0 50
Rdp1 dp_s1 D1 50
Rdp2 dp_s2 D2 50
Rdp3 dp_s3 D3 50
Rdp4 dp_s4 D4 50
Rdp5 dp_s5 D5 50
Rdp6 dp_s6 D6 50
Rdp7 dp_s7 D7 50

* RSTN low through the first edge
Brst rst_s 0 V = vdd*dpramp(1e9*(time - t0 + tck*(1 + u(nslow - 0.5)) - th))
Rrst rst_s RSTN 50
