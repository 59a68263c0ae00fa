* Whole-DAC bench clock
Vclk clks 0 pulse(0 {vdd} {t0 - tck - 25p} 50p 50p {tck/2 - 50p} {tck})
Rclk clks CLK 50
