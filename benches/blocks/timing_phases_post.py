"""Figures of the timing_phases bench."""
import os
import sys
from pathlib import Path

import numpy as np


def read_raw(path):
    """Read an ngspice binary raw file."""
    data = Path(path).read_bytes()
    pos = data.index(b"Binary:\n") + len(b"Binary:\n")
    head = data[:pos].decode("latin-1").splitlines()
    nvar = int(next(h for h in head if h.startswith("No. Variables:")).split(":")[1])
    npts = int(next(h for h in head if h.startswith("No. Points:")).split(":")[1])
    iv = head.index("Variables:")
    names = [head[iv + 1 + i].split()[1].lower() for i in range(nvar)]
    arr = np.frombuffer(data[pos:pos + 8 * nvar * npts], dtype=np.float64).reshape(npts, nvar)
    return {n: arr[:, i] for i, n in enumerate(names)}


def crossings(t, v, lev, rising):
    s = v - lev
    if rising:
        i = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        i = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def pulses(t, v, lev, t0, t1):
    """Whole pulses above lev that start at or after t0 and end before t1."""
    r, f = crossings(t, v, lev, True), crossings(t, v, lev, False)
    out = []
    for a in r[r >= t0]:
        nxt = f[f > a]
        if len(nxt) and nxt[0] < t1:
            out.append((a, nxt[0]))
    return out


