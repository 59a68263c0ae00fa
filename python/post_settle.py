"""Post-script of the settle bench: settle_fast.txt (run at fclk) and settle_slow.txt (at fclk/2).

Each file holds the array output v(AOUTP) - v(AOUTN) and stage 7's two output-switch enables. The value
of each word is taken where its output switch opens (the enable falls through vdd/2), and words are
matched by their clock period counted from rising edge 0 (t0 = 3 periods at either rate). Prints
error_lsb, the largest |fast - slow| of a word after the first 12 periods, in LSB of the differential
array output (full scale of the slow run / 255), and words (how many were compared).
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

SKIP = 12          # periods of warm-up before words are compared


def ends(path, vdd, period):
    t, (va, en_a, en_b) = measure.read_wrdata(path, 3)
    times, _ = measure.handovers(t, en_a, en_b, vdd / 2, closing=False)
    index = measure.word_index(times, 3 * period, period)
    return dict(zip(index.tolist(), np.interp(times, t, va)))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1 / float(os.environ["SIGNOFF_FCLK"])
    try:
        fast = ends(folder / "settle_fast.txt", vdd, period)
        slow = ends(folder / "settle_slow.txt", vdd, 2 * period)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"post_settle: {error}")
    common = sorted(i for i in fast if i in slow and i >= SKIP)
    if len(common) < 30:
        sys.exit(f"post_settle: only {len(common)} words in both runs")
    values = np.array([slow[i] for i in common])
    lsb = (values.max() - values.min()) / 255
    if lsb <= 0:
        sys.exit("post_settle: the slow run shows no full scale")
    error = np.array([fast[i] - slow[i] for i in common]) / lsb
    print(f"error_lsb = {np.max(np.abs(error)):.4g}")
    print(f"words = {len(common)}")
    print(f"worst_word = {common[int(np.argmax(np.abs(error)))]}")


if __name__ == "__main__":
    main()
