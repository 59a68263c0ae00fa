# Jujcap datasheet

Jujcap is an 8-bit, 250 MS/s differential switched-capacitor pipeline DAC in IHP SG13G2 (sg13_lv MOS,
cap_cmim, rppd). You give it an offset-binary word on every rising clock edge, and it drives 300 mVpp
differential full scale into the next stage of a sensor-link transmitter. It runs from one supply of
1.08-1.32 V over -40 to 125 C.

The array is a pipeline of equal stages, one for each bit and a dummy stage -1. Each stage has two equal MIM
units per side that take turns: while one unit is precharged to the top or bottom reference by its bit, the
other shares its charge first with the previous stage and then with the next, LSB first. One word leaves
every clock period, and the last stage holds `VRB + (VRT - VRB) code / 256` on each side, inverted on the N
side. An open-loop driver buffers the array's output node into the load.

Every figure in this datasheet is a simulation. The capacitor array is drawn, and every bench that contains
it simulates its extracted netlist (capacitance only). The clock generator, stage buffers, reference
buffers, bias and driver are simulated from their schematics with wire-load estimates. The deskew register
is simulated as its gate netlist in the sfdr run at tt and 250 MS/s, which gives the power figure. Every other
whole-DAC run uses a behavioural view of the register with the same bits and a clock-to-output of about
0.4 ns, the slow corner's figure. Model figures come from the real-number model, with its parameters fitted to block simulations. Each table says which of these
its figures are and names its run.

## Block diagram

```
 D[7:0], RSTN --> [deskew]  bit k delayed by its stage's half periods (sg13g2_stdcell)
             | D0..D7 (one line per stage)
 CLK -50R-> [clkgen]--Q0..Q3, H0..H3 (quarter and bridged phases of 2T)--+
             | CKD (logic clock)                                        |
             v                                                          v
          [stagebuf x9: stage -1..7] -- SN, PH, PL, EQ (+bars) per path A/B --> [array]
 VREFT -> [refbuf T] --VRT (+decap)-------------------------------------> [array]
 VREFB -> [refbuf B] --VRB (+decap)-------------------------------------> [array]
 IBIAS -> [bias] -> tails of driver, refbufs              array AOUTP/AOUTN
                                                                 |
                                                    [driver] <---+
                                                       |--> OUTP/OUTN: 2 pF per side, 1 kohm across
```

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V | one supply for the analog blocks and the logic |
| CLK | in | CMOS | up to 250 MHz (400 MHz is a stretch target), from 50 ohm with 50 ps edges; the rising edge samples D |
| D[7:0] | in | CMOS | offset binary, D7 the MSB, sampled on the rising CLK edge (see Timing) |
| RSTN | in | CMOS, active low | synchronous reset, sampled as D is |
| VREFT, VREFB | in | 0.27 V and 0.10 V | the array's reference levels; each pin sources about 35 uA, the replica's 15 uA and the level shift's 20 uA |
| IBIAS | in | 50 uA into the pin | NMOS diode to VSS |
| OUTP, OUTN | out | common mode about 0.30 V | 300 mVpp differential full scale into 2 pF per side and 1 kohm across |

While RSTN is low at a rising CLK edge, every register of the deskew register loads mid-scale 0x80
(+0.5 LSB), the registers on the falling edge included. Every register output is known one whole period
after RSTN falls, and the output settles at +0.5 LSB after the latency.

## Operating conditions

| Condition | Value |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Temperature | -40 to 125 C |
| Clock | 250 MHz, 50 ps edges, from 50 ohm |
| VREFT, VREFB | 0.27 V and 0.10 V, each from 50 ohm |
| IBIAS | 50 uA |
| Load | 2 pF from each output to VSS and 1 kohm across |

The simulated corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 125 C) and ff_hot
(1.32 V, 125 C), with the kit's MOS, resistor and capacitor corners of the same name. The static bench adds
8 mismatch samples at each corner.

## Transfer function

Code n gives

    v(OUTP) - v(OUTN) = G (VREFT - VREFB) (2n - 255) / 256

after a latency of 6 periods, where G is the driver's gain (0.83 to 0.97 over the corners, 0.91 at tt).
The array's output node keeps part of the previous word, so each output word is

    y[n] = a x[n] + (1 - a) y[n-1]

