* Supplies, references, bias and load of the whole-DAC benches (the clock is in clock.spice or, for the
* settle bench's two rates, clock2.spice). The deck instantiates the DAC on these nets:
*   CLK D0..D7 VREFT VREFB IBIAS OUTP OUTN VDD, ground 0.
Vdd VDD 0 {vdd}
* The array levels (architecture, Pins) and the bias current into the pin.
Vreft VREFT 0 0.27
Vrefb VREFB 0 0.10
Vbias vbias 0 {vdd}
Ibias vbias IBIAS 50u
* The next stage: 2 pF per side, 1 kohm across.
Clp OUTP 0 2p
Cln OUTN 0 2p
Rl OUTP OUTN 1k
