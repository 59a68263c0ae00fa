# Jujcap datasheet (drawn array, schematic elsewhere)

8-bit, 250 MS/s differential switched-capacitor pipeline DAC, IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd),
one supply of 1.08-1.32 V, -40 to 125 C. Transmit DAC of an industrial and automotive sensor link.

**Status of the figures.** Every figure here is a transistor-level simulation. The capacitor array is drawn
(layout/jj_array.tcl) and every bench that contains it simulates its extracted netlist (capacitance only);
the clock generator, stage buffers, reference buffers, bias and driver are simulated from their schematics
with wire-load estimates. The results table marks each row "extracted" or "schematic" and names its run. No
figure comes from a model yet.

## Pins

| Pin | Dir | Level | Note |
|---|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V | one supply |
| CLK | in | CMOS, up to 250 MHz (400 MHz stretch) | from 50 ohm, 50 ps edges; the rising edge samples D |
| D[7:0] | in | CMOS | offset binary, D7 the MSB; valid from 0.6 ns before to 0.6 ns after each rising CLK edge at the pin (the window every whole-DAC bench drives; see Timing) |
| RSTN | in | CMOS, low active | synchronous, with the same window as D: while it is low, every register of the deskew register loads mid-scale 0x80 (+0.5 LSB), the half-period ones at the falling edge; each of its outputs is known one whole period after RSTN falls, and the output settles at +0.5 LSB after the latency |
| VREFT, VREFB | in | 0.27 V / 0.10 V | the array levels themselves; each pin takes its buffer's replica current (about 20 uA, flowing out of the pin) |
| IBIAS | in | 50 uA into the pin | NMOS diode to VSS, about 0.50 V |
| OUTP, OUTN | out | CM about 0.30 V | 300 mVpp differential full scale (nominal; 275 mVpp simulated at tt, see Performance) into 2 pF per side and 1 kohm across |

## Transfer function

Code n (offset binary) gives v(OUTP) - v(OUTN) = G dV (2n - 255) / 256 with dV = VREFT - VREFB and driver
gain G (about 0.88), after a latency of 6 periods from the sampling edge. The output node of the array
keeps the previous word: each output word is y[n] = a x[n] + (1 - a) y[n-1] with a = Cu / (Cu + Cout) of
about 0.79 (linear, unity at DC; it lowers a tone at bin 31 of 128 by about 2.2 dB).

## Timing

Latency: a word sampled at rising CLK edge n is on OUTP-OUTN for the period whose output switch closes
6 periods after that edge (the latency bench's cross-correlation; latency_cycles in the results' run).

D and RSTN are sampled by the deskew register on CKD, the clock generator's copy of CLK. Their setup and
hold at the CLK pin are the routed register's figures at CKD (flow/run_flow.sh, 4.0 ns, slow and fast
Liberty with a 5 % derate, the worst of both) with the CLK-to-CKD delay of the table below added: the
least delay (97 ps, ff_hot) against setup and the greatest (193 ps, ss_hot) against hold. Run:
`signoff sim signoff/jujcap.toml flow` of 2026-12-23.

| Pin | Setup at CKD (ns) | Hold at CKD (ns) | Setup at CLK (ns) | Hold at CLK (ns) |
|---|---|---|---|---|
| D[7:0] | 0.078 | 0.183 | -0.019 | 0.376 |
| RSTN | 0.373 | 0.046 | 0.275 | 0.239 |

Every whole-DAC bench drives D and RSTN valid from 0.6 ns before to 0.6 ns after each rising CLK edge at
the pin (the complement of each D bit outside that window), which covers both. The CLK-to-CKD delay was
simulated with 200 fF on CKD, more than the routed register's one clock buffer, so the delay is slightly
overstated: the hold figures are safe and the setup figures a little optimistic.

Clock generator and stage buffers alone (benches/blocks/timing_phases.sp, `signoff sim ... timing_phases`
at each corner, schematic, runs of 2026-12-22 00:10-00:20 UTC):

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
From the CI run, `make test` on a clean clone of commit 4897a6b (2026-12-23, 91 minutes on 8 cores): build/signoff/jujcap/spec/values.csv of that run, generated into this table by
python/results_table.py. Netlist: as signoff reports it. Every bench that contains the array
simulates its extracted netlist (capacitance only); "configured" marks the static bench, which
holds the extracted array alone, and "schematic" a bench whose other blocks are schematics.