with a of about 0.66 to 0.68 as the driver's period means see it (0.6645 from the sfdr run at tt). This is a
linear first-order low-pass on the samples with unity gain at DC. It lowers a tone at bin 31 of 128 by about
3.9 dB and one near Nyquist by about 6.1 dB against one at low frequency. If you need a flat response, put the
inverse filter, x[n] = (y[n] - (1 - a) y[n-1]) / a, in front of the DAC in your digital path.

## Timing

A word sampled on rising CLK edge n appears on OUTP-OUTN for the period whose output switch closes 6 periods
after that edge. The latency bench checks that it is fixed over words, bits and both ping-pong paths.

The deskew register samples D and RSTN on CKD, the clock generator's copy of CLK. Their setup and hold at the
CLK pin are the routed register's figures at CKD (flow/run_flow.sh, 4.0 ns clock, slow and fast Liberty with
a 5 % derate, the worse of both) with the CLK-to-CKD delay added. The least delay (97 ps, ff_hot) is taken
against setup and the greatest (193 ps, ss_hot) against hold, because a later CKD edge samples later.

| Pin | Setup at CKD (ns) | Hold at CKD (ns) | Setup at CLK (ns) | Hold at CLK (ns) |
|---|---|---|---|---|
| D[7:0] | 0.078 | 0.183 | -0.019 | 0.376 |
| RSTN | 0.373 | 0.046 | 0.275 | 0.239 |

These are from `signoff sim signoff/jujcap.toml flow` of 2026-12-23. Keep D and RSTN valid from 0.6 ns
before to 0.6 ns after each rising CLK edge at the pin, which is how every whole-DAC bench drives them (with
the complement of each bit outside that window). The CLK-to-CKD delay was simulated with 200 fF on CKD,
more than the routed register's one clock buffer, so the hold figures are safe and the setup figures a
little optimistic.

The clock generator and stage buffers alone (benches/blocks/timing_phases.sp at each corner, schematic,
runs of 2026-12-22):

| Figure | tt | ss_cold | ss_hot | ff_hot | Budget |
|---|---|---|---|---|---|
| CLK to CKD (ps) | 125 | 186 | 193 | 97 | - |
| Gap between quarters, least (ps) | 141 | 205 | 168 | 103 | at least 80 |
| Gap between quarters, most (ps) | 152 | 218 | 200 | 113 | at most 250 |
| Shortest quarter (ns) | 1.845 | 1.781 | 1.801 | 1.888 | at least 1.75 |
| Non-overlap, least (ps) | 118 | 167 | 131 | 89 | at least 80 |
| Slowest edge (ps) | 61 | 80 | 93 | 54 | at most 100 |
| Complement skew (ps) | 4.0 | 7.9 | 6.1 | 4.5 | at most 20 |
| Output-switch A/B skew (ps) | 2.9 | 7.8 | 9.0 | 1.8 | at most 10 |
| Power (mW) | 1.28 | 1.01 | 1.02 | 1.73 | at most 2 (tt) |

## Performance

<!-- results-table -->
From the CI run, `make test` on a clean clone of commit 5d1e3b9 (2026-12-24, 86 minutes on 8 cores): build/signoff/jujcap/spec/values.csv of that run, generated into this table by
python/results_table.py. Netlist: as signoff reports it. Every bench that contains the array
simulates its extracted netlist (capacitance only); the column "From" says whether a figure
is the model's, or a simulation of the extracted array and of schematics.

