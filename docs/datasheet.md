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
gain G (about 0.88), after a latency of LATENCY periods from the sampling edge. The output node of the array
keeps the previous word: each output word is y[n] = a x[n] + (1 - a) y[n-1] with a = Cu / (Cu + Cout) of
about 0.79 (linear, unity at DC; it lowers a tone at bin 31 of 128 by about 2.2 dB).

## Timing

RESULTS_TIMING

## Performance

RESULTS_TABLE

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

PLOTS
