"""Post-script of the latency bench: latency_wave.txt in the run folder.

Columns (wrdata): v(OUTP) - v(OUTN), stage 7's output-switch enables A and B, then the D pins D0..D7.
- Codes: the D pins read at each rising CLK edge n (t0 + n T, t0 = 3 T), above vdd/2 = 1.
- Output: one point per period p, the mean of the differential output over the period that starts where
  an output switch closes in period p.
- Latency: the lag L maximising sum_n dc[n] dy[n + L] (dc, dy: first differences of codes and points).
- Each event gets its own lag, the one of L-1, L, L+1 where sign(dc) (dy[i+c] - dy[i+c-2]) is largest:
  the output step at that lag less the step two periods before it, which goes between the same two paths,
  so that an offset between the paths' output levels drops out, even one that drifts along the run. Its
  path is the path of the output period at that lag. An event is a word whose code differs from the one
  before while that one did not differ from its own predecessor: the start of a single-bit pulse or of a
  run. The end of a one-word pulse is left out: it follows its start by one word.
Prints latency_cycles (L), spread_cycles, events, events_a, events_b and weak_events. spread_cycles is the
largest minus the least event lag, plus one if any event is weak: its response at its lag is under half
of a |dc| LSB (a and the LSB taken together from the full-scale steps), so the bit was not seen arriving
at any lag and the latency is not fixed for it.
"""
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
    # An event is a word whose code differs from the one before while that one did not differ from its own
    # predecessor: the start of a single-bit pulse or of a full-scale run.
    events = [i for i in range(10, len(dc))
              if dc[i] != 0 and dc[i - 1] == 0 and i + latency + 1 < len(dy)
              and np.all(np.isfinite(dy[i + latency - 3:i + latency + 2]))]
    if len(events) < 20:                               # 16 single-bit pulses and 8 full steps
        sys.exit(f"post_latency: only {len(events)} events within the run")
    full = [i for i in events if abs(dc[i]) >= 250]
    lsb = np.nanmedian([abs(dy[i + latency]) / abs(dc[i]) for i in full]) if full else np.nan
    # The response at lag c is the output step dy[i+c] less the step two periods before, dy[i+c-2], which
    # goes between the same two paths: an offset between the paths' output levels, even one that drifts
    # along the run (seen at ss_hot: about 0.3 LSB that a median over the run did not take out, which left
    # the first one-LSB pulse short of half an LSB), drops out.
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
