* Simulator settings of the locked rows' benches (static, sfdr, settle, swing, latency). They override the
* configuration's method=gear reltol=1e-4, which the block benches keep (they judge ppm-level ratios).
* Trapezoidal integration with reltol 1e-3:
* - whole DAC, 24 ns at tt, with a 200 ps step ceiling: 2.7 s/ns against 9.8 s/ns for gear with reltol
*   1e-4 and a 20 ps ceiling (the core has about 1,700 MOS at about 9 us per MOS and Newton iteration);
* - static bench at tt, mismatch off (2026-12-21): 383 s against about 900 s; every code's level within
*   0.015 LSB of the gear/1e-4 run (standard deviation 0.005 LSB), DNL 0.054 against 0.052 LSB, INL 0.033
*   against 0.030 LSB. Gear with reltol 1e-3 was slower (443 s) and further off (0.030 LSB).
* The decks' .tran use a 200 ps step (the ceiling), the static bench a 1 ns ceiling.
* KLU: 5-9% faster on the whole DAC (40-word sfdr runs at tt, 2026-12-22); .noise decks must not use it.
.option method=trap reltol=1e-3 klu
* rshunt: 3e9 ohm from every node to ground. With eq delays in the stage buffers and the second reference
* buffers, no operating point of the whole DAC converged at ss_cold with 1e10 (gmin and source stepping and the
* transient operating point all failed, CI run of 2026-12-22); 3e9 converged. What it costs: 0.6 uV on a unit
* top in a quarter, 3 uV on the 80 fF output node in a period (an LSB is 0.66 mV); the stage buffers' dynamic
* latch nodes kept every bit at ss_cold with it (timing_phases with 3e9: bit_errors 0, every timing figure
* unchanged).
.option rshunt=3e9
