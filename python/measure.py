"""Jujcap measurements."""
import numpy as np
from scipy import fft, integrate

BITS = 8
CODES = 2 ** BITS


def tone_codes(points=128, cycles=31, bits=BITS):
    """Codes of the full-scale coherent test tone."""
    mid = (2 ** bits - 1) / 2
    n = np.arange(points)
    return np.rint(mid + mid * np.sin(2 * np.pi * cycles * n / points)).astype(int)


def fold(k, points):
    """Bin where bin k lands after sampling."""
    k = k % points
    return min(k, points - k)


def spectrum(samples, cycles):
    """Figures in dB of a coherent record, no window."""
    x = np.asarray(samples, dtype=float)
    points = len(x)
    if points < 8 or not 0 < cycles < points / 2:
        raise ValueError("need at least 8 points and a tone between DC and fs/2")
    if np.gcd(int(cycles), points) != 1:
        raise ValueError("cycles and points must be coprime for a coherent record")
    power = np.abs(fft.rfft(x - x.mean())) ** 2
    power[1:-1] *= 2                                # one-sided, Nyquist bin counted once
    tone = power[cycles]
    if tone <= 0:
        raise ValueError("no tone at the expected bin")
    rest = power.copy()
    rest[0] = 0.0
    rest[cycles] = 0.0
    spur_bin = int(np.argmax(rest))

    def dbc(k):
        return 10 * np.log10(max(power[fold(k, points)], 1e-300) / tone)

    return {
        "sfdr_dbc": 10 * np.log10(tone / max(rest[spur_bin], 1e-300)),
        "sndr_db": 10 * np.log10(tone / max(rest.sum(), 1e-300)),
        "hd2_dbc": dbc(2 * cycles),
        "hd3_dbc": dbc(3 * cycles),
        "image_dbc": dbc(points // 2 - cycles),
        "spur_bin": spur_bin,
        "tone_rms": np.sqrt(tone) / points,           # in the samples' unit
    }


def period_means(t, v, starts, period):
    """Mean of v over one period from each start."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    means = []
    for s in starts:
        e = s + period
        if s < t[0] or e > t[-1]:
            raise ValueError(f"window {s:.4g}..{e:.4g} s lies outside the waveform")
        inside = (t > s) & (t < e)
        tt = np.concatenate(([s], t[inside], [e]))
        vv = np.concatenate(([np.interp(s, t, v)], v[inside], [np.interp(e, t, v)]))
        means.append(integrate.trapezoid(vv, tt) / period)
    return np.array(means)


def rising_edges(t, v, level):
    """Times where v rises through level."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def linearity(level_a, level_b):
    """DNL and INL of a ping-pong DAC from the levels of both paths."""
    a = np.asarray(level_a, dtype=float)
    b = np.asarray(level_b, dtype=float)
    if a.shape != b.shape or a.ndim != 1 or len(a) < 3:
        raise ValueError("need two equal 1-D level arrays of at least three codes")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("a level is not a number")
    codes = len(a)
    # One endpoint line serves both paths, so an offset between them counts as INL.
    lo = (a[0] + b[0]) / 2
    hi = (a[-1] + b[-1]) / 2
    lsb = (hi - lo) / (codes - 1)
    if lsb == 0:
        raise ValueError("the endpoints are equal: no full scale")
    line = lo + lsb * np.arange(codes)
    paths = {"A": a, "B": b}
    inl = {p: (v - line) / lsb for p, v in paths.items()}
    # steps in all four pairings of paths
    dnl = {p + q: (paths[q][1:] - paths[p][:-1]) / lsb - 1 for p in "AB" for q in "AB"}
    return {
        "lsb": lsb,
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": max(np.max(np.abs(d)) for d in dnl.values()),
        "inl_lsb": max(np.max(np.abs(i)) for i in inl.values()),
        "ab_lsb": float(np.max(np.abs(a - b)) / abs(lsb)),
        "min_step_lsb": min(np.min(d) for d in dnl.values()) + 1,
    }


def falling_edges(t, v, level):
    """Times where v falls through level."""
    return rising_edges(t, -np.asarray(v, dtype=float), -level)


def read_wrdata(path, vectors):
    """Time and vectors from an ngspice wrdata file."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * vectors or len(data) < 10:
        raise ValueError(f"{path} has {data.shape[1]} columns and {len(data)} rows; "
                         f"expected {2 * vectors} columns")
    t = data[:, 0]
    for i in range(1, vectors):
        if not np.array_equal(t, data[:, 2 * i]):
            raise ValueError(f"{path}: vectors on different time axes")
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return t, [data[:, 2 * i + 1] for i in range(vectors)]


def handovers(t, en_a, en_b, level, closing=True):
    """Output-switch edges of both paths, which must alternate."""
    edges = rising_edges if closing else falling_edges
    a, b = edges(t, en_a, level), edges(t, en_b, level)
    times = np.concatenate([a, b])
    paths = np.array(["A"] * len(a) + ["B"] * len(b))
    order = np.argsort(times)
    times, paths = times[order], paths[order]
    if len(times) < 2 or np.any(paths[1:] == paths[:-1]):
        raise ValueError("the output switches of paths A and B do not alternate")
    return times, paths


def word_index(times, t0, period):
    """Clock period of each time, from edge 0 at t0."""
    return np.floor((np.asarray(times) - t0) / period + 1e-9).astype(int)


def fit_recursion(y, first, last):
    """Fit the output recursion of each path over a held code after a step."""
    from scipy import optimize
    y = np.asarray(y, dtype=float)
    n = np.arange(first, last + 1)
    if first < 1 or last >= len(y) or len(n) < 4:
        raise ValueError("need at least four words after the first")
    odd = n % 2 == 1

    def residual(p):
        a = np.where(odd, p[1], p[0])
        x = np.where(odd, p[3], p[2])
        return y[n] - a * x - (1 - a) * y[n - 1]

    start = [0.8, 0.8, y[last - 1], y[last]]
    got = optimize.least_squares(residual, start, xtol=1e-14, ftol=1e-14)
    if not got.success or not 0 < got.x[0] <= 1 or not 0 < got.x[1] <= 1:
        raise ValueError("the output recursion does not fit the step")
    return tuple(float(v) for v in got.x)


def unroll_recursion(y, a_a, a_b):
    """Each word's own level through the output recursion."""
    y = np.asarray(y, dtype=float)
    a = np.where(np.arange(len(y)) % 2 == 1, a_b, a_a)
    x = np.full(len(y), np.nan)
    x[1:] = (y[1:] - (1 - a[1:]) * y[:-1]) / a[1:]
    return x


def circuit_distortion(samples, codes, cycles):
    """Largest spur against a fitted ideal DAC of the same codes, in dBc."""
    from scipy import optimize
    s = np.asarray(samples, dtype=float)
    k = np.asarray(codes, dtype=float)
    points = len(s)
    if len(k) != points:
        raise ValueError("samples and codes differ in length")
    f = np.fft.rfftfreq(points)

    def ideal(p):
        gain, offset, a = p
        h = a / (1 - (1 - a) * np.exp(-2j * np.pi * f))      # the recursion's response, circular
        return np.fft.irfft(np.fft.rfft(gain * k + offset) * h, points)

    span = np.ptp(s) / max(np.ptp(k), 1)
    got = optimize.least_squares(lambda p: s - ideal(p), [span, s.mean() - span * k.mean(), 0.8],
                                 bounds=([-np.inf, -np.inf, 0.05], [np.inf, np.inf, 1.0]))
    residual = s - ideal(got.x)
    power = np.abs(np.fft.rfft(s - s.mean())) ** 2
    rest = np.abs(np.fft.rfft(residual - residual.mean())) ** 2
    return 10 * np.log10(max(rest.max(), 1e-300) / power[cycles]), float(got.x[2]), residual