| Row | What | Limit | tt | Worst (where) | From | Status |
|---|---|---|---|---|---|---|
| dnl | DNL, largest \|DNL\| of the static ramp, array alone, untrimmed | at most 0.5 LSB | 0.351 | 0.484 (ff_hot 250 MS/s sample 5) | extracted (array alone) | met |
| inl | INL, largest \|INL\| of the static ramp, array alone, untrimmed | at most 1 LSB | 0.183 | 0.274 (ff_hot 250 MS/s sample 5) | extracted (array alone) | met |
| sfdr | SFDR, whole DAC, 128-point coherent tone at bin 31, 250 MS/s | at least 42 dBc | 55.7 | 50.4 (ss_hot 250 MS/s) | extracted array, schematic elsewhere | met |
| settle | Last stage settling error at the end of its phase, 250 MS/s | at most 0.5 LSB | 0.255 | 0.359 (ss_cold 250 MS/s) | extracted array, schematic elsewhere | met |
| swing | Full-scale differential swing against 300 mVpp, untrimmed | -1.5 to 1.5 dB | 0.0508 | -0.642 (ff_hot 250 MS/s) | extracted array, schematic elsewhere | met |
| latency | Latency spread over words and ping-pong paths (fixed latency) | at most 0 cycles | 0 | 0 (tt 250 MS/s) | extracted array, schematic elsewhere | met |
| power | Total power while converting the SFDR tone, 250 MS/s | at most 10 mW | 7.12 | 7.12 (tt 250 MS/s) | extracted array, schematic elsewhere | met |
| refbuf_stability | Overshoot of VRT and of VRB for a 2 mV step at each reference pin, with the array's load and decap (stability of the buffers' loops) | at most 10 % | 4.88 | 5.01 (ff_hot 250 MS/s) | schematic | met |
| model_sfdr | \|model SFDR - transistor SFDR\| at the same tone | at most 3 dB | 1.24 | 1.24 (tt 250 MS/s) | model; extracted array | met |
| rtl | Deskew register bench failures | at most 0 failures | 0 | 0 (tt) | RTL and gates | met |
| flow_period | Clock period that the flow constrains the deskew register to | at most 4 ns | 4 | 4 (tt) | routed | met |
| flow_setup | Deskew register setup slack after routing, worst of the slow and fast corners with a 5% derate | at least 0 ns | 0.228 | 0.228 (tt) | routed | met |
| flow_hold | Deskew register hold slack after routing, worst of the slow and fast corners with a 5% derate | at least 0 ns | 0.156 | 0.156 (tt) | routed | met |
| flow_violations | Deskew register DRC, antenna and routing violations | at most 0 violations | 0 | 0 (tt) | routed | met |
| sndr_model | SNDR across the Nyquist band on the model with kT/C noise and capacitor mismatch | at least 46 dB | 45.1 | 45.1 (tt 250 MS/s) | model | missed (stretch) |
| sfdr_400 | SFDR, whole DAC on transistors, 400 MS/s | at least 40 dBc | - | - | - | no value in this run (stretch: a run gave none; see below) |
| static_monotonic | Least step between consecutive codes in any pairing of paths A and B (below 0: not monotonic) | at least 0 LSB | 0.649 | 0.516 (ff_hot 250 MS/s sample 5) | extracted (array alone) | met |
| static_sfdr_mismatch | SFDR of the bin-31 tone built from each sample's path-A and path-B static levels (even words on A) | at least 42 dBc | 55 | 52.2 (ff_hot 250 MS/s sample 7) | extracted (array alone) | met |
| model_share_error | Largest charge-sharing error a - 1/2 of any stage pair in the model's parameters, from the array's capacitances at mid level, against the share-ratio limit | at most 100 ppm | 8.52 | 8.53 (ff_hot 250 MS/s) | model | met |
| model_share_caps | The share error of the row model_share_error from the capacitance deck alone, the short bench that the unit-size fault runs | at most 100 ppm | 8.52 | 8.53 (ff_hot 250 MS/s) | model | met |
| latency_events_seen | Code steps and single-bit pulses whose output step is seen at no lag near the latency | at most 0 events | 0 | 0 (tt 250 MS/s) | extracted array, schematic elsewhere | met |
<!-- /results-table -->

The tables of this section are drawn by `make tables` from a finished CI run, here the CI run of commit
5d1e3b9, as is the README's results table.

Whole DAC at each corner, from the same run (sfdr bench, 128 period means, tone at bin 31, extracted
array, schematic elsewhere), drawn into this table by python/datasheet_tables.py:

<!-- corner-table -->
| Corner | SFDR 250 MS/s (dBc) | SNDR (dB) | HD3 (dBc) | Image (dBc) | Circuit (dBc) | Power 250 MS/s (mW) | SFDR 400 MS/s (dBc) |
|---|---|---|---|---|---|---|---|
| tt | 55.7 | 48.5 | -55.7 | -70.4 | 54.9 | 7.12 | 56.2 |
| ss_cold | 55.0 | 48.4 | -55.0 | -66.5 | 53.4 | 5.48 | 7.1 |
| ss_hot | 50.4 | 41.7 | -52.8 | -53.6 | 50.1 | 5.65 | no value |
| ff_hot | 52.0 | 47.5 | -52.0 | -75.6 | 50.3 | 8.30 | 52.6 |
<!-- /corner-table -->

