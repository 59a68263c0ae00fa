* CLK of the whole-DAC benches: from a 50 ohm source, 50 ps edges, 50% duty, period tck, rising 50%
* crossing of edge 0 at the pin at t0 (both defined by the deck).
Vclk clks 0 pulse(0 {vdd} {t0 - tck - 25p} 50p 50p {tck/2 - 50p} {tck})
Rclk clks CLK 50
