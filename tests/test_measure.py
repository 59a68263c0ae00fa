"""Measurements on inputs with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
import measure  # noqa: E402

N, BIN = 128, 31


def tone(spurs, amplitude=1.0, phase=0.3):
    """Coherent sine at BIN plus spurs in dBc."""
    n = np.arange(N)
    x = amplitude * np.sin(2 * np.pi * BIN * n / N + phase)
    for i, (k, dbc) in enumerate(spurs.items()):
        x += amplitude * 10 ** (dbc / 20) * np.sin(2 * np.pi * k * n / N + 0.7 * i)
    return x


def test_planted_spurs_are_read_back():
    # HD3 folds to bin 35, image at 33, HD2 at 62
    x = tone({93 % N if 93 < N // 2 else N - 93: -50.0, 33: -60.0, 62: -70.0}) + 0.2  # DC must not count
    got = measure.spectrum(x, BIN)
    assert got["sfdr_dbc"] == pytest.approx(50.0, abs=1e-6)
    assert got["spur_bin"] == 35
    assert got["hd3_dbc"] == pytest.approx(-50.0, abs=1e-6)
    assert got["image_dbc"] == pytest.approx(-60.0, abs=1e-6)
    assert got["hd2_dbc"] == pytest.approx(-70.0, abs=1e-6)
    total = 10 ** -5 + 10 ** -6 + 10 ** -7
    assert got["sndr_db"] == pytest.approx(-10 * np.log10(total), abs=1e-6)


def test_amplitude_does_not_matter():
    a = measure.spectrum(tone({40: -45.0}, amplitude=1.0), BIN)
    b = measure.spectrum(tone({40: -45.0}, amplitude=0.003), BIN)
    assert a["sfdr_dbc"] == pytest.approx(b["sfdr_dbc"], abs=1e-9)
    assert a["tone_rms"] == pytest.approx(1 / np.sqrt(2), rel=1e-9)


def test_spur_at_nyquist_counts_once():
    n = np.arange(N)
    x = np.sin(2 * np.pi * BIN * n / N) + 10 ** (-40 / 20) * np.cos(np.pi * n)
    # A cosine at fs/2 has twice the mean square of a sine, 3.01 dB more.
    assert measure.spectrum(x, BIN)["sfdr_dbc"] == pytest.approx(40.0 - 10 * np.log10(2), abs=1e-6)


def test_incoherent_or_missing_tone_is_refused():
    with pytest.raises(ValueError):
        measure.spectrum(tone({}), 32)            # 32 shares a factor with 128
    with pytest.raises(ValueError):
        measure.spectrum(np.zeros(N), BIN)


def test_ideal_8bit_tone():
    codes = measure.tone_codes()
    assert codes.min() == 0 and codes.max() == 255 and len(codes) == N
    got = measure.spectrum(codes, BIN)
    # quantisation alone
    assert got["sfdr_dbc"] == pytest.approx(57.44, abs=0.01)
    assert got["sndr_db"] == pytest.approx(49.08, abs=0.01)


def test_period_means_of_a_known_waveform():
    t = np.array([0.0, 1.0, 1.0 + 1e-9, 2.0, 3.0])
    v = np.array([0.0, 0.0, 1.0, 1.0, 3.0])
    got = measure.period_means(t, v, [0.0, 1.0 + 1e-9, 2.0], 1.0)
    assert got == pytest.approx([0.0, 1.0, 2.0], abs=1e-6)
    with pytest.raises(ValueError):
        measure.period_means(t, v, [2.5], 1.0)


def test_rising_edges():
    t = np.linspace(0, 4, 401)
    v = np.sin(2 * np.pi * t)
    assert measure.rising_edges(t, v, 0.5) == pytest.approx([1 / 12, 1 + 1 / 12, 2 + 1 / 12, 3 + 1 / 12], abs=1e-4)


def ramp(lsb=0.00133, offset=-0.17):
    return offset + lsb * np.arange(256)


def test_ideal_ramp_and_pure_gain_error_are_linear():
    for lsb in (0.00133, 0.0012):
        got = measure.linearity(ramp(lsb), ramp(lsb))
        assert got["dnl_lsb"] == pytest.approx(0, abs=1e-9)
        assert got["inl_lsb"] == pytest.approx(0, abs=1e-9)
        assert got["lsb"] == pytest.approx(lsb)


def test_planted_step_on_one_path_is_not_averaged_away():
    a, b = ramp(), ramp()
    a[128:] -= 0.9 * 0.00133              # path A alone: DNL -0.9 at 127/128
    got = measure.linearity(a, b)
    assert got["dnl"]["AA"][127] == pytest.approx(-0.9 - 0.9 / 255, abs=0.01)
    assert got["dnl_lsb"] >= 0.9          # the mean of the paths would show only -0.45
    # the path mean would pass
    assert measure.linearity((a + b) / 2, (a + b) / 2)["dnl_lsb"] < 0.5


def test_opposite_path_offsets_show_as_non_monotonic():
    # opposite path offsets, 127 on A above 128 on B
    lsb = 0.00133
    a, b = ramp() + 0.7 * lsb, ramp() - 0.7 * lsb
    got = measure.linearity(a, b)
    assert got["inl_lsb"] == pytest.approx(0.7, abs=1e-6)
    assert got["dnl"]["AB"] == pytest.approx(np.full(255, -1.4), abs=1e-6)
    assert got["min_step_lsb"] == pytest.approx(-0.4, abs=1e-6)
    assert got["ab_lsb"] == pytest.approx(1.4, abs=1e-6)


def test_bow_gives_known_inl():
    x = np.arange(256)
    bow = 0.8 * 4 * x * (255 - x) / 255 ** 2        # 0.8 LSB at mid-scale, zero at the ends
    got = measure.linearity(ramp() + bow * 0.00133, ramp() + bow * 0.00133)
    assert got["inl_lsb"] == pytest.approx(0.8, abs=1e-3)


def test_bad_levels_are_refused():
    with pytest.raises(ValueError):
        measure.linearity(ramp()[:10], ramp())
    bad = ramp()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        measure.linearity(bad, ramp())
    with pytest.raises(ValueError):
        measure.linearity(np.zeros(256), np.zeros(256))
