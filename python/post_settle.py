"""Settle figures from the two-rate run."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

SKIP = 20          # periods of warm-up before words are compared
NSLOW = 52         # words of each half
ZERO = (24, 25, 26)      # output periods of held code 0 (words 17..19)
FULL = (48, 49, 50)      # output periods of held code 255 (words 41..43)


def number_words(times, t0, t1, period, shift=0.0):
    """Word number of each output period, shift 0.5 for the nearest edge."""
    slow_part = times < t1 + period / 2
    index = np.where(slow_part, measure.word_index(times + shift * 2 * period, t0, 2 * period),
                     NSLOW + measure.word_index(times + shift * period, t1, period))
    if len(set(index.tolist())) != len(index):
        raise ValueError("two output periods got one index")
    return index, slow_part


def compare(index, values, slow_part):
    """Pair the words of both halves, each on its own endpoint scale."""
    slow = {k: v for k, v, s in zip(index.tolist(), values, slow_part) if s}
    fast = {k - NSLOW: v for k, v, s in zip(index.tolist(), values, slow_part) if not s}
    common = sorted(k for k in slow if k in fast and SKIP <= k <= NSLOW)
    if len(common) < 20:
        raise ValueError(f"only {len(common)} words in both halves")
    scaled = []
    for half in (slow, fast):
        if not all(k in half for k in ZERO + FULL):
            raise ValueError("a held level is missing from a half")
        zero = np.mean([half[k] for k in ZERO])
        lsb = (np.mean([half[k] for k in FULL]) - zero) / 255
        if lsb <= 0:
            raise ValueError("a half shows no full scale")
        scaled.append({k: (half[k] - zero) / lsb for k in common})
    return common, np.array([scaled[1][k] - scaled[0][k] for k in common])


def report(common, error):
    print(f"error_lsb = {np.max(np.abs(error)):.4g}")
    print(f"words = {len(common)}")
    print(f"worst_word = {common[int(np.argmax(np.abs(error)))]}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1 / float(os.environ["SIGNOFF_FCLK"])
    t0 = 3 * period
    t1 = t0 + 2 * NSLOW * period
    try:
        t, (va, en_a, en_b) = measure.read_wrdata(folder / "settle_wave.txt", 3)
        times, _ = measure.handovers(t, en_a, en_b, vdd / 2, closing=False)
    except (OSError, ValueError) as error:
        sys.exit(f"post_settle: {error}")
    values = np.interp(times, t, va)
    try:
        index, slow_part = number_words(times, t0, t1, period)
        common, error = compare(index, values, slow_part)
    except ValueError as error:
        sys.exit(f"post_settle: {error}")
    report(common, error)


if __name__ == "__main__":
    main()