Circuit is the largest spur of the output less an ideal DAC of the same codes, with gain, offset and the
output recursion fitted, against the tone. At tt it shows the margin better than SFDR, because the
quantised tone alone gives 57.4 dBc.

At ss_hot the largest spurs sit beside the tone (bins 30 and 32). They come from the bench's own start, not
from a power-up. The bench starts from a DC operating point with the supply already up, and the references
then move from that point to their level under the array's switching load. It records 128 words after a
lead-in of 18 words, and at ss_hot the gain is still 3 % high in words 16 to 23 and 1.2 % in words 24 to 31,
settling with a time constant of about 8 words (CI run of commit 8fc2ebb, read from its sfdr waveform). The
same run at ss_hot with a lead-in of 42 words (run build/signoff/leadin_sshot of 2026-12-23, a copy with only
the lead-in changed) gives SFDR 54.2 dBc, SNDR 48.0 dB and image -69.6 dBc, so the steady-state figures at
ss_hot are those.

## Model

The real-number model (model/jujcap_model.sv) computes one output word a period from the pipeline's
equations: a per-stage charge-sharing error, the output recursion, a settling constant, the hand-over step
on the output node, the A/B path difference and the driver's gain and HD3. Its parameters are fitted at each
corner by the `model_fit` bench to block simulations of the extracted array and the driver. The `model`
bench at tt also runs the transistor sfdr deck on the same tone and compares the two.

From the same run (`model` at tt, `model_fit` at each corner), drawn into this table by
python/datasheet_tables.py. These are model figures unless the column says transistors.

<!-- model-table -->
| Figure at tt | Model | Transistors |
|---|---|---|
| SFDR, bin 31 of 128 (dBc) | 54.29 | 55.53 |
| Circuit distortion (dBc) | 54.15 | 53.24 |
| HD3 (dBc) | -54.29 | - |
| Image at fs/2 - fin (dBc) | -73.24 | - |
| SNDR, least over 9 tones and 8 seeds (dB) | 45.13 | - |
| SNDR, mean (dB), against the transistor run's one tone | 46.37 | 48.74 |
| Gap of SFDR, model against transistors (dB) | 1.24 | |

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Largest share error (ppm) | 8.5 | 7.8 | 7.8 | 8.5 |
| Output recursion a, path A | 0.6750 | 0.6778 | 0.6852 | 0.6668 |
| Share time constant (ps) | 55.6 | 97.0 | 103.8 | 47.2 |
| Hand-over step slope (ppm) | 3223 | 3931 | 4461 | 4369 |
| Hand-over step, A against B (uV) | 140.1 | 171.7 | 173.8 | 169.1 |
| Driver gain | 0.9063 | 0.9686 | 0.8585 | 0.8348 |
| Driver HD3, held levels at full scale (dBc) | -47.3 | -47.8 | -47.5 | -44.7 |
| Model SFDR (dBc) | 54.3 | 54.7 | 54.3 | 52.2 |
<!-- /model-table -->

Across the band the model's SFDR is set by the driver's HD3 at low tones (47.4 dBc at 1.7 MHz at tt) and
rises towards Nyquist, where the output recursion makes the tone smaller at the driver. The sweeps over the
corners, the supply ends, tones and 200 mismatch seeds are in [Model sweeps](sweeps.md).

