"""A behavioural stand-in for the whole DAC's waveforms, for testing the benches' post-scripts without
SPICE: words sampled at rising CLK edges, a fixed latency in periods, the output recursion
y[p] = a x[p-L] + (1-a) y[p-1] held from each output switch's closing, and stage 7's two enables."""
import numpy as np

STEPS = 40                     # time points per period


def run(codes, period=4e-9, latency=7, a=0.79, late_bit=None, skew=0.0, vdd=1.2, delay=0.2e-9,
        gap=0.15e-9, lsb=0.0013, path_offset=0.0):
    """Waveforms (t, vout, en_a, en_b, pins) for the word codes[n] sampled at t0 + n period, t0 = 3 period.
    late_bit: that bit reaches the array one word late. skew: path B's output switch closes this late.
    path_offset: path B's output level stands this many LSB above path A's (a number, or one a period)."""
    codes = np.asarray(codes, dtype=int)
    t0 = 3 * period
    periods = len(codes)                       # the run ends at t0 + len(codes) periods, as the decks do
    t = np.arange((periods + 3) * STEPS + 1) * period / STEPS
    # Edges on the time grid, so that the enables cross vdd/2 exactly where the output changes.
    delay, gap, skew = (round(v * STEPS / period) * period / STEPS for v in (delay, gap, skew))
    x = codes.astype(float)
    if late_bit is not None:
        mask = 1 << late_bit
        x = (codes & ~mask) + (np.concatenate(([codes[0]], codes[:-1])) & mask)
    vout = np.zeros_like(t)
    en_a = np.zeros_like(t)
    en_b = np.zeros_like(t)
    y = x[0]
    offsets = np.broadcast_to(np.asarray(path_offset, dtype=float), (periods,))
    for p in range(periods):
        n = p - latency
        y = a * x[max(n, 0)] + (1 - a) * y
        start = t0 + p * period + delay + (skew if p % 2 else 0.0)
        end = start + period - gap
        enable = en_b if p % 2 else en_a
        enable[(t > start) & (t < end)] = vdd
        enable[np.isclose(t, start, rtol=0, atol=1e-15) | np.isclose(t, end, rtol=0, atol=1e-15)] = vdd / 2
        vout[t >= start - 1e-15] = (y - 127.5 + (offsets[p] if p % 2 else 0.0)) * lsb
    pins = []
    for k in range(8):
        pin = np.zeros_like(t)
        for n, c in enumerate(codes):
            window = (t >= t0 + (n - 0.5) * period) & (t < t0 + (n + 0.5) * period)
            pin[window] = vdd * ((c >> k) & 1)
        pins.append(pin)
    return t, vout, en_a, en_b, pins


def write(path, t, vectors):
    """As ngspice's wrdata: a (t, v) column pair for every vector."""
    np.savetxt(path, np.column_stack([c for v in vectors for c in (t, v)]), fmt="%.9g")
