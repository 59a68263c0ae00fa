* Deskew register views
.param vdd=1.2 fclk=2.5e8
.param tck = {1/fclk}
.param t0 = {3*tck}
.param tsu = 0.6n th = 0.6n
.param nslow = 0
.func word(n) {floor(127.5 + 127.5 * sin(2 * pi * 31 * n / 128) + 0.5)}
.include benches/include/dpins.spice

* supply, clock and bit-line loads
Vdd VDD 0 {vdd}
Vclk CLK 0 pulse(0 {vdd} {t0 - tck - 25p} 50p 50p {tck/2 - 50p} {tck})
Xreg CLK RSTN D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD 0 jujcap_deskew
C0 Q0 0 20f
C1 Q1 0 20f
C2 Q2 0 20f
C3 Q3 0 20f
C4 Q4 0 20f
C5 Q5 0 20f
C6 Q6 0 20f
C7 Q7 0 20f

.option method=trap reltol=1e-3
.tran 20p 100n
.control
set num_threads=1
run
wrdata lines.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.endc
.end
