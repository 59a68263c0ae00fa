"""Driver distortion from the driver_hd waveforms."""
import os
import numpy as np

run = os.environ.get("SIGNOFF_DIR", ".")
fclk = float(os.environ.get("SIGNOFF_FCLK", "250e6"))
vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
d = np.loadtxt(os.path.join(run, "driver_hd.dat"))
t, vp, vn, sp, sn = d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7]
t0, period = 40e-9, 128 / fclk
n = 1024                                    # 8 points a period, so harmonics do not alias
ts = t0 + np.arange(n) * period / n
y = np.interp(ts, t, vp - vn)
spec = np.abs(np.fft.rfft(y)) / n * 2
fund = spec[31]
db = lambda k: 20 * np.log10(spec[k] / fund)
print(f"gain_tone = {fund / 0.17:.4f}")
print(f"hd2_dbc = {db(62):.2f}")
print(f"hd3_dbc = {db(93):.2f}")
print(f"vout_pp_mv = {2000 * fund:.1f}")
print(f"tail_vsd_min_v = {vdd - max(sp.max(), sn.max()):.4f}")
