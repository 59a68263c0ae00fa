"""Settle figures with stage 7's phases stretched."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from post_settle import NSLOW, compare, number_words, report  # noqa: E402


def word_period(folder):
    """Word period the deck wrote, else 1/fclk."""
    path = folder / "settle_period.txt"
    if not path.exists():
        return 1 / float(os.environ["SIGNOFF_FCLK"])
    period = float(path.read_text().split()[0])
    if not 0 < period < 1e-6:
        raise ValueError(f"word period {period} s is not plausible")
    return period


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        period = word_period(folder)
        t, (va, en_a, en_b) = measure.read_wrdata(folder / "settle_wave.txt", 3)
        times, _ = measure.handovers(t, en_a, en_b, vdd / 2, closing=False)
    except (OSError, ValueError, IndexError) as error:
        sys.exit(f"post_settle_stretch: {error}")
    print(f"period_ns = {period * 1e9:.4g}")
    t0 = 3 * period
    t1 = t0 + 2 * NSLOW * period
    values = np.interp(times, t, va)

    # Number each output phase by the clock edge nearest its end. The settle bench takes the edge before
    # it, which is the same edge unless stage 7's output phase is cut short to lengthen its precharge.
    try:
        index, slow_part = number_words(times, t0, t1, period, shift=0.5)
        common, error = compare(index, values, slow_part)
    except ValueError as error:
        sys.exit(f"post_settle_stretch: {error}")
    report(common, error)


if __name__ == "__main__":
    main()
