* Whole-DAC bench pins

* supply
Vdd VDD 0 {vdd}

* references and bias current
Vreft vreft_src 0 0.27
Rreft vreft_src VREFT 50
Vrefb vrefb_src 0 0.10
Rrefb vrefb_src VREFB 50
Vbias vbias 0 {vdd}
Ibias vbias IBIAS 50u

* next-stage load
Clp OUTP 0 2p
Cln OUTN 0 2p
Rl OUTP OUTN 1k
