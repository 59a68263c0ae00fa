"""Post-scripts on planted cases."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tests"))
import behaviour  # noqa: E402
import measure  # noqa: E402


def post(script, folder, fclk=2.5e8, vdd=1.2):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_FCLK=str(fclk), SIGNOFF_VDD=str(vdd))
    done = subprocess.run([sys.executable, str(ROOT / "python" / script)], env=env, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, found, value = line.partition(" = ")
        if found:
            figures[name] = float(value)
    return done.returncode, figures, done.stderr


def latency_codes():
    """Word sequence of the latency bench."""
    words = [0] * 16
    for m in range(48):
        words.append((1 << (m // 6)) if m % 3 == 0 else 0)
    for k in range(25):
        words.append(255 if k in (0, 1, 2, 6, 7, 8, 13, 14, 15, 19, 20, 21) else 0)
    return words + [0] * 7


def test_latency_fixed(tmp_path):
    t, vout, a, b, pins = behaviour.run(latency_codes())
    behaviour.write(tmp_path / "latency_wave.txt", t, [vout, a, b] + pins)
    code, got, err = post("post_latency.py", tmp_path)
    assert code == 0, err
    assert got["latency_cycles"] == 7
    assert got["spread_cycles"] == 0
    assert got["events_a"] >= 10 and got["events_b"] >= 10 and got["weak_events"] == 0


def test_latency_fixed_with_a_path_offset(tmp_path):
    # path levels a fraction of an LSB apart, as at tt
    t, vout, a, b, pins = behaviour.run(latency_codes(), path_offset=0.4)
    behaviour.write(tmp_path / "latency_wave.txt", t, [vout, a, b] + pins)
    code, got, err = post("post_latency.py", tmp_path)
    assert code == 0, err
    assert got["spread_cycles"] == 0 and got["weak_events"] == 0


def test_latency_fixed_with_a_drifting_path_offset(tmp_path):
    # path offset drifting from 0.6 LSB to 0, as at ss_hot
    n = len(latency_codes())
    offset = 0.6 * (1 - np.arange(n) / n)
    t, vout, a, b, pins = behaviour.run(latency_codes(), path_offset=offset)
    behaviour.write(tmp_path / "latency_wave.txt", t, [vout, a, b] + pins)
    code, got, err = post("post_latency.py", tmp_path)
    assert code == 0, err
    assert got["spread_cycles"] == 0 and got["weak_events"] == 0


@pytest.mark.parametrize("bit", [0, 3, 7])
def test_latency_late_bit_is_caught(tmp_path, bit):
    # one bit a word late
    t, vout, a, b, pins = behaviour.run(latency_codes(), late_bit=bit)
    behaviour.write(tmp_path / "latency_wave.txt", t, [vout, a, b] + pins)
    code, got, err = post("post_latency.py", tmp_path)
    assert code == 0, err
    assert got["spread_cycles"] >= 1


def test_latency_missing_file_fails(tmp_path):
    code, _, _ = post("post_latency.py", tmp_path)
    assert code != 0


def tone_run(tmp_path, **kw):
    codes = list(measure.tone_codes()) * 2
    t, vout, a, b, _ = behaviour.run(codes[:146], **kw)
    behaviour.write(tmp_path / "sfdr_wave.txt", t, [vout, a, b])
    return post("post_sfdr.py", tmp_path)


def test_sfdr_of_an_ideal_dac_is_the_quantisation_limit(tmp_path):
    code, got, err = tone_run(tmp_path)
    assert code == 0, err
    # The recursion is linear and adds no spur, so the record is expected to be the recursion of the codes.
    x = np.array((list(measure.tone_codes()) * 2)[:146], dtype=float)
    y = np.zeros_like(x)
    for i in range(len(x)):
        y[i] = 0.79 * x[i] + 0.21 * (y[i - 1] if i else x[0])
    assert got["sfdr_dbc"] == pytest.approx(measure.spectrum(y[-128:], 31)["sfdr_dbc"], abs=0.3)


def test_sfdr_sees_path_skew(tmp_path):
    # path B 100 ps late, image at bin 33
    code, got, err = tone_run(tmp_path, skew=100e-12)
    assert code == 0, err
    assert got["image_dbc"] > -40
    assert got["sfdr_dbc"] < 45


def test_sfdr_circuit_distortion_sees_a_spur_under_quantisation(tmp_path):
    # A spur at bin 5, 65 dB under the tone, hides under the quantised tone's own spurs (about 57 dBc), so
    # only circuit_dbc reads it back.
    codes = list(measure.tone_codes()) * 2
    t, vout, a, b, _ = behaviour.run(codes[:146])
    amplitude = 127.5 * 0.0013 * 10 ** (-65 / 20)
    vout = vout + amplitude * np.sin(2 * np.pi * 5 / 128 * (t / 4e-9))
    behaviour.write(tmp_path / "sfdr_wave.txt", t, [vout, a, b])
    code, got, err = post("post_sfdr.py", tmp_path)
    assert code == 0, err
    assert got["sfdr_dbc"] < 59
    droop = 20 * np.log10(abs(0.79 / (1 - 0.21 * np.exp(-2j * np.pi * 31 / 128))))
    assert got["circuit_dbc"] == pytest.approx(65 + droop, abs=0.5)
    # Each period mean takes half a time step of the next word, so the fitted a reads about 0.80.
    assert got["recursion_a"] == pytest.approx(0.79, abs=0.02)


def test_sfdr_circuit_distortion_of_an_ideal_dac(tmp_path):
    code, got, err = tone_run(tmp_path)
    assert code == 0, err
    assert got["circuit_dbc"] > 80


def static_words(path, level_a, level_b, a_a=0.77, a_b=0.78):
    """Static bench words.txt for given levels."""
    x = [level_a[255], level_b[255]] * 3 + [level_a[0], level_b[0]] * 3
    for c in range(256):
        x += [level_a[c], level_b[c]]
    y, previous = [], 0.0
    for n, v in enumerate(x):
        a = a_b if n % 2 else a_a
        previous = a * v + (1 - a) * previous
        y.append(previous)
    Path(path).write_text("".join(f"{n} {v:.12g}\n" for n, v in enumerate(y)))


def test_static_paths_kept_apart(tmp_path):
    # opposite path offsets, perfect mean
    c = np.arange(256)
    lsb = 0.00133
    static_words(tmp_path / "words.txt", -0.17 + lsb * (c + 0.7), -0.17 + lsb * (c - 0.7))
    code, got, err = post("post_static.py", tmp_path)
    assert code == 0, err
    assert got["a_path_a"] == pytest.approx(0.77, abs=1e-6)
    assert got["a_path_b"] == pytest.approx(0.78, abs=1e-6)
    assert got["dnl_lsb"] == pytest.approx(1.4, abs=1e-3)
    assert got["min_step_lsb"] == pytest.approx(-0.4, abs=1e-3)
    assert got["inl_lsb"] == pytest.approx(0.7, abs=1e-3)


def test_static_path_gain_mismatch_sets_the_image(tmp_path):
    # path B gain 0.5% low, image at fs/2 - fin
    c = np.arange(256)
    lsb = 0.00133
    level_a = lsb * (c - 127.5)
    level_b = 0.995 * level_a
    static_words(tmp_path / "words.txt", level_a, level_b)
    code, got, err = post("post_static.py", tmp_path)
    assert code == 0, err
    codes = measure.tone_codes()
    tone = np.where(np.arange(128) % 2 == 0, level_a[codes], level_b[codes])
    assert got["sfdr_mismatch_dbc"] == pytest.approx(measure.spectrum(tone, 31)["sfdr_dbc"], abs=0.01)
    assert got["sfdr_mismatch_dbc"] < 54


def test_static_refuses_a_short_file(tmp_path):
    (tmp_path / "words.txt").write_text("0 0.1\n1 0.2\n")
    code, _, _ = post("post_static.py", tmp_path)
    assert code != 0


def test_static_refuses_an_unreadable_line(tmp_path):
    c = np.arange(256)
    static_words(tmp_path / "words.txt", 0.001 * c, 0.001 * c)
    lines = (tmp_path / "words.txt").read_text().splitlines()
    lines[100] = "100 nan?"
    (tmp_path / "words.txt").write_text("\n".join(lines))
    code, _, _ = post("post_static.py", tmp_path)
    assert code != 0


def settle_codes():
    """One half of the settle bench's sequence."""
    runs = [0, 255, 0, 128, 127, 255]
    return [0] * 20 + [c for c in runs for _ in range(3)] + [255] * 6 + [0] * 8


