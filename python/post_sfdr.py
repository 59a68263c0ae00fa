"""SFDR post-script."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

POINTS, CYCLES = 128, 31


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    fclk = float(os.environ.get("SIGNOFF_FCLK", "nan"))
    if not (np.isfinite(vdd) and np.isfinite(fclk)):
        sys.exit("post_sfdr: SIGNOFF_VDD and SIGNOFF_FCLK must be set")
    period = 1 / fclk

    # period means from each hand-over
    try:
        t, (vout, en_a, en_b) = measure.read_wrdata(folder / "sfdr_wave.txt", 3)
        starts, _ = measure.handovers(t, en_a, en_b, vdd / 2)
    except (OSError, ValueError) as error:
        sys.exit(f"post_sfdr: {error}")
    starts = starts[starts + period <= t[-1]][-POINTS:]
    if len(starts) < POINTS:
        sys.exit(f"post_sfdr: only {len(starts)} whole periods after the hand-overs")
    handover_ps = np.max(np.abs(np.diff(starts) - period)) * 1e12
    points = measure.period_means(t, vout, starts, period)
    np.savetxt(folder / "sfdr_points.txt", points, fmt="%.9g")
    print(f"post_sfdr: {POINTS} points from {len(t)} time steps")

    # spectrum
    got = measure.spectrum(points, CYCLES)
    for name in ("sfdr_dbc", "sndr_db", "hd2_dbc", "hd3_dbc", "image_dbc"):
        print(f"{name} = {got[name]:.4g}")
    print(f"spur_bin = {got['spur_bin']}")
    print(f"fs_vpp = {np.ptp(points):.6g}")
    print(f"handover_ps = {handover_ps:.4g}")

    # circuit distortion at the best circular lag
    codes = measure.tone_codes(POINTS, CYCLES)
    best = None
    for lag in range(POINTS):
        dbc, a, residual = measure.circuit_distortion(points, np.roll(codes, lag), CYCLES)
        if best is None or np.sum(residual ** 2) < best[3]:
            best = (dbc, a, lag, np.sum(residual ** 2))
    print(f"circuit_dbc = {-best[0]:.4g}")
    print(f"recursion_a = {best[1]:.4g}")


if __name__ == "__main__":
    main()
