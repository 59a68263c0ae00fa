* Supplies, references, bias and load of the whole-DAC benches

* supply
Vdd VDD 0 {vdd}

* array levels through 50 ohm, and the bias current into its pin
Vreft vreft_src 0 0.27
Rreft vreft_src VREFT 50
Vrefb vrefb_src 0 0.10
Rrefb vrefb_src VREFB 50
Vbias vbias 0 {vdd}
Ibias vbias IBIAS 50u

* next stage: 2 pF per side, 1 kohm across
Clp OUTP 0 2p
Cln OUTN 0 2p
Rl OUTP OUTN 1k
