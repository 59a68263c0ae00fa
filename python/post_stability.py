"""Overshoot of the reference buffers' step response, taken on the difference of two runs."""
import os

import numpy as np

run = os.environ.get("SIGNOFF_DIR", ".")
fclk = float(os.environ.get("SIGNOFF_FCLK", "250e6"))
quarter, tstep = 0.5 / fclk, 200e-9
nominal = 2e-3

# both runs just before each quarter end
print("reading the runs without and with the step")
flat = np.loadtxt(os.path.join(run, "stability_flat.dat"))
step = np.loadtxt(os.path.join(run, "stability_step.dat"))
stop = min(flat[-1, 0], step[-1, 0])
times = np.arange(1, int(stop / quarter)) * quarter - 0.2e-9
sample = lambda data, column: np.interp(times, data[:, 0], data[:, column])
size = sample(step, 5)[-1] - sample(flat, 5)[-1]
after = times > tstep
tail = times > stop - 100e-9

# overshoot against the settled step
results = {}
for name, column in (("vrt", 1), ("vrb", 3)):
    difference = sample(step, column) - sample(flat, column)
    final = difference[tail].mean()
    scale = abs(final) if abs(size) > nominal / 2 else nominal
    peak = (np.sign(final or 1) * difference[after]).max() - abs(final)
    results[name] = max(0.0, 100 * peak / scale)
    print(f"overshoot_{name}_pct = {results[name]:.3f}")
    print(f"step_{name}_mv = {1000 * final:.4f}")

# load ripple without the step
last = flat[flat[:, 0] > flat[-1, 0] - 20e-9]
ripple = max(np.ptp(last[:, 1]), np.ptp(last[:, 3]))
print(f"ripple_mv = {1000 * ripple:.3f}")
print(f"step_pin_mv = {1000 * size:.4f}")
print(f"overshoot_pct = {max(results.values()):.3f}")
