* Simulator settings of the locked rows' benches (static, sfdr, settle, swing, latency). They override the
* configuration's method=gear reltol=1e-4, which the block benches keep (they judge ppm-level ratios).
* Trapezoidal integration with reltol 1e-3:
* - whole DAC, 24 ns at tt, with a 200 ps step ceiling: 2.7 s/ns against 9.8 s/ns for gear with reltol
*   1e-4 and a 20 ps ceiling (the core has about 1,700 MOS at about 9 us per MOS and Newton iteration);
* - static bench at tt, mismatch off (2026-12-21): 383 s against about 900 s; every code's level within
*   0.015 LSB of the gear/1e-4 run (standard deviation 0.005 LSB), DNL 0.054 against 0.052 LSB, INL 0.033
*   against 0.030 LSB. Gear with reltol 1e-3 was slower (443 s) and further off (0.030 LSB).
* The decks' .tran use a 200 ps step (the ceiling), the static bench a 1 ns ceiling.
.option method=trap reltol=1e-3
* rshunt: 1e12 ohm from every node to ground (0.3 pA at 0.3 V). Without it the DC operating point of the
* clock generator's and stage buffers' many femtoampere nodes failed at ss_cold, once silently falling
* back to a transient operating point (the timing group's bench; a .nodeset did not help).
.option rshunt=1e12