def separation(p, q):
    """Least separation between two sets of intervals (negative: they overlap)."""
    best = np.inf
    for a, b in p:
        for c, d in q:
            best = min(best, max(c - b, a - d))
    return best


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    w = read_raw(run / "timing_phases.raw")
    t = w["time"]
    vdd = float(w["v(vsup)"][-1])

    def v(name):
        for k in (f"v({name.lower()})", name.lower()):
            if k in w:
                return w[k]
        raise KeyError(name)

    clk_r = crossings(t, v("clk"), vdd / 2, True)
    clk_r = clk_r[clk_r > 1.5e-9]
    T = float(np.median(np.diff(clk_r)))
    t0 = clk_r[0] + 2 * T          # after the first latched words
    t1 = t[-1]
    figs = {}

    # quarter phases
    Q = {i: pulses(t, v(f"xtim.q{i}"), vdd / 2, t0 - T, t1) for i in range(4)}
    H = {i: pulses(t, v(f"xtim.h{i}"), vdd / 2, t0 - T, t1) for i in range(4)}
    allq = sorted((a, b, i) for i in range(4) for a, b in Q[i])
    order_ok = all((allq[j + 1][2] - allq[j][2]) % 4 == 1 for j in range(len(allq) - 1))
    gaps = [allq[j + 1][0] - allq[j][1] for j in range(len(allq) - 1)]
    figs["gap_min_ps"] = min(gaps) * 1e12
    figs["gap_max_ps"] = max(gaps) * 1e12
    widths = [b - a for a, b, _ in allq]
    inset = []
    for i in range(4):
        for a, b in H[i]:
            qa = min(Q[i], key=lambda x: abs(x[0] - a))
            qb = min(Q[(i + 1) % 4], key=lambda x: abs(x[1] - b))
            inset += [a - qa[0], qb[1] - b]
    figs["h_inset_min_ps"] = min(inset) * 1e12

    stages = ["M1"] + [str(k) for k in range(8)]
    paths = "AB"
    names = [f"{n}_{s}_{p}" for s in stages for p in paths for n in ("SN", "PH", "PL")]
    names += [f"EQ_{s}_{p}" for s in stages[1:] for p in paths]
    P50 = {n: pulses(t, v(n), vdd / 2, t0, t1) for n in names}
    P30 = {n: pulses(t, v(n), 0.3 * vdd, t0, t1) for n in names}
    for s in stages:
        for p in paths:
            if s != "7":
                widths += [b - a for a, b in P50[f"SN_{s}_{p}"]]
    figs["quarter_min_ns"] = min(widths) * 1e9
    pc7 = [b - a for p in paths for x in ("PH", "PL") for a, b in P50[f"{x}_7_{p}"]]
    figs["pc7_min_ns"] = min(pc7) * 1e9
    eqw = [b - a for s in stages[1:] for p in paths for a, b in P50[f"EQ_{s}_{p}"]]
    figs["eq_width_min_ns"] = min(eqw) * 1e9
    figs["eq_width_max_ns"] = max(eqw) * 1e9
    figs["eq_gap_min_ps"] = min(separation(P50[f"EQ_{s}_{p}"], P50[f"{x}_{s}_{p}"])
                                for s in stages[1:] for p in paths for x in ("PH", "PL")
                                if P50[f"{x}_{s}_{p}"]) * 1e12

    # edges and complement skew
    edges, skews = [], []
    for s in stages:
        for p in paths:
            for x in ("SN", "PH", "PL", "EQ"):
                if x == "EQ" and s == "M1":
                    continue
                tr, cp = v(f"{x}_{s}_{p}"), v(f"{x}B_{s}_{p}")
                for sig, rising in ((tr, True), (tr, False), (cp, True), (cp, False)):
                    lo = crossings(t, sig, 0.1 * vdd, rising)
                    hi = crossings(t, sig, 0.9 * vdd, rising)
                    for m in crossings(t, sig, 0.5 * vdd, rising):
                        if not t0 <= m <= t1:
                            continue
                        a = lo[lo <= m] if rising else hi[hi <= m]
                        b = hi[hi >= m] if rising else lo[lo >= m]
                        if len(a) and len(b):
                            edges.append(b[0] - a[-1])
                for rising in (True, False):
                    xm = crossings(t, tr, 0.5 * vdd, rising)
                    cm = crossings(t, cp, 0.5 * vdd, not rising)
                    for m in xm[(xm >= t0) & (xm <= t1)]:
                        if len(cm):
                            skews.append(np.min(np.abs(cm - m)))
    figs["edge_max_ps"] = max(edges) * 1e12
    figs["cpl_skew_max_ps"] = max(skews) * 1e12

    # non-overlap of exclusive enables
    pairs = []
    for i, s in enumerate(stages):
        for p in paths:
            pairs += [(f"SN_{s}_{p}", f"PH_{s}_{p}"), (f"SN_{s}_{p}", f"PL_{s}_{p}"),
                      (f"PH_{s}_{p}", f"PL_{s}_{p}")]
            if s != "M1":
                pairs += [(f"SN_{s}_{p}", f"EQ_{s}_{p}")]
            if i > 0:
                r = stages[i - 1]
                pairs += [(f"SN_{r}_{p}", f"EQ_{s}_{p}")]
                pairs += [(f"SN_{r}_{p}", f"PH_{s}_{p}"), (f"SN_{r}_{p}", f"PL_{s}_{p}"),
                          (f"SN_{r}_{p}", f"SN_{s}_{p}")]
    pairs.append(("SN_7_A", "SN_7_B"))
    sep50, sep30 = [], []
    for x, y in pairs:
        if P50[x] and P50[y]:
            sep50.append((separation(P50[x], P50[y]), x, y))
        if P30[x] and P30[y]:
            sep30.append((separation(P30[x], P30[y]), x, y))
    worst = min(sep50)
    figs["nonoverlap_min_ps"] = worst[0] * 1e12
    figs["nonoverlap30_min_ps"] = min(sep30)[0] * 1e12

    # output-switch A/B skew
    dev = []
    for rising in (True, False):
        ea = crossings(t, v("SN_7_A"), vdd / 2, rising)
        eb = crossings(t, v("SN_7_B"), vdd / 2, rising)
        ev = sorted([(x, "A") for x in ea if t0 <= x <= t1] + [(x, "B") for x in eb if t0 <= x <= t1])
        for j in range(len(ev) - 1):
            if ev[j][1] != ev[j + 1][1]:
                dev.append(abs(ev[j + 1][0] - ev[j][0] - T))
    figs["out_skew_ps"] = max(dev) * 1e12

    # bit in each precharge window
    errors, checked = 0, 0
    dvals = {k: v(f"D{k}") for k in range(8)}
    for s in stages:
        for p in paths:
            a = p == "A"
            if s == "M1":
                pc, lat, k = H[1 if a else 3], Q[0 if a else 2], None
            elif s == "7":
                pc, lat, k = Q[2 if a else 0], Q[1 if a else 3], 7
            else:
                j = int(s)
                pc, lat, k = H[(j + 2) % 4 if a else j % 4], Q[(j + 1) % 4 if a else (j + 3) % 4], j
            ph, pl = v(f"PH_{s}_{p}"), v(f"PL_{s}_{p}")
            covered = np.zeros(len(t), bool)
            span = [np.inf, -np.inf]
            for c0, c1 in pc:
                win = (t >= c0 - 0.2e-9) & (t <= c1 + 0.8e-9)
                covered |= win
                if c0 < t0 or c1 + 0.8e-9 > t1:
                    continue
                span = [min(span[0], c0 - 0.2e-9), max(span[1], c1 + 0.8e-9)]
                if k is None:
                    bit = 0
                else:
                    le = [b for _, b in lat if b < c0]
                    tl = le[-1]
                    bit = int(np.interp(tl, t, dvals[k]) > vdd / 2)
                on, off = (ph, pl) if bit else (pl, ph)
                checked += 1
                if on[win].max() < 0.9 * vdd or off[win].max() > 0.1 * vdd:
                    errors += 1
            rest = (~covered) & (t >= span[0]) & (t <= span[1])   # outside the windows
            if ph[rest].max(initial=0) > 0.1 * vdd or pl[rest].max(initial=0) > 0.1 * vdd:
                errors += 1
    figs["bit_errors"] = errors
    figs["bit_windows_checked"] = checked

    # delays from CLK
    ck = crossings(t, v("ckd"), vdd / 2, True)
    d = [c - clk_r[clk_r < c][-1] for c in ck if c > t0]
    figs["ckd_delay_ps"] = float(np.mean(d)) * 1e12
    clk_all = np.sort(np.concatenate([clk_r, crossings(t, v("clk"), vdd / 2, False)]))
    sn = crossings(t, v("SN_0_A"), vdd / 2, True)
    d = [c - clk_all[clk_all < c][-1] for c in sn if c > t0]
    figs["sn_delay_ps"] = float(np.mean(d)) * 1e12

    # supply
    n2 = int((t1 - t0) / (2 * T))
    m = (t >= t0) & (t <= t0 + n2 * 2 * T)
    idd = -np.trapezoid(v("i(vdd)")[m] if "i(vdd)" in w else w["vdd#branch"][m], t[m]) / (t[m][-1] - t[m][0])
    figs["idd_ma"] = idd * 1e3
    figs["power_mw"] = idd * vdd * 1e3

    print(f"# timing_phases: T = {T * 1e9:.3f} ns, vdd = {vdd:.3f} V, analysed {t0 * 1e9:.1f}-{t1 * 1e9:.1f} ns, "
          f"quarter order {'ok' if order_ok else 'WRONG'}; worst non-overlap pair {worst[1]} / {worst[2]}")
    if not order_ok:
        figs["bit_errors"] = errors + 1000
    for k, val in figs.items():
        print(f"{k} = {val:.6g}")


if __name__ == "__main__":
    main()
