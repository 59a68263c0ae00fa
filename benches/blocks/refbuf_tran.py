"""Reference levels at the end of every precharge, from the refbuf_tran waveforms."""
import os

import numpy as np

run = os.environ.get("SIGNOFF_DIR", ".")
fclk = float(os.environ.get("SIGNOFF_FCLK", "250e6"))
quarter, gap = 0.5 / fclk, 0.1e-9
lsb = 0.17 / 256
codes = (0, 85, 170, 255)


def levels(name):
    """VRT and VRB at the quarter ends of the last cycles."""
    data = np.loadtxt(os.path.join(run, f"refbuf_tran_{name}.dat"))
    t, vrt, vrb = data[:, 0], data[:, 1], data[:, 3]
    cycles = 10
    first = int(round(t[-1] / (4 * quarter))) - cycles
    ends = (first * 4 + np.arange(1, 4 * cycles + 1)) * quarter - gap / 2
    shape = (cycles, 4)
    return np.interp(ends, t, vrt).reshape(shape), np.interp(ends, t, vrb).reshape(shape)


# held codes
print("reading the idle run and the four held codes")
idle = np.loadtxt(os.path.join(run, "refbuf_tran_idle.dat"))
vrt_idle, vrb_idle = idle[-1, 1], idle[-1, 3]
top, bottom = {}, {}
for code in codes:
    top[code], bottom[code] = levels(code)

# mean level per quarter end
top_q = np.array([top[c].mean(axis=0) for c in codes])
bottom_q = np.array([bottom[c].mean(axis=0) for c in codes])
dv_q = top_q - bottom_q

# code-dependent part
code_part = (dv_q.max(axis=0) - dv_q.min(axis=0)).max()
print(f"dv_code_lsb = {code_part / lsb:.4f}")
print(f"err_vrt_lsb = {(top_q.max(axis=0) - top_q.min(axis=0)).max() / lsb:.4f}")
print(f"err_vrb_lsb = {(bottom_q.max(axis=0) - bottom_q.min(axis=0)).max() / lsb:.4f}")

# odd against even quarters
quarter_part = (dv_q.max(axis=1) - dv_q.min(axis=1)).max()
print(f"dv_quarter_lsb = {quarter_part / lsb:.4f}")

# spread and droop of VRT - VRB
means = dv_q.mean(axis=1)
print(f"dv_spread_mv = {1000 * (means.max() - means.min()):.4f}")
print(f"dv_idle_mv = {1000 * (vrt_idle - vrb_idle):.3f}")
print(f"dv_droop_mv = {1000 * ((vrt_idle - vrb_idle) - means.mean()):.3f}")

# drift over the measured cycles
drift = max(abs((top[c][-1] - bottom[c][-1]) - (top[c][0] - bottom[c][0])).max() for c in codes)
print(f"dv_drift_lsb = {drift / lsb:.4f}")
for code in codes:
    row = " ".join(f"{1000 * v:.3f}" for v in dv_q[codes.index(code)])
    print(f"code {code}: VRT - VRB at the four quarter ends {row} mV")
