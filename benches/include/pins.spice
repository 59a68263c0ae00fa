* Supplies, clock, references, bias and load of the whole-DAC benches. The deck defines tck (clock period)
* and t0 (the rising 50% crossing of CLK edge 0 at the pin) and instantiates the DAC on these nets:
*   CLK D0..D7 VREFT VREFB IBIAS OUTP OUTN VDD, ground 0.
Vdd VDD 0 {vdd}
* CLK from a 50 ohm source, 50 ps edges, 50% duty.
Vclk clks 0 pulse(0 {vdd} {t0 - tck - 25p} 50p 50p {tck/2 - 50p} {tck})
Rclk clks CLK 50
* The array levels (architecture, Pins) and the bias current into the pin.
Vreft VREFT 0 0.27
Vrefb VREFB 0 0.10
Vbias vbias 0 {vdd}
Ibias vbias IBIAS 50u
* The next stage: 2 pF per side, 1 kohm across.
Clp OUTP 0 2p
Cln OUTN 0 2p
Rl OUTP OUTN 1k
