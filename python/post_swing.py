"""Full-scale swing from the swing bench."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

FULL_SCALE = 0.300                      # V peak-to-peak differential
# Periods 31-34 hold code 255 for 9-12 words after the six-period latency, so the recursion has settled.
ZERO, FULL = range(12, 16), range(31, 35)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1 / float(os.environ["SIGNOFF_FCLK"])
    t0 = 3 * period
    try:
        t, (vout, vcm, en_a, en_b) = measure.read_wrdata(folder / "swing_wave.txt", 4)
        starts, _ = measure.handovers(t, en_a, en_b, vdd / 2)
    except (OSError, ValueError) as error:
        sys.exit(f"post_swing: {error}")
    index = measure.word_index(starts, t0, period)
    levels = {}
    for name, periods in (("zero", ZERO), ("full", FULL)):
        chosen = starts[np.isin(index, list(periods))]
        if len(chosen) != len(periods) or chosen[-1] + period > t[-1]:
            sys.exit(f"post_swing: the run does not cover output periods {periods.start}-{periods.stop - 1}")
        levels[name] = measure.period_means(t, vout, chosen, period)
        cm = measure.period_means(t, vcm, chosen, period)
    vpp = levels["full"].mean() - levels["zero"].mean()
    if vpp <= 0:
        sys.exit(f"post_swing: code 255 is not above code 0 ({vpp:.4g} V)")
    print(f"fs_db = {20 * np.log10(vpp / FULL_SCALE):.4g}")
    print(f"fs_vpp_mv = {vpp * 1e3:.5g}")
    print(f"out_cm_mv = {cm.mean() * 1e3:.5g}")
    print(f"ab_full_mv = {np.ptp(levels['full']) * 1e3:.4g}")


if __name__ == "__main__":
    main()
