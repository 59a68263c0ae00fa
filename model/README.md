# Jujcap real-number model

`jujcap_model.sv` computes one output word a clock period, as the pipeline does. Every word starts at VRB
in stage -1 and shares up through stages 0 to 7, even words on path A and odd words on path B. Stage k of a
path and side takes its bit's level `V_k` (VRT or VRB, inverted on the N side) and leaves

    s_k = a_k s_(k-1) + (1 - a_k) V_k + residue (1 - a_k) (V_k - s_(k-1)),   a_k = 1/2 + e_k

The unit of stage 7 then shares with the output node, which keeps the previous word:

    y[n] = a x[n] + (1 - a) y[n-1] + kick0 + kick1 x[n]

with a and the hand-over step (kick0, kick1) of the word's own path. The driver gives
`gain (d + h3 d^3)` of the differential level d = y_P - y_N.

## Running it

You run it with Icarus:

    iverilog -g2012 -I model -o build/model.vvp model/jujcap_model.sv
    vvp -n build/model.vvp +params=PARAMS +codes=CODES +out=OUT [+noise] [+mismatch=SIGMA] [+seed=N]

CODES holds one code (0-255) a line. OUT gets one line a word: word number, code and differential output
(V). With `+noise`, every precharge adds kT/Cu, every share kT/(2 Cu) and the output share kT/(Cu + Cout),
each side on its own. `+mismatch` draws each unit's relative error from a normal distribution of that
sigma, once per run and seed.

## Clocked model

`jujcap_dac_model.sv` is the same pipeline as a clocked module with the equations of
`jujcap_equations.svh`. It takes the bit lines of the deskew register, and each stage reads its bit twice,
a quarter period into the register's window for it and a quarter period into the window's second half,
where it shares. A bit that moved between the two reads voids its word (the output is NaN). The word
leaves 6 periods after the rising edge that sampled it, as in the DAC. With no `+params` file the
parameters are ideal and the output is exactly (VRT - VRB)(2 code - 255)/256.

The testbench tb/dac_model_tb.sv drives 2000 random words into the register and checks the model's
output word by word at that latency. It runs on the register's RTL and on its gate netlist in the `rtl`
bench (model_rtl_failures, model_gl_failures).

## Parameters

PARAMS holds lines of `name path side stage value`, with path 0 for A and 1 for B, side 0 for P and 1 for
N, and zeros where an index does not apply. Names not listed stop the run.

| Name | Indices | Meaning | From |
|---|---|---|---|
| share_e | path, side, stage 0-7 | e_k of the pair (k-1, k) | top-plate capacitance of every unit, AC on the extracted array at 0.185 V |
| a_out | path | output recursion | period means of the driver's output while path A's stage 7 unit is precharged high and path B's low, taken back through the driver's static transfer, so it holds the driver's output pole as the sfdr bench's period means see it |
| residue | - | exp(-t/tau) of one share, t the quarter less its gap and edge | decay of a share between stages 3 and 4 |
| kick0, kick1 | path, side | hand-over step on the output node, offset (V) and slope with the level (V/V) | stage 7 units at five common levels taking turns on the driver's input |
| gain, h3 | - | driver gain and cubic term | held differential levels over the full scale |
| vrt, vrb, cu | - | reference levels and unit capacitance for kT/C | |

## Fitting the parameters

`python/model_bench.py` runs the block decks in `model/decks/` through the netlist that signoff hands it
(the extracted array, the driver's schematic) and writes the parameters to `model_params.txt` in its run
folder. Three command benches of signoff/jujcap.toml call it:

| Bench | Runs | Prints |
|---|---|---|
| model_caps | the array's capacitance deck alone, at every corner (under a minute) | the share errors and the unit size, for the row model_share_caps |
| model_fit | the block decks and the model on the sfdr bench's tone, at every corner (about 3 minutes) | the parameters, the model's SFDR, image, HD3 and circuit distortion |
| model | the same, the model with noise and mismatch on nine tones across the band and eight seeds, and the transistor sfdr deck on the same tone (about 25 minutes, tt only) | also sndr_min_db, the transistor run's SFDR and circuit distortion, and sfdr_gap_db |

The unit-size fault of the array (tests/cases/unit_size.patch) moves share_e of the pairs around stage 3
by about 4700 ppm, which the rows model_share_error (model_fit) and model_share_caps (model_caps, the bench the planted fault runs) catch.

## Not modelled

The reference levels are ideal, so the difference of VRT - VRB between quarters (odd against even stages)
is not in the model. Precharge settling and the switches' signal-dependent charge inside the pipeline are
left out, as are the driver's noise, the voltage dependence of the units (0.06 % over the reference span
at tt) and the A/B out-edge skew. The driver's output pole is held only as far as a_out holds it.