def settle_wave(path, a_fast=0.79, period=4e-9, lsb_fast=0.0013):
    """Two-rate settle waveform from two behavioural runs."""
    codes = settle_codes()
    t1 = 3 * period + 2 * len(codes) * period
    ts, vs, as_, bs, _ = behaviour.run(codes + [0], period=2 * period)
    ts = ts - 3 * period                               # edge 0 at 3 T, as in the deck
    tf, vf, af, bf, _ = behaviour.run(codes + [0] * 8, period=period, a=a_fast, lsb=lsb_fast)
    tf = tf + t1 - 3 * period                          # edge 0 of the fast half at t1
    cut = t1 + period / 2
    keep_s, keep_f = ts < cut, tf >= cut
    t = np.concatenate([ts[keep_s], tf[keep_f]])
    vectors = [np.concatenate([x[keep_s], y[keep_f]]) for x, y in ((vs, vf), (as_, af), (bs, bf))]
    behaviour.write(path, t, vectors)


def test_settle_same_recursion_at_both_rates(tmp_path):
    settle_wave(tmp_path / "settle_wave.txt")
    code, got, err = post("post_settle.py", tmp_path)
    assert code == 0, err
    assert got["words"] >= 25
    assert got["error_lsb"] < 0.02


def test_settle_unsettled_fast_half_is_seen(tmp_path):
    # last stage at 99% of its step, about 1.6 LSB
    settle_wave(tmp_path / "settle_wave.txt", a_fast=0.79 * 0.99)
    code, got, err = post("post_settle.py", tmp_path)
    assert code == 0, err
    assert got["error_lsb"] > 0.5


def test_settle_rate_dependent_gain_is_not_settling(tmp_path):
    # full scale 0.5% lower at fclk, each half on its own scale
    settle_wave(tmp_path / "settle_wave.txt", lsb_fast=0.0013 * 0.995)
    code, got, err = post("post_settle.py", tmp_path)
    assert code == 0, err
    assert got["error_lsb"] < 0.05


def test_settle_missing_file_fails(tmp_path):
    code, _, _ = post("post_settle.py", tmp_path)
    assert code != 0


def test_settle_post_and_deck_agree_on_the_halves():
    # same words a half in deck and post-script
    deck = (ROOT / "benches" / "settle.sp").read_text()
    nslow = int(re.search(r"^\.param nslow = (\d+)", deck, re.M).group(1))
    post_text = (ROOT / "python" / "post_settle.py").read_text()
    assert nslow == int(re.search(r"^NSLOW = (\d+)", post_text, re.M).group(1))
    assert nslow == len(settle_codes())