| Row | What | Limit | tt | Worst (where) | Netlist | Status |
|---|---|---|---|---|---|---|
| dnl | DNL, largest \|DNL\| of the static ramp, array alone, untrimmed | at most 0.5 LSB | 0.351 | 0.484 (ff_hot 250 MS/s sample 5) | configured | met |
| inl | INL, largest \|INL\| of the static ramp, array alone, untrimmed | at most 1 LSB | 0.183 | 0.274 (ff_hot 250 MS/s sample 5) | configured | met |
| sfdr | SFDR, whole DAC, 128-point coherent tone at bin 31, 250 MS/s | at least 42 dBc | 55.5 | 50.3 (ss_hot 250 MS/s) | schematic | met |
| settle | Last stage settling error at the end of its phase, 250 MS/s | at most 0.5 LSB | 0.0694 | 0.451 (ss_hot 250 MS/s) | schematic | met |
| swing | Full-scale differential swing against 300 mVpp, untrimmed | -1.5 to 1.5 dB | 0.045 | -0.649 (ff_hot 250 MS/s) | schematic | met |
| latency | Latency spread over words and ping-pong paths (fixed latency) | at most 0 cycles | 0 | 0 (tt 250 MS/s) | schematic | met |
| power | Total power while converting the SFDR tone, 250 MS/s | at most 10 mW | 7.03 | 7.03 (tt 250 MS/s) | schematic | met |
| refbuf_stability | Overshoot of VRT and of VRB for a 2 mV step at each reference pin, with the array's load and decap (stability of the buffers' loops) | at most 10 % | 4.88 | 5.01 (ff_hot 250 MS/s) | schematic | met |
| model_sfdr | \|model SFDR - transistor SFDR\| at the same tone | at most 3 dB | - | - | - | not built (pending) |
| rtl | Deskew register bench failures | at most 0 failures | 0 | 0 (tt) | configured | met |
| flow_period | Clock period that the flow constrains the deskew register to | at most 4 ns | - | - | - | not built (pending) |
| flow_setup | Deskew register setup slack after routing, worst of the slow and fast corners with a 5% derate | at least 0 ns | - | - | - | not built (pending) |
| flow_hold | Deskew register hold slack after routing, worst of the slow and fast corners with a 5% derate | at least 0 ns | - | - | - | not built (pending) |
| flow_violations | Deskew register DRC, antenna and routing violations | at most 0 violations | - | - | - | not built (pending) |
| sndr_model | SNDR across the Nyquist band on the model with kT/C noise and capacitor mismatch | at least 46 dB | - | - | - | not built (stretch) |
| sfdr_400 | SFDR, whole DAC on transistors, 400 MS/s | at least 40 dBc | - | - | - | no value in this run (stretch: a run gave none; see below) |
| static_monotonic | Least step between consecutive codes in any pairing of paths A and B (below 0: not monotonic) | at least 0 LSB | 0.649 | 0.516 (ff_hot 250 MS/s sample 5) | configured | met |
| static_sfdr_mismatch | SFDR of the bin-31 tone built from each sample's path-A and path-B static levels (even words on A) | at least 42 dBc | 55 | 52.2 (ff_hot 250 MS/s sample 7) | configured | met |
| latency_events_seen | Code steps and single-bit pulses whose output step is seen at no lag near the latency | at most 0 events | 0 | 0 (tt 250 MS/s) | schematic | met |
<!-- /results-table -->

The 400 MS/s stretch row (same run, sfdr bench at fclk = 400 MHz): SFDR 55.8 dBc at tt and 52.8 dBc at
ff_hot; 7.1 dBc at ss_cold and no value at ss_hot, where the clock generator does not divide cleanly at a
1.25 ns half period (the timing group's bench at 400 MHz gives quarters down to 0.56 ns and bit errors at
ss_cold, and no quarter phases at ss_hot), so the DAC does not convert. It is a stretch row and gates
nothing; it is on the pending list.

Whole DAC at each corner (the same run; sfdr bench, 128 period means, tone at bin 31; extracted array):

