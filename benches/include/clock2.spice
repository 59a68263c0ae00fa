* Two-rate bench clock

* slow edges, then fast from t1
.param t1 = {t0 + 2*nslow*tck}
Vclks clkslow 0 pulse(0 {vdd} {t0 - 2*tck - 25p} 50p 50p {tck - 50p} {2*tck})
Vclkf clkfast 0 pulse(0 {vdd} {t1 - tck - 25p} 50p 50p {tck/2 - 50p} {tck})
* Hand over at t1 - tck/4, where both sources are low.
Bclk clks 0 V = time < t1 - tck/4 ? v(clkslow) : v(clkfast)
Rclk clks CLK 50
