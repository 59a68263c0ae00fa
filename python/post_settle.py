"""Post-script of the settle bench: settle_wave.txt in the run folder (one transient at two rates).

The file holds the array output v(AOUTP) - v(AOUTN) and stage 7's two output-switch enables. The first
NSLOW clock edges are 2 T apart from t0 = 3 T, the rest T apart from t1 = t0 + 2 NSLOW T; both halves carry
the same NSLOW words. The value of each word is taken where its output switch opens (an enable falls
through vdd/2). Each opening gets a period index: (t - t0) / 2T rounded down before t1 + T/2, NSLOW +
(t - t1) / T rounded down after it (the two agree between t1 and t1 + T, so the split is not critical). The
slow half's period k carries the same word as the fast half's period NSLOW + k. Prints error_lsb, the
largest |fast - slow| over periods k = 12 .. NSLOW, in LSB of the differential array output (the slow
half's full scale / 255), and words (how many were compared).
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

SKIP = 12          # periods of warm-up before words are compared
NSLOW = 38         # words of each half (benches/settle.sp, nslow)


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
    slow_part = times < t1 + period / 2
    index = np.where(slow_part, measure.word_index(times, t0, 2 * period),
                     NSLOW + measure.word_index(times, t1, period))
    if len(set(index.tolist())) != len(index):
        sys.exit("post_settle: two output periods got one index")
    slow = {k: v for k, v, s in zip(index.tolist(), values, slow_part) if s}
    fast = {k - NSLOW: v for k, v, s in zip(index.tolist(), values, slow_part) if not s}
    common = sorted(k for k in slow if k in fast and SKIP <= k <= NSLOW)
    if len(common) < 20:
        sys.exit(f"post_settle: only {len(common)} words in both halves")
    levels = np.array([slow[k] for k in common])
    lsb = (levels.max() - levels.min()) / 255
    if lsb <= 0:
        sys.exit("post_settle: the slow half shows no full scale")
    error = np.array([fast[k] - slow[k] for k in common]) / lsb
    print(f"error_lsb = {np.max(np.abs(error)):.4g}")
    print(f"words = {len(common)}")
    print(f"worst_word = {common[int(np.argmax(np.abs(error)))]}")


if __name__ == "__main__":
    main()
