# Model sweeps

These are the real-number model's figures (model/jujcap_model.sv), not those of a transistor simulation of the whole DAC. At each corner, and at tt at both ends of the supply range, the `model_fit` bench fits the model's parameters to block simulations (the array's capacitances and transient, the driver's held levels), and the model then runs on tones across the band and on mismatch seeds. The sweeps hold no transistor run of the whole DAC. You rerun everything with `make sweeps PLOT_PYTHON=PYTHON`, where PYTHON has matplotlib, which rewrites this page, its plot and build/sweeps/. CI does not run it.

## Runs

The sweep of 2026-12-23 ran on commit 6be0adf with uncommitted changes, taking 31 minutes. Every fit ran the same model bench (python/model_bench.py, python/measure.py and model/, digest 31c21a90d1 from python/model_sweeps.py). Each fit is one `signoff sim signoff/jujcap.toml model_fit` run, whose parameters, log and table are copied to build/sweeps/NAME/ because the next run empties signoff's folder. The array column says whether the fit simulated the array's extracted netlist (as signoff wrote it into the run's cells.spice). The other blocks are their schematics.

| Run | Corner | Supply (V) | Temperature (C) | Fit (min) | Array | Driver gain | h3 (1/V2) | Largest share error (ppm) | SFDR, bin 31 of 128 (dBc) | Image, bin 31 of 128 (dBc) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 1.20 | 27 | 4.3 | extracted | 0.9063 | -0.599 | 8.5 | 54.3 | -73.2 |
| ss_cold | ss_cold | 1.08 | -40 | 4.4 | extracted | 0.9686 | -0.564 | 7.8 | 54.7 | -69.0 |
| ss_hot | ss_hot | 1.08 | 125 | 4.3 | extracted | 0.8585 | -0.586 | 7.8 | 54.3 | -65.9 |
| ff_hot | ff_hot | 1.32 | 125 | 4.4 | extracted | 0.8348 | -0.804 | 8.5 | 52.2 | -70.4 |
| tt_1v08 | tt | 1.08 | 27 | 4.6 | extracted | 0.9039 | -0.615 | 8.5 | 54.1 | -71.0 |
| tt_1v32 | tt | 1.32 | 27 | 4.6 | extracted | 0.9085 | -0.593 | 8.5 | 54.4 | -74.0 |

## Tones across the band

Every tone is a full-scale coherent sine of 1024 points at an odd bin from 7 to 509 (1.7 to 124.3 MHz at 250 MS/s). SFDR, HD3 and the ping-pong image (fs/2 - fin) come from one run with no noise and no mismatch. SNDR adds kT/C noise and a unit mismatch of 0.071 % (the kit's 1 %/sqrt(um2) on 14 x 14 um units), as the model bench does, over 8 seeds a tone.

| Run | Least SFDR (dBc) | At (MHz) | Worst HD3 (dBc) | Worst image (dBc) | Least SNDR (dB) | At (MHz) | Mean SNDR (dB) | Tone droop (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 47.4 | 1.7 | -47.4 | -65.1 | 45.0 | 118.9 | 46.3 | -5.8 |
| ss_cold | 47.9 | 1.7 | -47.9 | -61.4 | 45.1 | 118.9 | 46.5 | -5.7 |
| ss_hot | 47.6 | 1.7 | -47.6 | -58.0 | 45.0 | 118.9 | 46.4 | -5.6 |
| ff_hot | 44.7 | 1.7 | -44.7 | -62.3 | 43.6 | 1.7 | 45.4 | -5.9 |
| tt_1v08 | 47.1 | 1.7 | -47.1 | -62.6 | 44.9 | 118.9 | 46.2 | -5.9 |
| tt_1v32 | 47.5 | 1.7 | -47.5 | -64.9 | 45.0 | 118.9 | 46.4 | -5.7 |

The largest spur is HD3 in 98 of the 102 clean tones. The tone droop is the top tone's amplitude against the bottom one's. The output node keeps 1 - a_out of the previous word, a first-order low-pass on the samples, so the tone reaches the driver smaller at the top of the band and the driver's HD3 falls by twice the droop.

Over every run and tone, the least SFDR is 44.7 dBc (ff_hot, 1.7 MHz, spur at bin 21) and the least SNDR is 43.6 dB (ff_hot, 1.7 MHz).

SFDR of each tone without noise, with the quantised codes' own SFDR (an ideal 8-bit DAC) beside it (dBc):

| Bin | MHz | Ideal | tt | ss_cold | ss_hot | ff_hot | tt_1v08 | tt_1v32 |
|---|---|---|---|---|---|---|---|---|
| 7 | 1.7 | 65.8 | 47.4 | 47.9 | 47.6 | 44.7 | 47.1 | 47.5 |
| 39 | 9.5 | 65.8 | 47.7 | 48.2 | 47.9 | 45.0 | 47.5 | 47.8 |
| 71 | 17.3 | 65.8 | 48.4 | 49.0 | 48.6 | 45.8 | 48.2 | 48.5 |
| 103 | 25.1 | 65.8 | 49.4 | 49.9 | 49.5 | 46.9 | 49.3 | 49.5 |
| 135 | 33.0 | 65.8 | 50.6 | 51.1 | 50.6 | 48.1 | 50.5 | 50.7 |
| 167 | 40.8 | 65.8 | 51.9 | 52.4 | 51.9 | 49.4 | 51.8 | 52.0 |
| 199 | 48.6 | 65.8 | 53.1 | 53.6 | 53.1 | 50.7 | 53.0 | 53.2 |
| 231 | 56.4 | 65.8 | 54.3 | 54.7 | 54.2 | 51.9 | 54.2 | 54.3 |
| 263 | 64.2 | 65.8 | 55.4 | 55.8 | 55.3 | 53.0 | 55.3 | 55.4 |
| 295 | 72.0 | 65.8 | 56.5 | 56.9 | 56.3 | 54.1 | 56.4 | 56.5 |
| 327 | 79.8 | 65.8 | 57.5 | 57.9 | 57.3 | 55.0 | 57.4 | 57.5 |
| 359 | 87.6 | 65.8 | 58.7 | 59.1 | 58.4 | 56.1 | 58.6 | 58.7 |
| 391 | 95.5 | 65.8 | 59.3 | 59.8 | 59.1 | 56.7 | 59.2 | 59.3 |
| 423 | 103.3 | 65.8 | 59.6 | 60.1 | 59.1 | 57.1 | 59.5 | 59.6 |
| 455 | 111.1 | 65.8 | 59.8 | 60.3 | 58.5 | 57.3 | 59.7 | 59.8 |
| 487 | 118.9 | 65.8 | 59.9 | 60.4 | 58.1 | 57.4 | 59.8 | 59.9 |
| 509 | 124.3 | 65.8 | 59.9 | 60.4 | 58.0 | 57.4 | 59.9 | 59.9 |

Least SNDR of each tone over its 8 seeds (dB):

| Bin | MHz | tt | ss_cold | ss_hot | ff_hot | tt_1v08 | tt_1v32 |
|---|---|---|---|---|---|---|---|
| 7 | 1.7 | 45.7 | 46.1 | 45.8 | 43.6 | 45.5 | 45.8 |
| 39 | 9.5 | 45.7 | 46.1 | 45.9 | 43.8 | 45.6 | 45.8 |
| 71 | 17.3 | 46.2 | 46.6 | 46.3 | 44.4 | 46.1 | 46.3 |
| 103 | 25.1 | 46.7 | 47.0 | 46.7 | 45.1 | 46.6 | 46.7 |
| 135 | 33.0 | 47.1 | 47.4 | 47.2 | 45.8 | 47.0 | 47.2 |
| 167 | 40.8 | 47.2 | 47.4 | 47.2 | 46.1 | 47.1 | 47.2 |
| 199 | 48.6 | 47.0 | 47.1 | 47.0 | 46.1 | 46.9 | 47.0 |
| 231 | 56.4 | 47.1 | 47.2 | 47.1 | 46.4 | 47.0 | 47.1 |
| 263 | 64.2 | 46.8 | 46.9 | 46.9 | 46.2 | 46.7 | 46.8 |
| 295 | 72.0 | 46.1 | 46.2 | 46.2 | 45.7 | 46.1 | 46.1 |
| 327 | 79.8 | 46.1 | 46.3 | 46.2 | 45.7 | 46.1 | 46.2 |
| 359 | 87.6 | 45.7 | 45.8 | 45.8 | 45.3 | 45.6 | 45.7 |
| 391 | 95.5 | 45.7 | 45.8 | 45.7 | 45.3 | 45.6 | 45.7 |
| 423 | 103.3 | 45.4 | 45.4 | 45.4 | 45.0 | 45.3 | 45.4 |
| 455 | 111.1 | 45.2 | 45.3 | 45.2 | 44.9 | 45.1 | 45.2 |
| 487 | 118.9 | 45.0 | 45.1 | 45.0 | 44.7 | 44.9 | 45.0 |
| 509 | 124.3 | 45.3 | 45.3 | 45.2 | 44.9 | 45.2 | 45.3 |

![Model SFDR and SNDR against tone frequency, each run](plots/model_sweeps.png)

## Mismatch spread at tt

Each seed draws every unit's mismatch once. SFDR is that draw's alone, and SNDR is the same draw with kT/C noise added. The sigma is the sample standard deviation.

| Tone | MHz | Seeds | SFDR least (dBc) | SFDR mean | SFDR sigma | SNDR least (dB) | SNDR mean | SNDR sigma |
|---|---|---|---|---|---|---|---|---|
| bin 31 of 128 | 60.5 | 200 | 54.0 | 54.3 | 0.08 | 46.0 | 47.0 | 0.37 |
| bin 509 of 1024 | 124.3 | 200 | 57.3 | 59.8 | 0.75 | 44.9 | 45.5 | 0.15 |

## Misses

The bars are those of signoff/jujcap.limits.toml: SFDR at least 42 dBc (the row `sfdr` holds the whole DAC on transistors at bin 31 of 128, so on other tones and on the model it is a guide) and SNDR at least 46 dB across the band on the model (the stretch row `sndr_model`, judged at tt).

Every run, tone and seed below its bar:

- tt, bin 7 (1.7 MHz): SNDR below 46 dB in 3 of 8 seeds, least 45.7 dB.
- tt, bin 39 (9.5 MHz): SNDR below 46 dB in 2 of 8 seeds, least 45.7 dB.
- tt, bin 359 (87.6 MHz): SNDR below 46 dB in 6 of 8 seeds, least 45.7 dB.
- tt, bin 391 (95.5 MHz): SNDR below 46 dB in 5 of 8 seeds, least 45.7 dB.
- tt, bin 423 (103.3 MHz): SNDR below 46 dB in 8 of 8 seeds, least 45.4 dB.
- tt, bin 455 (111.1 MHz): SNDR below 46 dB in 8 of 8 seeds, least 45.2 dB.
- tt, bin 487 (118.9 MHz): SNDR below 46 dB in 8 of 8 seeds, least 45.0 dB.
- tt, bin 509 (124.3 MHz): SNDR below 46 dB in 8 of 8 seeds, least 45.3 dB.
- tt mismatch spread, bin 509 of 1024: least SNDR 44.9 dB, below 46 dB.
- ss_cold, bin 359 (87.6 MHz): SNDR below 46 dB in 4 of 8 seeds, least 45.8 dB.
- ss_cold, bin 391 (95.5 MHz): SNDR below 46 dB in 5 of 8 seeds, least 45.8 dB.
- ss_cold, bin 423 (103.3 MHz): SNDR below 46 dB in 8 of 8 seeds, least 45.4 dB.
- ss_cold, bin 455 (111.1 MHz): SNDR below 46 dB in 8 of 8 seeds, least 45.3 dB.
- ss_cold, bin 487 (118.9 MHz): SNDR below 46 dB in 8 of 8 seeds, least 45.1 dB.
- ss_cold, bin 509 (124.3 MHz): SNDR below 46 dB in 8 of 8 seeds, least 45.3 dB.
- ss_hot, bin 7 (1.7 MHz): SNDR below 46 dB in 2 of 8 seeds, least 45.8 dB.
- ss_hot, bin 39 (9.5 MHz): SNDR below 46 dB in 1 of 8 seeds, least 45.9 dB.
- ss_hot, bin 359 (87.6 MHz): SNDR below 46 dB in 5 of 8 seeds, least 45.8 dB.
- ss_hot, bin 391 (95.5 MHz): SNDR below 46 dB in 5 of 8 seeds, least 45.7 dB.
- ss_hot, bin 423 (103.3 MHz): SNDR below 46 dB in 8 of 8 seeds, least 45.4 dB.
- ss_hot, bin 455 (111.1 MHz): SNDR below 46 dB in 8 of 8 seeds, least 45.2 dB.
- ss_hot, bin 487 (118.9 MHz): SNDR below 46 dB in 8 of 8 seeds, least 45.0 dB.
- ss_hot, bin 509 (124.3 MHz): SNDR below 46 dB in 8 of 8 seeds, least 45.2 dB.
- ff_hot, bin 7 (1.7 MHz): SNDR below 46 dB in 8 of 8 seeds, least 43.6 dB.
- ff_hot, bin 39 (9.5 MHz): SNDR below 46 dB in 8 of 8 seeds, least 43.8 dB.
- ff_hot, bin 71 (17.3 MHz): SNDR below 46 dB in 8 of 8 seeds, least 44.4 dB.
- ff_hot, bin 103 (25.1 MHz): SNDR below 46 dB in 8 of 8 seeds, least 45.1 dB.
- ff_hot, bin 135 (33.0 MHz): SNDR below 46 dB in 7 of 8 seeds, least 45.8 dB.
- ff_hot, bin 295 (72.0 MHz): SNDR below 46 dB in 3 of 8 seeds, least 45.7 dB.
- ff_hot, bin 327 (79.8 MHz): SNDR below 46 dB in 7 of 8 seeds, least 45.7 dB.
- ff_hot, bin 359 (87.6 MHz): SNDR below 46 dB in 8 of 8 seeds, least 45.3 dB.
- ff_hot, bin 391 (95.5 MHz): SNDR below 46 dB in 7 of 8 seeds, least 45.3 dB.
- ff_hot, bin 423 (103.3 MHz): SNDR below 46 dB in 8 of 8 seeds, least 45.0 dB.
- ff_hot, bin 455 (111.1 MHz): SNDR below 46 dB in 8 of 8 seeds, least 44.9 dB.
- ff_hot, bin 487 (118.9 MHz): SNDR below 46 dB in 8 of 8 seeds, least 44.7 dB.
- ff_hot, bin 509 (124.3 MHz): SNDR below 46 dB in 8 of 8 seeds, least 44.9 dB.
- tt_1v08, bin 7 (1.7 MHz): SNDR below 46 dB in 5 of 8 seeds, least 45.5 dB.
- tt_1v08, bin 39 (9.5 MHz): SNDR below 46 dB in 3 of 8 seeds, least 45.6 dB.
- tt_1v08, bin 359 (87.6 MHz): SNDR below 46 dB in 8 of 8 seeds, least 45.6 dB.
- tt_1v08, bin 391 (95.5 MHz): SNDR below 46 dB in 5 of 8 seeds, least 45.6 dB.
- tt_1v08, bin 423 (103.3 MHz): SNDR below 46 dB in 8 of 8 seeds, least 45.3 dB.
- tt_1v08, bin 455 (111.1 MHz): SNDR below 46 dB in 8 of 8 seeds, least 45.1 dB.
- tt_1v08, bin 487 (118.9 MHz): SNDR below 46 dB in 8 of 8 seeds, least 44.9 dB.
- tt_1v08, bin 509 (124.3 MHz): SNDR below 46 dB in 8 of 8 seeds, least 45.2 dB.
- tt_1v32, bin 7 (1.7 MHz): SNDR below 46 dB in 2 of 8 seeds, least 45.8 dB.
- tt_1v32, bin 39 (9.5 MHz): SNDR below 46 dB in 2 of 8 seeds, least 45.8 dB.
- tt_1v32, bin 359 (87.6 MHz): SNDR below 46 dB in 5 of 8 seeds, least 45.7 dB.
- tt_1v32, bin 391 (95.5 MHz): SNDR below 46 dB in 5 of 8 seeds, least 45.7 dB.
- tt_1v32, bin 423 (103.3 MHz): SNDR below 46 dB in 8 of 8 seeds, least 45.4 dB.
- tt_1v32, bin 455 (111.1 MHz): SNDR below 46 dB in 8 of 8 seeds, least 45.2 dB.
- tt_1v32, bin 487 (118.9 MHz): SNDR below 46 dB in 8 of 8 seeds, least 45.0 dB.
- tt_1v32, bin 509 (124.3 MHz): SNDR below 46 dB in 8 of 8 seeds, least 45.3 dB.
