Design review: cases of the second review
=========================================

The second review of the plan read the plan and the specification and named four cases; nothing
had been simulated. Each case below held for the plan as written. What was done about it, and where the
project keeps it, follows each one. The whole review table is the project's Design review table.

1. Averaging the two paths hides a non-monotonic DAC
----------------------------------------------------
The plan's static bench took each code's level as the mean of one path-A and one path-B word. An offset
of +0.7 LSB on every path-A word and -0.7 LSB on every path-B word cancels in that mean, yet code 127 on
path A then lies above code 128 on path B, and a -0.9 LSB step on one path shows as -0.45.

Fixed in the measurement: python/measure.py keeps the two paths apart, judges every step in the four
pairings A-A, B-B, A-B and B-A, and both paths' INL against one common endpoint line. The planted cases are
tests in tests/test_measure.py and tests/test_posts.py. The project's own row ``static_monotonic``
(static.min_step_lsb at least 0, every corner and mismatch sample) keeps it in the sign-off.

2. Setup and hold at the CLK pin
--------------------------------
The flow times the deskew register against its own clock CKD, which the clock generator makes from CLK a
little later (97 ps at ff_hot to 193 ps at ss_hot in the timing group's bench). Figures from the flow
alone would promise a hold time at the pin that is too short by that delay.

Partly built: every whole-DAC bench drives each D pin with its bit only from 0.6 ns before to 0.6 ns after
the rising CLK edge at the pin and with the complement outside (benches/include/dpins.spice), so a bench
that passes shows the pin window works. The flow is not built yet; when it is, the datasheet's setup and
hold at CLK will be the flow's figures plus the largest CLK-to-CKD delay (hold) and less the smallest
(setup). Listed as pending.

3. The sfdr row must use the extracted array
--------------------------------------------
The plan said "extracted once drawn" only for the static bench; an sfdr deck written from it could keep
the schematic array and pass while the drawn array did not.

Not built yet: the array has no layout. The array's cells are listed in the sign-off configuration, so when
their layout key is given, signoff simulates the extracted netlist in every bench, sfdr included, and a
row on the schematic says so in its status. Listed as pending (the drawn array).

4. A bit one word late passes the latency row
---------------------------------------------
A stage buffer that latched bit 0 in the wrong quarter would give each word its neighbour's bit 0: the
cross-correlation peak is set by the high bits, static and swing hold their codes, settle compares two runs
with the same error, and the spur is near -50 dBc.

Fixed in the latency bench: it pulses every bit alone for one word on a base of 0, once on each path, steps
full scale both ways on both paths, and takes each event's own lag; spread_cycles covers all of them, and an event seen at no lag
counts as a spread of one. tests/test_posts.py plants bits 0, 3 and 7 one word late in behavioural
waveforms and sees the spread rise. The project's own row ``latency_events_seen`` (latency.weak_events at
most 0) keeps it in the sign-off.
