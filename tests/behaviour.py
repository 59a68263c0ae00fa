"""Behavioural stand-in for the whole DAC's waveforms."""
import numpy as np

STEPS = 40                     # time points per period


def run(codes, period=4e-9, latency=7, a=0.79, late_bit=None, skew=0.0, vdd=1.2, delay=0.2e-9,
        gap=0.15e-9, lsb=0.0013, path_offset=0.0):
    """Waveforms of a word sequence, with optional planted faults."""
    codes = np.asarray(codes, dtype=int)
    t0 = 3 * period
    periods = len(codes)                       # ends as the decks do
    t = np.arange((periods + 3) * STEPS + 1) * period / STEPS
    # edges on the time grid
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
    """Write vectors as ngspice's wrdata does."""
    np.savetxt(path, np.column_stack([c for v in vectors for c in (t, v)]), fmt="%.9g")
