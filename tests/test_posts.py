"""The benches' post-scripts on planted cases: behavioural waveforms (tests/behaviour.py) and level files
written here, with known answers."""
import os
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
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def latency_codes():
    """The latency bench's word sequence (benches/latency.sp, lwd): single-bit pulses on both paths, then
    full-scale steps both ways on both paths."""
    words = [0] * 12
    for m in range(48):
        words.append((1 << (m // 6)) if m % 3 == 0 else 0)
    for m in range(48, 88):
        words.append(255 * (1 - ((m - 48) // 3) % 2))
    return words


def test_latency_fixed(tmp_path):
    t, vout, a, b, pins = behaviour.run(latency_codes())
    behaviour.write(tmp_path / "latency_wave.txt", t, [vout, a, b] + pins)
    code, got, err = post("post_latency.py", tmp_path)
    assert code == 0, err
    assert got["latency_cycles"] == 7
    assert got["spread_cycles"] == 0
    assert got["events_a"] >= 10 and got["events_b"] >= 10 and got["weak_events"] == 0


def test_latency_fixed_with_a_path_offset(tmp_path):
    # Seen at tt: the paths' output levels differ by a fraction of an LSB; a one-LSB pulse must still be
    # placed at the latency.
    t, vout, a, b, pins = behaviour.run(latency_codes(), path_offset=0.4)
    behaviour.write(tmp_path / "latency_wave.txt", t, [vout, a, b] + pins)
    code, got, err = post("post_latency.py", tmp_path)
    assert code == 0, err
    assert got["spread_cycles"] == 0 and got["weak_events"] == 0


@pytest.mark.parametrize("bit", [0, 3, 7])
def test_latency_late_bit_is_caught(tmp_path, bit):
    # Design review case (issue 4, item 4): one bit one word late must not pass.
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
    # The output recursion is linear: it filters the 8-bit record (spurs and tone alike, by frequency) and
    # adds no spur of its own. Expected: the recursion applied to the codes directly.
    x = np.array((list(measure.tone_codes()) * 2)[:146], dtype=float)
    y = np.zeros_like(x)
    for i in range(len(x)):
        y[i] = 0.79 * x[i] + 0.21 * (y[i - 1] if i else x[0])
    assert got["sfdr_dbc"] == pytest.approx(measure.spectrum(y[-128:], 31)["sfdr_dbc"], abs=0.3)


def test_sfdr_sees_path_skew(tmp_path):
    # Review R6: path B's output switch 100 ps late puts an image at fs/2 - fin (bin 33).
    code, got, err = tone_run(tmp_path, skew=100e-12)
    assert code == 0, err
    assert got["image_dbc"] > -40
    assert got["sfdr_dbc"] < 45


def test_static_paths_kept_apart(tmp_path):
    # Design review case (issue 4, item 1): A 0.7 LSB high, B 0.7 LSB low; the mean would be perfect.
    c = np.arange(256)
    lsb = 0.00133
    np.savetxt(tmp_path / "levels.txt", np.c_[c, -0.17 + lsb * (c + 0.7), -0.17 + lsb * (c - 0.7)], fmt="%d %.9g %.9g")
    code, got, err = post("post_static.py", tmp_path)
    assert code == 0, err
    assert got["dnl_lsb"] == pytest.approx(1.4, abs=1e-3)
    assert got["min_step_lsb"] == pytest.approx(-0.4, abs=1e-3)
    assert got["inl_lsb"] == pytest.approx(0.7, abs=1e-3)


def test_static_refuses_a_short_file(tmp_path):
    (tmp_path / "levels.txt").write_text("0 0.1 0.1\n1 0.2 0.2\n")
    code, _, _ = post("post_static.py", tmp_path)
    assert code != 0


def test_static_refuses_an_unreadable_line(tmp_path):
    c = np.arange(256)
    lines = [f"{k} {0.001 * k} {0.001 * k}" for k in c]
    lines[100] = "100 nan? 0.1"
    (tmp_path / "levels.txt").write_text("\n".join(lines))
    code, _, _ = post("post_static.py", tmp_path)
    assert code != 0
