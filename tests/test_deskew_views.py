"""Behavioural view of the deskew register against its gate netlist at tt."""
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TCK = 4e-9
T0 = 3 * TCK


def start(folder, view, cell):
    folder.mkdir()
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    header = [f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
              f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
              f".include {ROOT / view}"]
    deck = (ROOT / "tests/cases/deskew_views.sp").read_text().splitlines()
    body = [line.replace("benches/", f"{ROOT}/benches/") for line in deck[1:]]
    text = deck[:1] + header + [line.replace(" jujcap_deskew", f" {cell}") for line in body]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    env = {**os.environ, "PDK_ROOT": str(KIT.parent), "PDK": "ihp-sg13g2"}
    print(f"ngspice: {view}", flush=True)
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def crossings(t, v, level):
    high = v > level
    i = np.flatnonzero(high[1:] != high[:-1])
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def test_behavioural_register_gives_the_gate_netlists_bits(tmp_path):
    views = {"gates": ("build/logic/deskew.spice", "jujcap_deskew"),
             "behaviour": ("spice/deskew_beh.spice", "jujcap_deskew_beh")}
    runs = {name: start(tmp_path / name, view, cell) for name, (view, cell) in views.items()}
    lines = {}
    for name, run in runs.items():
        log, _ = run.communicate(timeout=900)
        assert run.returncode == 0, log[-2000:]
        data = np.loadtxt(tmp_path / name / "lines.txt")
        lines[name] = (data[:, 0], data[:, 1::2])

    # compare bits 1.6 ns after each clock edge
    samples = np.arange(T0, 98e-9, TCK / 2) + 1.6e-9
    (tg, gates), (tb, behaviour) = lines["gates"], lines["behaviour"]
    for k in range(8):
        got = np.interp(samples, tb, behaviour[:, k]) > 0.6
        want = np.interp(samples, tg, gates[:, k]) > 0.6
        assert np.array_equal(got, want), f"bit {k} differs at {samples[got != want]}"

        # the behavioural view switches later, near the slow corner's clock to output
        edges_b, edges_g = crossings(tb, behaviour[:, k], 0.6), crossings(tg, gates[:, k], 0.6)
        assert len(edges_b) == len(edges_g), f"bit {k}: {len(edges_b)} edges against {len(edges_g)}"
        late = edges_b - edges_g
        print(f"bit {k}: {len(late)} edges, {1e12 * late.min():.0f} to {1e12 * late.max():.0f} ps later")
        assert len(late) >= 8
        assert 0 < late.min() and late.max() < 300e-12
