# Jujcap datasheet (first cut, schematic)

8-bit, 250 MS/s differential switched-capacitor pipeline DAC, IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd),
one supply of 1.08-1.32 V, -40 to 125 C. Transmit DAC of an industrial and automotive sensor link.

**Status of the figures.** Every figure here is a transistor-level simulation of the *schematic* netlists
(no layout is drawn yet, so nothing is extracted) unless it says otherwise; no figure comes from a model.
Each table names the run that made it. The specification asks for DNL, INL and SFDR after extraction: those
rows are not signed off until the array is drawn (signoff/pending).

## Pins

| Pin | Dir | Level | Note |
|---|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V | one supply |
| CLK | in | CMOS, up to 250 MHz (400 MHz stretch) | from 50 ohm, 50 ps edges; the rising edge samples D |
| D[7:0] | in | CMOS | offset binary, D7 the MSB; valid from 0.6 ns before to 0.6 ns after each rising CLK edge at the pin (the window every whole-DAC bench drives; see Timing) |
| VREFT, VREFB | in | 0.27 V / 0.10 V | the array levels themselves; each pin takes its buffer's replica current (about 20 uA, flowing out of the pin) |
| IBIAS | in | 50 uA into the pin | NMOS diode to VSS, about 0.50 V |
| OUTP, OUTN | out | CM about 0.30 V | 300 mVpp differential full scale into 2 pF per side and 1 kohm across |

## Transfer function

Code n (offset binary) gives v(OUTP) - v(OUTN) = G dV (2n - 255) / 256 with dV = VREFT - VREFB and driver
gain G (about 0.88), after a latency of 6 periods from the sampling edge. The output node of the array
keeps the previous word: each output word is y[n] = a x[n] + (1 - a) y[n-1] with a = Cu / (Cu + Cout) of
about 0.79 (linear, unity at DC; it lowers a tone at bin 31 of 128 by about 2.2 dB).

## Timing

Latency: a word sampled at rising CLK edge n is on OUTP-OUTN for the period whose output switch closes
6 periods after that edge (the latency bench's cross-correlation; latency_cycles in the results' run). D must be valid from 0.6 ns before to 0.6 ns after each rising CLK edge
at the pin: every whole-DAC bench drives D only in that window (the complement outside it). The deskew
register's own setup and hold (at its clock CKD) come from its flow, which is not built yet; the window
published at the pin will then be the flow's figures with the CLK-to-CKD delay below added (second
review, case 2).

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
<!-- /results-table -->

## Blocks

| Block | What | Devices |
|---|---|---|
| deskew | SystemVerilog (rtl/), 29 rising/falling-edge registers in sg13g2_stdcell | 35 cells |
| clkgen | input inverter, cross-coupled NOR non-overlap pair with rppd RC, parity latches, four quarter phases Q0-Q3 and four bridged phases H0-H3, CKD | 91 MOS, 2 rppd |
| stagebuf (x7), stagebuf_7, stagebuf_m1 | per path a bit latch, NAND input gates, phase splitters and drivers for SN, PH, PL and complements | 82 / 86 / 44 MOS |
| array | stages -1..7, paths A/B, sides P/N: 36 units of 296 fF cap_cmim with their transmission gates | 36 units |
| refbuf (x2) | NMOS flipped-voltage follower lifted by a replica, 60 pF decap | 10 MOS |
| driver | degenerated PMOS pair 64/0.13 um, tails 2 x 1.25 mA, rppd loads 240 ohm | 5 MOS, 3 rppd |
| bias | NMOS mirrors from the 50 uA pin current | 4 MOS |

## Plots

Drawn by `make plots` (python/plots.py) from the run folders of the `signoff run` named in the results
table; schematic netlists.

![Output spectrum at tt, 250 MS/s, tone at bin 31 of 128](plots/sfdr_tt.png)

![DNL in the four pairings of paths A and B, and INL of each path, tt, mismatch sample 1](plots/static_tt.png)
