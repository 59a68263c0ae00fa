"""Datasheet plots from a run folder."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def spectrum(folder, out, label=None):
    points = np.loadtxt(Path(folder) / "sfdr_points.txt")
    got = measure.spectrum(points, 31)
    power = np.abs(np.fft.rfft(points - points.mean())) ** 2
    power[1:-1] *= 2
    db = 10 * np.log10(np.maximum(power / power[31], 1e-12))
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    ax.vlines(np.arange(len(db)), -120, db, lw=1.2)
    ax.set_ylim(-90, 5)
    ax.set_xlabel("bin (128 points, tone at bin 31)")
    ax.set_ylabel("dBc")
    ax.set_title(f"SFDR {got['sfdr_dbc']:.1f} dBc, SNDR {got['sndr_db']:.1f} dB\n{label or folder}", fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def static(folder, out, label=None):
    levels = np.loadtxt(Path(folder) / "levels.txt")
    got = measure.linearity(levels[:, 1], levels[:, 2])
    fig, (a, b) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
    for name, d in got["dnl"].items():
        a.plot(np.arange(1, 256), d, lw=0.8, label=name)
    for name, i in got["inl"].items():
        b.plot(np.arange(256), i, lw=0.8, label=f"path {name}")
    a.set_ylabel("DNL (LSB)")
    b.set_ylabel("INL (LSB)")
    b.set_xlabel("code")
    a.legend(fontsize=7, ncol=4)
    b.legend(fontsize=7)
    a.set_title(f"DNL {got['dnl_lsb']:.3f} LSB, INL {got['inl_lsb']:.3f} LSB\n{label or folder}", fontsize=8)
    for ax in (a, b):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def samples(folders, out, label=None):
    """DNL and INL of every mismatch sample of one corner on one pair of axes each."""
    folders = sorted(Path(f) for f in folders.split(","))
    fig, (a, b) = plt.subplots(2, 1, figsize=(6.4, 4.4), dpi=100, sharex=True)
    worst_dnl = worst_inl = 0.0
    for folder in folders:
        levels = np.loadtxt(folder / "levels.txt")
        got = measure.linearity(levels[:, 1], levels[:, 2])
        worst_dnl, worst_inl = max(worst_dnl, got["dnl_lsb"]), max(worst_inl, got["inl_lsb"])
        dnl = np.max(np.abs(np.array(list(got["dnl"].values()))), axis=0)
        a.plot(np.arange(1, 256), dnl, lw=0.6)
        for i in got["inl"].values():
            b.plot(np.arange(256), i, lw=0.6)
    a.set_ylabel("|DNL|, worst pairing (LSB)")
    b.set_ylabel("INL, paths A and B (LSB)")
    b.set_xlabel("code")
    a.set_title(f"{len(folders)} samples: DNL {worst_dnl:.3f} LSB, INL {worst_inl:.3f} LSB\n{label or folders[0].parent}",
                fontsize=8)
    for ax in (a, b):
        ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


def step(folder, out, label=None):
    """Array output of the settle run at both rates, against the word number."""
    folder = Path(folder)
    t, (va, _, _) = measure.read_wrdata(folder / "settle_wave.txt", 3)
    period = 1 / 250e6
    nslow = 44
    t0 = 3 * period
    t1 = t0 + 2 * nslow * period
    fig, ax = plt.subplots(figsize=(6.4, 3.4), dpi=100)

    # both halves on one word axis
    slow = t < t1
    ax.plot((t[slow] - t0) / (2 * period), 1e3 * va[slow], lw=0.8, label="125 MS/s")
    ax.plot((t[~slow] - t1) / period, 1e3 * va[~slow], lw=0.8, label="250 MS/s")
    ax.set_xlim(18, 34)
    ax.set_xlabel("word periods after the first word's edge")
    ax.set_ylabel("array output, differential (mV)")
    ax.set_title(f"codes 0, 255, 128, 127, 255 in runs of three words\n{label or folder}", fontsize=8)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    {"spectrum": spectrum, "static": static, "samples": samples, "step": step}[sys.argv[1]](*sys.argv[2:5])
