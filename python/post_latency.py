"""Latency figures from the latency bench."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1 / float(os.environ["SIGNOFF_FCLK"])
    t0 = 3 * period
    try:
        t, vectors = measure.read_wrdata(folder / "latency_wave.txt", 11)
        vout, en_a, en_b, pins = vectors[0], vectors[1], vectors[2], vectors[3:]
        starts, paths = measure.handovers(t, en_a, en_b, vdd / 2)
    except (OSError, ValueError) as error:
        sys.exit(f"post_latency: {error}")
    edges = t0 + period * np.arange(int((t[-1] - t0) / period) + 1)
    codes = sum((np.interp(edges, t, pin) > vdd / 2).astype(int) << k for k, pin in enumerate(pins))
    starts_ok = starts + period <= t[-1]
    starts, paths = starts[starts_ok], paths[starts_ok]
    periods = measure.word_index(starts, t0, period)
    points = measure.period_means(t, vout, starts, period)
    y = np.full(len(edges) + 1, np.nan)
    path_of = {}
    for p, v, q in zip(periods, points, paths):
        if 0 <= p < len(y):
            y[p] = v
            path_of[p] = q
    dc = np.diff(codes).astype(float)                  # dc[i]: code step into word i+1
    dy = np.diff(y)                                     # dy[i]: output step into period i+1
    lags = range(2, 13)
    score = []
    for lag in lags:
        n = np.arange(len(dc))
        ok = (n + lag < len(dy))
        prod = dc[n[ok]] * dy[n[ok] + lag]
        score.append(np.nansum(prod))
    latency = lags[int(np.argmax(score))]
    # starts of pulses and runs
    events = [i for i in range(10, len(dc))
              if dc[i] != 0 and dc[i - 1] == 0 and i + latency + 1 < len(dy)
              and np.all(np.isfinite(dy[i + latency - 3:i + latency + 2]))]
    if len(events) < 20:                               # 16 single-bit pulses and 8 full steps
        sys.exit(f"post_latency: only {len(events)} events within the run")
    full = [i for i in events if abs(dc[i]) >= 250]
    lsb = np.nanmedian([abs(dy[i + latency]) / abs(dc[i]) for i in full]) if full else np.nan
    # Take each response as the output step less the one two periods before, between the same two paths,
    # so that a drifting offset between the paths drops out. A median over the run left about 0.3 LSB of
    # it at ss_hot, and the first one-LSB pulse fell short of half an LSB.
    lag_of, weak, on_path = [], 0, {"A": 0, "B": 0}
    for i in events:
        candidates = [latency - 1, latency, latency + 1]
        response = [np.sign(dc[i]) * (dy[i + c] - dy[i + c - 2]) for c in candidates]
        best = candidates[int(np.nanargmax(response))]
        lag_of.append(best)
        if not np.isfinite(lsb) or max(response) < 0.5 * lsb * abs(dc[i]):
            weak += 1
        on_path[path_of.get(i + 1 + best, "?")] = on_path.get(path_of.get(i + 1 + best, "?"), 0) + 1
    spread = max(lag_of) - min(lag_of) + (1 if weak else 0)
    print(f"latency_cycles = {latency}")
    print(f"spread_cycles = {spread}")
    print(f"events = {len(events)}")
    print(f"events_a = {on_path.get('A', 0)}")
    print(f"events_b = {on_path.get('B', 0)}")
    print(f"weak_events = {weak}")


if __name__ == "__main__":
    main()
