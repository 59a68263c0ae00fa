"""Model sweep arithmetic"""
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
import model_bench  # noqa: E402
import model_sweeps  # noqa: E402

FULL_SCALE = 0.17 * 255 / 256       # differential amplitude of the full-scale tone (V)


def cubic_params(hd3_dbc):
    # A compressive cubic also takes 3 h3 A^2 / 4 off the tone, so HD3 in dBc is r / (1 + 3 r).
    ratio = 10 ** (hd3_dbc / 20)
    h3 = -4 * ratio / (1 + 3 * ratio) / FULL_SCALE ** 2
    return {"vrt": 0.27, "vrb": 0.10, "cu": 352e-15, "residue": 0.0, "gain": 1.0, "h3": h3,
            "a_out": np.array([1.0, 1.0]), "kick0": np.zeros((2, 2)), "kick1": np.zeros((2, 2)),
            "share_e": np.zeros((2, 2, model_bench.STAGES))}


def test_parameters_are_read_back(tmp_path):
    params = cubic_params(-40.0)
    params["share_e"][1, 0, 5] = 3e-5
    params["kick1"][0, 1] = 4e-3
    model_bench.write_params(tmp_path / "params.txt", params)
    got = model_sweeps.read_params(tmp_path / "params.txt")
    for name, value in params.items():
        assert got[name] == pytest.approx(value, rel=1e-8), name


def test_spread_statistics():
    got = model_sweeps.stats([50.0, 52.0, 54.0])
    assert got == {"least": 50.0, "mean": 52.0, "sigma": pytest.approx(2.0), "count": 3}


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_planted_cubic_gives_its_sfdr_at_every_tone(tmp_path):
    print("model sweeps: driver cubic planted at HD3 -40 dBc, two tones, two seeds")
    binary = model_bench.build_model(tmp_path)
    params_file = tmp_path / "cubic.txt"
    model_bench.write_params(params_file, cubic_params(-40.0))

    # clean tones: the cubic alone, 8-bit quantisation spurs are 26 dB below it
    rows = model_sweeps.tone_sweep(binary, params_file, tmp_path, bins=(7, 509), seeds=range(1, 3))
    assert [row["cycles"] for row in rows] == [7, 509]
    assert rows[1]["mhz"] == pytest.approx(124.27, abs=0.01)
    for row in rows:
        assert row["hd3"] == pytest.approx(-40.0, abs=0.15)
        assert row["sfdr"] == pytest.approx(40.0, abs=0.15)
        assert row["spur_bin"] == model_bench.measure.fold(3 * row["cycles"], 1024)
        assert row["image"] < -70
        assert row["ideal_sfdr"] > 60
        assert len(row["sndr"]) == 2
        assert all(35 < s < 40 for s in row["sndr"])

    # a planted record below both bars is listed, tone by tone
    record = {"name": "planted", "tones": rows}
    found = model_sweeps.misses([record], 42, 46)
    assert len(found) == 4
    assert found[0].startswith("planted, bin 7 (1.7 MHz): SFDR 40.")
    assert found[0].endswith("dBc, below 42 dBc.")
    assert "SNDR below 46 dB in 2 of 2 seeds" in found[1]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_mismatch_spread_keeps_each_seeds_draw(tmp_path):
    print("model sweeps: five mismatch seeds on the ideal model")
    binary = model_bench.build_model(tmp_path)
    params_file = tmp_path / "ideal.txt"
    model_bench.write_params(params_file, cubic_params(-200.0))
    got = model_sweeps.mismatch_spread(binary, params_file, tmp_path, 128, 31, seeds=range(1, 6))
    assert got["sfdr"]["count"] == 5
    assert got["sfdr"]["sigma"] > 0
    assert got["sndr"]["least"] < got["sndr"]["mean"]

    # the same seed gives the same SFDR again
    again = model_sweeps.mismatch_spread(binary, params_file, tmp_path, 128, 31, seeds=range(1, 6))
    assert again["sfdr"] == got["sfdr"]
