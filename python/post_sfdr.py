"""Post-script of the sfdr bench: SFDR and its relatives from sfdr_wave.txt in the run folder.

The deck writes, with wrdata, three vectors against time: v(OUTP) - v(OUTN), and the output-switch
enables of stage 7's paths A and B. Each point is the mean of the differential output over one clock
period starting where an output switch closes (an enable's rising crossing of vdd/2); the points are
the last 128 whole periods of the run, which hold one record of the coherent tone at bin 31. Prints
sfdr_dbc, sndr_db, hd2_dbc, hd3_dbc, image_dbc, spur_bin, fs_vpp (the record's peak-to-peak
differential level) and handover_ps (the largest deviation of a hand-over interval from one period).
Writes sfdr_points.txt (the 128 points). Exits non-zero when anything is missing or inconsistent.
"""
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
    got = measure.spectrum(points, CYCLES)
    for name in ("sfdr_dbc", "sndr_db", "hd2_dbc", "hd3_dbc", "image_dbc"):
        print(f"{name} = {got[name]:.4g}")
    print(f"spur_bin = {got['spur_bin']}")
    print(f"fs_vpp = {np.ptp(points):.6g}")
    print(f"handover_ps = {handover_ps:.4g}")


if __name__ == "__main__":
    main()
