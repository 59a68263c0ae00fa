"""Post-script of refbuf_tran: VRT and VRB at the end of every precharge (each quarter boundary less half
the gap, where an H or Q phase falls) over the last 5 periods, against the same buffer with no load.
Errors in LSB of the idle dV (dV/256); the spread is that of the mean VRT - VRB between the four codes."""
import os
import numpy as np

run = os.environ.get("SIGNOFF_DIR", ".")
fclk = float(os.environ.get("SIGNOFF_FCLK", "250e6"))
q, gap = 0.5 / fclk, 0.1e-9
load = lambda name: np.loadtxt(os.path.join(run, f"refbuf_tran_{name}.dat"))
idle = load("idle")
vrt0, vrb0 = idle[-1, 1], idle[-1, 3]
lsb = (vrt0 - vrb0) / 256
worst_t = worst_b = 0.0
means = []
for code in (0, 85, 170, 255):
    d = load(code)
    t, vt, vb = d[:, 0], d[:, 1], d[:, 3]
    tn = np.arange(1, int(t[-1] / q) + 1) * q - gap / 2
    tn = tn[(tn > t[-1] - 10 / fclk) & (tn < t[-1])]
    et, eb = np.interp(tn, t, vt) - vrt0, np.interp(tn, t, vb) - vrb0
    worst_t = max(worst_t, np.abs(et).max())
    worst_b = max(worst_b, np.abs(eb).max())
    means.append(np.mean(et - eb))
    print(f"err_vrt_{code}_lsb = {np.abs(et).max() / lsb:.3f}")
    print(f"err_vrb_{code}_lsb = {np.abs(eb).max() / lsb:.3f}")
print(f"dv_idle_mv = {1000 * (vrt0 - vrb0):.3f}")
print(f"err_vrt_lsb = {worst_t / lsb:.3f}")
print(f"err_vrb_lsb = {worst_b / lsb:.3f}")
print(f"dv_spread_mv = {1000 * (max(means) - min(means)):.4f}")
