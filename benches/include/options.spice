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
* rshunt: 1e10 ohm from every node to ground. The DC operating point of the many femtoampere nodes at
* -40 C failed at ss_cold: the timing group's bench needed 1e12; the whole DAC with the deskew register's
* flip-flops on transistors (sfdr) still failed gmin, source stepping and the transient operating point
* with 1e12 and 1e11. With 1e10 gmin and source stepping still fail at ss_cold in the whole-DAC benches,
* and ngspice's transient operating point succeeds (CI run of 2026-12-22; signoff notes it): latches may
* start unresolved, so every whole-DAC bench runs at least 12 clock periods before its first measured one.
* What it costs: 27 pA from a unit's top at 0.27 V, 0.2 uV on 296 fF in a 2 ns quarter; 1 uV on the 80 fF
* output node in a period (an LSB is 0.66 mV); about 0.1 V of droop in a quarter on a stage buffer's
* dynamic latch node at 1.2 V (the gate it drives switches at about 0.6 V).
.option rshunt=1e10