| Corner | SFDR 250 MS/s (dBc) | SNDR (dB) | HD3 (dBc) | Image (dBc) | Circuit (dBc) | Power 250 MS/s (mW) | SFDR 400 MS/s (dBc) |
|---|---|---|---|---|---|---|---|
| tt | 55.5 | 48.7 | -55.5 | -74.4 | 54.1 | 7.03 | 55.8 |
| ss_cold | 55.4 | 48.6 | -55.4 | -70.6 | 53.2 | 5.46 | 7.1 |
| ss_hot | 50.3 | 41.7 | -52.6 | -53.7 | 50.0 | 5.62 | no value |
| ff_hot | 52.2 | 47.6 | -52.2 | -75.3 | 50.9 | 8.20 | 52.8 |

At ss_hot the largest spur sits next to the tone (bin 30), the image at fs/2 - fin is -53.7 dBc and the
SNDR 41.7 dB, about 20 dB and 5 dB worse than at the other corners and than at ss_hot in the run before the
reference buffers' change and the screened array (-73.8 dBc, 46.7 dB). A spur beside the tone points to a
slow drift over the record; the cause is not analysed yet. Circuit: the largest spur of the output less an ideal DAC
of the same codes, against the tone.

Full-scale swing (swing bench): 302 mVpp at tt (+0.05 dB), 317 mVpp at ss_cold, 291 mVpp at ss_hot, 278 mVpp
at ff_hot (-0.65 dB). Static (extracted array alone, 8 mismatch samples a corner): largest DNL 0.35 LSB at tt
and 0.48 LSB at ff_hot, INL at most 0.27 LSB; least step between codes in any pairing of paths 0.52 LSB.
Settle: 0.07 LSB at tt and 0.45 LSB at ss_hot.

## Known limitations

- Not yet met (each is a row of the pending list with its best figure): the share-ratio budget of the array
  (133-395 ppm against 100, mostly the tops' voltage-dependent capacitance, which the DNL row already
  counts); the reference level's spread between odd and even quarters; the driver's HD3 and input
  capacitance; the array's output-switch residue.
- The 400 MS/s stretch row gates nothing; the clock generator does not divide cleanly at 400 MHz at ss.
- Not built yet: the real-number model.

## Blocks

| Block | What | Devices |
|---|---|---|
| deskew | SystemVerilog (rtl/), 29 rising/falling-edge registers with a synchronous reset in sg13g2_stdcell | 64 cells |
| clkgen | input inverter, cross-coupled NOR non-overlap pair with rppd RC, parity latches, four quarter phases Q0-Q3 and four bridged phases H0-H3, CKD | 91 MOS, 2 rppd |
| stagebuf (x7), stagebuf_7, stagebuf_m1 | per path a bit latch, an rppd delay that ends the eq pulse, NAND and NOR input gates, phase splitters and drivers for SN, EQ, PH, PL and complements | 136 / 140 / 44 MOS, 2 / 2 / 0 rppd |
| array (drawn) | stages -1..7, paths A/B, sides P/N: 36 units of 296 fF cap_cmim with their transmission gates (pcH and pcL two 3 um gates each), 16 eq gates and 2 off ones at stage -1, a dummy column at each end | 384 x 64.4 um |
| refbuf (x2) | NMOS follower with a cascoded replica that sets its level, PMOS shunt, rppd sink, compensation 3.5 kohm and 4 pF, 60 pF decap | 13 MOS, 4 rppd, 4 cap_cmim |
| driver | degenerated PMOS pair 64/0.13 um, tails 2 x 1.25 mA at L 1 um, rppd loads 253 ohm | 5 MOS, 3 rppd |
| bias | NMOS mirrors at L 8 um from the 50 uA pin current | 4 MOS, 1 cap_cmim |

## Plots

Drawn by `make plots` (python/plots.py) from the run folders of the `signoff run` named in the results
table; extracted array, schematic elsewhere.

![Output spectrum at tt, 250 MS/s, tone at bin 31 of 128](plots/sfdr_tt.png)

![DNL in the four pairings of paths A and B, and INL of each path, tt, mismatch sample 1](plots/static_tt.png)

![The drawn capacitor array jj_array, 384 x 64.4 um (make layout; layout/png.py)](plots/layout_jj_array.png)
