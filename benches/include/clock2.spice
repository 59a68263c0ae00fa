* CLK of the settle bench's two-rate run: from a 50 ohm source, 50 ps edges, 50% duty. Rising edges
* 0..nslow-1 are 2 tck apart from t0 (fclk/2), the rest tck apart from t1 = t0 + 2 nslow tck (fclk), as
* benches/include/dpins.spice places D. The hand-over from the slow to the fast source is at t1 - tck/4,
* where both are low (the slow one since t1 - tck, the fast one since t1 - tck/2).
.param t1 = {t0 + 2*nslow*tck}
Vclks clkslow 0 pulse(0 {vdd} {t0 - 2*tck - 25p} 50p 50p {tck - 50p} {2*tck})
Vclkf clkfast 0 pulse(0 {vdd} {t1 - tck - 25p} 50p 50p {tck/2 - 50p} {tck})
Bclk clks 0 V = time < t1 - tck/4 ? v(clkslow) : v(clkfast)
Rclk clks CLK 50
