* Whole-DAC bench options

* Trapezoidal integration with reltol 1e-3 overrides the configuration's gear and 1e-4, which the block
* benches keep for their ppm-level ratios. With a 200 ps step ceiling it takes 2.7 s/ns of the whole DAC
* against 9.8 s/ns for gear at 20 ps, and the static levels stayed within 0.015 LSB of a gear run (tt,
* 2026-12-21).
.option method=trap reltol=1e-3

* Solve with Sparse 1.3, not KLU. With the timing cells built from gate cells, KLU found no operating
* point of the whole DAC at ss_cold (its bistable latches), where Sparse 1.3 did (CI run of 2026-12-23).
* KLU was 5-9% faster, so the static bench, which has no latches, keeps it.
.option sparse

* Keep rshunt at 3e9 ohm, because no operating point of the whole DAC converged at ss_cold with 1e10 (CI
* run of 2026-12-22). It costs about 3 uV on the output node in a period (an LSB is 0.66 mV), and the
* latch nodes of the stage buffers kept every bit at ss_cold with it.
.option rshunt=3e9
