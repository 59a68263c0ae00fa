"""Tests of the model bench's fits and of the model itself on planted cases with known answers."""
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
import measure  # noqa: E402
import model_bench  # noqa: E402

FCLK = 250e6
LSB = 0.17 / 255


def plain_params(**changes):
    params = {"vrt": 0.27, "vrb": 0.10, "cu": 352e-15, "residue": 0.0, "gain": 1.0, "h3": 0.0,
              "a_out": np.array([1.0, 1.0]), "kick0": np.zeros((2, 2)), "kick1": np.zeros((2, 2)),
              "share_e": np.zeros((2, 2, model_bench.STAGES))}
    params.update(changes)
    return params


def test_driver_cubic_is_read_back_under_quantisation(tmp_path):
    # held levels of a compressive cubic rounded to a 0.1 LSB grid, and a tone with HD3 -50 dBc
    gain, h3 = 0.9, -0.6
    held = np.linspace(-0.17, 0.17, 18)
    out = np.round(gain * (held + h3 * held ** 3) / (0.1 * LSB)) * 0.1 * LSB
    log = "".join(f"held {d:.2f} = {v:.9g}\n" for d, v in zip(held, out)) + "cin_ff = 80\n"
    t = np.linspace(40e-9, 40e-9 + 128 / FCLK, 20001)
    phase = 2 * np.pi * 31 / 128 * FCLK * (t - 40e-9) + 0.4
    tone = np.sin(phase) + 10 ** (-50 / 20) * np.sin(3 * phase + 1.0)
    np.savetxt(tmp_path / "driver_tone.txt", np.column_stack([t, tone, t, np.sin(phase)]))
    got_gain, cin, got_h3, hd3 = model_bench.fit_driver(tmp_path, log, FCLK)
    assert cin == 80
    assert got_gain == pytest.approx(gain, rel=1e-3)
    assert got_h3 == pytest.approx(h3, rel=0.02)
    assert hd3 == pytest.approx(-50.0, abs=0.1)


def test_handover_step_is_read_back():
    # steady outputs of y = a x + (1 - a) y_prev + k0 + k1 x, paths taking turns at each level
    a_out = np.array([0.78, 0.80])
    k0 = np.array([[-5e-3, -5.1e-3], [-4.9e-3, -5e-3]])
    k1 = np.array([[4e-3, 4.2e-3], [3.8e-3, 4.1e-3]])
    lines = []
    for j, v in enumerate(np.linspace(0.10, 0.27, 5)):
        lines.append(f"level_{j} = {v}")
        for s, side in enumerate("pn"):
            ka, kb = k0[0, s] + k1[0, s] * v, k0[1, s] + k1[1, s] * v
            # uA = (1 - aA) uB + kA, uB = (1 - aB) uA + kB
            ua = (ka + (1 - a_out[0]) * kb) / (1 - (1 - a_out[0]) * (1 - a_out[1]))
            ub = (1 - a_out[1]) * ua + kb
            lines += [f"out_{j}_a_{side} = {v + ua:.12g}", f"out_{j}_b_{side} = {v + ub:.12g}"]
    lines += ["tau_p = 5e-11", "tau_n = 6e-11"]
    tau, got_k0, got_k1 = model_bench.fit_tran("\n".join(lines) + "\n", a_out)
    assert tau == 6e-11
    assert got_k0 == pytest.approx(k0, abs=1e-9)
    assert got_k1 == pytest.approx(k1, abs=1e-7)


def test_share_errors_from_capacitances():
    mid = {f"{s}_{p}_{d}": 300.0 for s in ["m1"] + [str(k) for k in range(8)] for p in "ab" for d in "pn"}
    mid["3_a_p"] = 300.0 * (13.7 / 14) ** 2
    e = model_bench.share_errors(mid)
    small = mid["3_a_p"]
    assert e[0, 0, 3] == pytest.approx(300 / (300 + small) - 0.5)
    assert e[0, 0, 4] == pytest.approx(small / (small + 300) - 0.5)
    assert np.count_nonzero(e) == 2


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_shows_a_planted_spur_over_the_quantised_tone(tmp_path):
    binary = model_bench.build_model(tmp_path)
    codes = model_bench.tone(128, 31, 256)

    # ideal: the quantised tone's own level, 57.4 dBc
    model_bench.write_params(tmp_path / "ideal.txt", plain_params())
    points = model_bench.run_model(binary, tmp_path / "ideal.txt", codes, tmp_path, "ideal")[-128:]
    assert measure.spectrum(points, 31)["sfdr_dbc"] == pytest.approx(57.4, abs=0.1)

    # a driver cubic of -40 dBc at bin 35 (93 folded), where the quantised tone's own spurs of -57 dBc
    # or less can move it by 1.2 dB at most; less the ideal DAC, the circuit's own spur is read alone
    h3 = -4 * 10 ** (-40 / 20) / 0.1693 ** 2
    model_bench.write_params(tmp_path / "cubic.txt", plain_params(h3=h3))
    points = model_bench.run_model(binary, tmp_path / "cubic.txt", codes, tmp_path, "cubic")[-128:]
    got = measure.spectrum(points, 31)
    assert got["spur_bin"] == 35
    assert got["sfdr_dbc"] == pytest.approx(40.0, abs=1.2)
    assert model_bench.model_distortion(points) == pytest.approx(40.0, abs=0.3)

    # path B's gain 2 % high through its hand-over slope: the image at fs/2 - fin, about -40 dBc
    kick1 = np.zeros((2, 2))
    kick1[1, :] = 0.02
    model_bench.write_params(tmp_path / "ab.txt", plain_params(kick1=kick1))
    points = model_bench.run_model(binary, tmp_path / "ab.txt", codes, tmp_path, "ab")[-128:]
    got = measure.spectrum(points, 31)
    assert got["spur_bin"] == 33
    assert got["image_dbc"] == pytest.approx(-40.0, abs=1.2)


def test_output_recursion_is_read_back_through_the_driver():
    # steady alternation of Y = (a + k1) X + (1 - a) Y_prev, X = +span on A and -span on B
    span, gain, h3 = 0.17, 0.9, -0.6
    a = np.array([0.66, 0.68])
    kick1 = np.array([[3.7e-3, 3.6e-3], [3.5e-3, 3.6e-3]])
    ka, kb = kick1.mean(axis=1)
    ya = ((a[0] + ka) * span - (1 - a[0]) * (a[1] + kb) * span) / (1 - (1 - a[0]) * (1 - a[1]))
    yb = -(a[1] + kb) * span + (1 - a[1]) * ya
    log = "".join(f"dout_{p} = {gain * (y + h3 * y ** 3):.12g}\n" for p, y in (("a", ya), ("b", yb)))
    got = model_bench.fit_out(log, gain, h3, kick1, span)
    assert got == pytest.approx(a, abs=1e-6)
