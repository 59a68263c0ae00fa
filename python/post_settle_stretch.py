"""Settle figures of the runs with stage 7's phases stretched"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from post_settle import FULL, NSLOW, SKIP, ZERO  # noqa: E402


def word_period(folder):
    """The deck's word period: the one it wrote, or 1/fclk when it wrote none."""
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
    slow_part = times < t1 + period / 2
    slow_index = np.floor((times - t0) / (2 * period) + 0.5).astype(int)
    fast_index = NSLOW + np.floor((times - t1) / period + 0.5).astype(int)
    index = np.where(slow_part, slow_index, fast_index)
    if len(set(index.tolist())) != len(index):
        sys.exit("post_settle_stretch: two output phases got one index")
    slow = {k: v for k, v, s in zip(index.tolist(), values, slow_part) if s}
    fast = {k - NSLOW: v for k, v, s in zip(index.tolist(), values, slow_part) if not s}
    common = sorted(k for k in slow if k in fast and SKIP <= k <= NSLOW)
    if len(common) < 20:
        sys.exit(f"post_settle_stretch: only {len(common)} words in both halves")

    # read each half in its own endpoint scale
    scaled = []
    for half in (slow, fast):
        if not all(k in half for k in ZERO + FULL):
            sys.exit("post_settle_stretch: a held level is missing from a half")
        zero = np.mean([half[k] for k in ZERO])
        lsb = (np.mean([half[k] for k in FULL]) - zero) / 255
        if lsb <= 0:
            sys.exit("post_settle_stretch: a half shows no full scale")
        scaled.append({k: (half[k] - zero) / lsb for k in common})
    error = np.array([scaled[1][k] - scaled[0][k] for k in common])
    print(f"error_lsb = {np.max(np.abs(error)):.4g}")
    print(f"words = {len(common)}")
    print(f"worst_word = {common[int(np.argmax(np.abs(error)))]}")


if __name__ == "__main__":
    main()