The unit-size fault (tests/cases/unit_size.patch, stage 3's units 13.7 um instead of 14 um) moves the
model's share error of the pairs around stage 3 to 4672 ppm against 100 and its image from -75 to -70 dBc
(a copy of 2026-12-23, before a_out was read from the driver's period means). The row model_share_caps
of model_caps catches it in CI.

## Power

Power at tt from the block benches of the same run. Each block is simulated alone with its own loads, so
the parts do not add up exactly to the whole DAC's figure.

<!-- power-table -->
| Part at tt | Bench | Power (mW) |
|---|---|---|
| Analog blocks at their operating point (bias, reference buffers, driver) | bias_currents | 4.75 |
| Driver alone, converting a full-scale tone | driver_hd | 3.02 |
| Reference buffers alone, under the array's load | refbuf_tran | 1.55 |
| Clock generator and stage buffers with their loads | timing_phases | 1.82 |
| Whole DAC converting the SFDR tone | sfdr | 7.12 |
<!-- /power-table -->

The specification holds power at 10 mW at the typical corner.

## Plots

Drawn by `make plots` (python/plots.py) from the run named in the results table: extracted array,
schematic elsewhere.

![Output spectrum at tt, 250 MS/s, tone at bin 31 of 128](plots/sfdr_tt.png)

![Output spectrum at the worst corner for SFDR, 250 MS/s](plots/sfdr_worst.png)

![DNL and INL of the 8 mismatch samples at the worst corner for DNL](plots/static_samples.png)

![DNL in the four pairings of paths A and B and INL of each path, tt, mismatch sample 1](plots/static_tt.png)

![Array output stepping between codes at 125 and 250 MS/s, tt](plots/settle_tt.png)

![The drawn capacitor array jj_array, 384 x 64.4 um (make layout; layout/png.py)](plots/layout_jj_array.png)

## Known limitations

- Low tone frequencies. The driver's HD3 (-47 to -48 dBc at full scale at tt, held levels) sets the SFDR of
  low tones. The model gives 47.4 dBc at 1.7 MHz at tt and 44.7 dBc at ff_hot ([Model sweeps](sweeps.md)).
  At bin 31 of 128 the output recursion makes the tone smaller at the driver, so HD3 is lower there.
- SNDR on the model is 45.0-46.4 dB across the band at tt, against the stretch target of 46 dB. The
  driver's HD3 and the quantisation share that budget.
- Start-up. After a fast supply ramp the output is not valid until the bias and both reference buffers
  have started. The bias mirrors charge first from the 50 uA pin current, and then each buffer's replica
  node charges from its 15 uA. This takes longer than 160 ns at every corner. No start-up time is given,
  because no power-up run of the whole DAC has been made for this datasheet.
- 400 MS/s works at tt and ff_hot only. At ss the clock generator's divide-by-two does not divide cleanly
  at a 1.25 ns half period, so the DAC does not convert.
- Block budgets not yet met, each on the pending list with its best figure: the array's share ratio (the
  tops' voltage-dependent capacitance), the spread of VRT - VRB between odd and even quarters, the driver's
  HD3 and input capacitance, and the output switch's level-dependent charge. The rows of the specification
  are met with them.
- The 50 ohm driver for a later release is not built.

## Blocks

| Block | Contents | Devices |
|---|---|---|
| deskew | SystemVerilog (rtl/), 29 bit registers on rising and falling edges and one that retimes RSTN for the falling-edge ones, in sg13g2_stdcell | 70 cells (30 flip-flops) |
| clkgen | input inverter, cross-coupled NOR non-overlap pair with rppd RC, parity latches, four quarter phases Q0-Q3 and four bridged phases H0-H3, CKD; drawn from gate cells | 91 MOS, 2 rppd |
| stagebuf (x7), stagebuf_7, stagebuf_m1 | per path a bit latch, an rppd delay that ends the eq pulse, NAND and NOR input gates, phase splitters and drivers for SN, EQ, PH, PL and complements; drawn from gate cells | 136 / 140 / 44 MOS, 2 / 2 / 0 rppd |
| array (drawn) | stages -1 to 7, paths A and B, sides P and N: 36 units of 296 fF cap_cmim with their transmission gates, 16 eq gates and 2 off ones at stage -1, a dummy column at each end | 384 x 64.4 um |
| refbuf (x2) | NMOS follower with a cascoded replica that sets its level, PMOS shunt, rppd sink, compensation 3.5 kohm and 4 pF, 60 pF decap | 13 MOS, 4 rppd, 4 cap_cmim |
| driver | degenerated PMOS pair 64/0.13 um, tails 2 x 1.25 mA at L 1 um, rppd loads 253 ohm | 5 MOS, 3 rppd |
| bias | NMOS mirrors at L 8 um from the 50 uA pin current | 4 MOS, 1 cap_cmim |
