"""Model sweeps"""
import datetime
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

CONFIG = "signoff/jujcap.toml"
LIMITS = ROOT / "signoff/jujcap.limits.toml"
OUT = ROOT / "build/sweeps"
FIT_FOLDER = ROOT / "build/signoff/jujcap.sim.model_fit/spec/model_fit"
DOC = ROOT / "docs/sweeps.md"
PLOT = ROOT / "docs/plots/model_sweeps.png"
FCLK = 250e6

# name, corner, supply (None: the corner's own)
FITS = [("tt", "tt", None), ("ss_cold", "ss_cold", None), ("ss_hot", "ss_hot", None),
        ("ff_hot", "ff_hot", None), ("tt_1v08", "tt", 1.08), ("tt_1v32", "tt", 1.32)]
SWEEP_POINTS = 1024
SWEEP_BINS = tuple(range(7, 488, 32)) + (509,)
SPREAD_TONES = ((128, 31), (1024, 509))
SPREAD_SEEDS = range(1, 201)


class SweepError(Exception):
    pass


def log(text):
    print(f"sweeps: {text}", flush=True)


def read_params(path):
    """The parameter file that model_bench.write_params writes, as the dict it takes."""
    params = {"a_out": np.zeros(2), "kick0": np.zeros((2, 2)), "kick1": np.zeros((2, 2)),
              "share_e": np.zeros((2, 2, 8))}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 5:
            raise SweepError(f"{path}: cannot read '{line}'")
        name, (p, s, k), value = words[0], map(int, words[1:4]), float(words[4])
        if name == "a_out":
            params[name][p] = value
        elif name in ("kick0", "kick1"):
            params[name][p, s] = value
        elif name == "share_e":
            params[name][p, s, k] = value
        else:
            params[name] = value
    return params


def stats(values):
    values = np.asarray(values, dtype=float)
    return {"least": float(values.min()), "mean": float(values.mean()),
            "sigma": float(values.std(ddof=1)) if len(values) > 1 else 0.0, "count": len(values)}


def droop(rows):
    return 20 * math.log10(rows[-1]["amplitude"] / rows[0]["amplitude"])


def megahertz(points, cycles):
    return FCLK * cycles / points / 1e6


# ---- fits ----

def header_value(text, pattern):
    found = re.search(pattern, text, re.M)
    return float(found[1]) if found else None


def bench_digest():
    """Digest of the files that make a fit: the model bench, its decks, the model and the measurements."""
    files = [ROOT / "python/model_bench.py", ROOT / "python/measure.py"]
    files += sorted(f for f in (ROOT / "model").rglob("*") if f.suffix in (".sv", ".svh", ".sp"))
    digest = hashlib.sha1()
    for file in files:
        digest.update(str(file.relative_to(ROOT)).encode() + b"\0" + file.read_bytes())
    return digest.hexdigest()[:10]


def fit(name, corner, vdd):
    """One model_fit run through signoff; returns its record, with 'error' set when it failed."""
    # Import measure and model_bench where they are used: they need scipy, and the docs venv that
    # draws the plot has matplotlib alone.
    import model_bench

    folder = OUT / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    command = ["signoff", "sim", CONFIG, "model_fit", "--corner", corner]
    if vdd is not None:
        command += ["--at", f"vdd={vdd:g}"]
    record = {"name": name, "corner": corner, "command": " ".join(command)}
    log(f"{name}: {record['command']}")

    # run the fit
    start = time.time()
    record["digest"] = bench_digest()
    got = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    record["minutes"] = (time.time() - start) / 60
    (folder / "signoff.log").write_text(got.stdout + got.stderr)
    record["status"] = got.returncode
    if bench_digest() != record["digest"]:
        record["error"] = "the model bench's files changed while it ran"
        log(f"{name}: FAILED, {record['error']}")
        return record

    # find its one run folder, and keep a failed one whole
    runs = sorted(FIT_FOLDER.glob(f"{corner}_*/model_params.txt")) if FIT_FOLDER.exists() else []
    if got.returncode != 0 or len(runs) != 1:
        for failed in FIT_FOLDER.glob(f"{corner}_*/"):
            shutil.copytree(failed, folder / failed.name, ignore=shutil.ignore_patterns("*.vvp"))
        first = (got.stdout + got.stderr).strip().splitlines()[:1] or [""]
        record["error"] = (f"signoff sim exited {got.returncode} with {len(runs)} parameter files "
                           f"(build/sweeps/{name}/signoff.log), '{first[0][:240]}'")
        log(f"{name}: FAILED, {record['error']}")
        return record
    run = runs[0].parent
    record["run_folder"] = str(run.relative_to(ROOT))

    # copy what the next run would empty
    for file in ["model_params.txt", "command.log", "header.spice"]:
        shutil.copy(run / file, folder / file)
    for file in ["table.md", "values.csv"]:
        if (run.parent.parent / file).exists():
            shutil.copy(run.parent.parent / file, folder / file)

    # check the supply it ran at and the bench's figures
    header = (run / "header.spice").read_text()
    record["vdd"] = header_value(header, r"^\.param vdd=(\S+)")
    record["temp"] = header_value(header, r"^\.temp (\S+)")
    if vdd is not None and record["vdd"] != vdd:
        record["error"] = f"asked for vdd {vdd}, the header has {record['vdd']}"
        log(f"{name}: FAILED, {record['error']}")
        return record
    record["figures"] = model_bench.echoes((run / "command.log").read_text())
    if "model_sfdr_dbc" not in record["figures"]:
        record["error"] = f"no model_sfdr_dbc in {run}/command.log"
        log(f"{name}: FAILED, {record['error']}")
        return record
    cells = (run / "cells.spice").read_text() if (run / "cells.spice").exists() else ""
    record["array"] = "extracted" if re.search(r"^\* jj_array, extracted", cells, re.M) else "schematic"
    log(f"{name}: fitted in {record['minutes']:.1f} min at {record['vdd']} V, {record['temp']} C, "
        f"model SFDR {record['figures']['model_sfdr_dbc']:.2f} dBc")
    return record


# ---- model runs ----

def tone_sweep(binary, params_file, folder, bins=SWEEP_BINS, points=SWEEP_POINTS, seeds=None):
    """SFDR, HD3 and image of every tone without noise, and SNDR with kT/C noise and unit mismatch."""
    import measure
    import model_bench

    seeds = model_bench.SEEDS if seeds is None else seeds
    words = points + 64
    rows = []
    for cycles in bins:
        codes = model_bench.tone(points, cycles, words)
        clean = model_bench.run_model(binary, params_file, codes, folder, f"tone_{cycles}")[-points:]
        got = measure.spectrum(clean, cycles)
        ideal = measure.spectrum(codes[-points:], cycles)
        sndr = []
        for seed in seeds:
            noisy = model_bench.run_model(binary, params_file, codes, folder, "noisy",
                                          ("+noise", f"+mismatch={model_bench.SIGMA_CU}", f"+seed={seed}"))
            sndr.append(measure.spectrum(noisy[-points:], cycles)["sndr_db"])
        rows.append({"points": points, "cycles": cycles, "mhz": megahertz(points, cycles),
                     "sfdr": got["sfdr_dbc"], "hd3": got["hd3_dbc"], "image": got["image_dbc"],
                     "spur_bin": got["spur_bin"], "hd3_bin": measure.fold(3 * cycles, points),
                     "amplitude": math.sqrt(2) * got["tone_rms"], "ideal_sfdr": ideal["sfdr_dbc"], "sndr": sndr})
    return rows


def mismatch_spread(binary, params_file, folder, points, cycles, seeds=SPREAD_SEEDS):
    """SFDR of each seed's unit mismatch alone, and SNDR of the same draw with kT/C noise added."""
    import measure
    import model_bench

    # A seed draws the same units with or without +noise: the units are drawn before any noise.
    words = 2 * points if points <= 128 else points + 64
    codes = model_bench.tone(points, cycles, words)
    sfdr, sndr = [], []
    for seed in seeds:
        mismatch = (f"+mismatch={model_bench.SIGMA_CU}", f"+seed={seed}")
        out = model_bench.run_model(binary, params_file, codes, folder, "spread", mismatch)[-points:]
        sfdr.append(measure.spectrum(out, cycles)["sfdr_dbc"])
        out = model_bench.run_model(binary, params_file, codes, folder, "spread_noisy",
                                    ("+noise", *mismatch))[-points:]
        sndr.append(measure.spectrum(out, cycles)["sndr_db"])
    return {"points": points, "cycles": cycles, "mhz": megahertz(points, cycles),
            "sfdr": stats(sfdr), "sndr": stats(sndr)}


def model_runs(fits):
    import model_bench

    binary = model_bench.build_model(OUT)
    for record in fits:
        if "error" in record:
            continue
        name = record["name"]
        folder = OUT / name / "runs"
        folder.mkdir(exist_ok=True)
        params_file = OUT / name / "model_params.txt"
        params = read_params(params_file)
        record["params"] = {k: v for k, v in params.items() if np.ndim(v) == 0}
        record["share_e_max_ppm"] = 1e6 * float(np.max(np.abs(params["share_e"])))

        # sweep the band
        log(f"{name}: {len(SWEEP_BINS)} tones, each clean and with {len(model_bench.SEEDS)} noisy seeds")
        try:
            record["tones"] = tone_sweep(binary, params_file, folder)
        except (model_bench.BenchError, ValueError, OSError) as error:
            record["error"] = f"model run failed: {error}"
            log(f"{name}: FAILED, {record['error']}")
            continue
        worst = min(record["tones"], key=lambda row: row["sfdr"])
        noisy = min(record["tones"], key=lambda row: min(row["sndr"]))
        log(f"{name}: least SFDR {worst['sfdr']:.2f} dBc at bin {worst['cycles']}, "
            f"least SNDR {min(noisy['sndr']):.2f} dB at bin {noisy['cycles']}")

        # spread the mismatch at tt
        if name != "tt":
            continue
        record["spread"] = []
        for points, cycles in SPREAD_TONES:
            log(f"{name}: {len(SPREAD_SEEDS)} mismatch seeds on bin {cycles} of {points}")
            try:
                got = mismatch_spread(binary, params_file, folder, points, cycles)
            except (model_bench.BenchError, ValueError, OSError) as error:
                record["error"] = f"mismatch run failed: {error}"
                log(f"{name}: FAILED, {record['error']}")
                break
            record["spread"].append(got)
            log(f"{name}: SFDR least {got['sfdr']['least']:.2f} dBc, "
                f"SNDR least {got['sndr']['least']:.2f} dB")
    return fits


# ---- document ----

def limits():
    specs = {spec["name"]: spec for spec in tomllib.loads(LIMITS.read_text())["spec"]}
    return specs["sfdr"]["min"], specs["sndr_model"]["min"]


def misses(fits, sfdr_min, sndr_min):
    lines = []
    for record in fits:
        if "error" in record:
            lines.append(f"The {record['name']} run failed: {record['error']}.")
        for row in record.get("tones", []):
            if row["sfdr"] < sfdr_min:
                lines.append(f"{record['name']}, bin {row['cycles']} ({row['mhz']:.1f} MHz): "
                             f"SFDR {row['sfdr']:.1f} dBc, below {sfdr_min} dBc.")
            low = [s for s in row["sndr"] if s < sndr_min]
            if low:
                lines.append(f"{record['name']}, bin {row['cycles']} ({row['mhz']:.1f} MHz): SNDR below "
                             f"{sndr_min} dB in {len(low)} of {len(row['sndr'])} seeds, least {min(low):.1f} dB.")
        for got in record.get("spread", []):
            for key, bar, unit in (("sfdr", sfdr_min, "dBc"), ("sndr", sndr_min, "dB")):
                if got[key]["least"] < bar:
                    lines.append(f"{record['name']} mismatch spread, bin {got['cycles']} of {got['points']}: "
                                 f"least {key.upper()} {got[key]['least']:.1f} {unit}, below {bar} {unit}.")
    return lines


def digests(fits):
    found = sorted({r["digest"] for r in fits})
    if len(found) == 1:
        return (f"Every fit ran the same model bench (python/model_bench.py, python/measure.py and model/, "
                f"digest {found[0]} from python/model_sweeps.py).")
    return f"The fits ran {len(found)} different versions of the model bench ({', '.join(found)})."


def write_doc(results):
    import model_bench

    fits = results["fits"]
    good = [r for r in fits if "error" not in r]
    sfdr_min, sndr_min = limits()
    seeds = len(model_bench.SEEDS)
    first, last = SWEEP_BINS[0], SWEEP_BINS[-1]
    text = ["# Model sweeps", "",
            "These are the real-number model's figures (model/jujcap_model.sv), not those of a transistor "
            "simulation of the whole DAC. At each corner, and at tt at both ends of the supply range, the "
            "`model_fit` bench fits the model's parameters to block simulations (the array's capacitances and "
            "transient, the driver's held levels), and the model then runs on tones across the band and on "
            "mismatch seeds. The sweeps hold no transistor run of the whole DAC. You rerun everything with `make sweeps PLOT_PYTHON=PYTHON`, where PYTHON has "
            "matplotlib, which rewrites this page, its plot and build/sweeps/. CI does not run it.", "",
            "## Runs", "",
            f"The sweep of {results['date']} ran on commit {results['commit']}, taking "
            f"{results['minutes']:.0f} minutes. {digests(fits)} Each fit is one `signoff sim {CONFIG} model_fit` run, whose "
            "parameters, log and table are copied to build/sweeps/NAME/ because the next run empties signoff's "
            "folder. The array column says whether the fit simulated the array's extracted netlist (as signoff "
            "wrote it into the run's cells.spice). The other blocks are their schematics.", "",
            "| Run | Corner | Supply (V) | Temperature (C) | Fit (min) | Array | Driver gain | h3 (1/V2) "
            "| Largest share error (ppm) | SFDR, bin 31 of 128 (dBc) | Image, bin 31 of 128 (dBc) |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in fits:
        if "error" in r:
            text.append(f"| {r['name']} | {r['corner']} | - | - | {r['minutes']:.1f} | - | - | - | - | failed | - |")
            continue
        p = r["params"]
        text.append(f"| {r['name']} | {r['corner']} | {r['vdd']:.2f} | {r['temp']:g} | {r['minutes']:.1f} "
                    f"| {r['array']} | {p['gain']:.4f} | {p['h3']:.3f} | {r['share_e_max_ppm']:.1f} "
                    f"| {r['figures']['model_sfdr_dbc']:.1f} | {r['figures']['model_image_dbc']:.1f} |")

    text += ["", "## Tones across the band", "",
             f"Every tone is a full-scale coherent sine of {SWEEP_POINTS} points at an odd bin from {first} to "
             f"{last} ({megahertz(SWEEP_POINTS, first):.1f} to {megahertz(SWEEP_POINTS, last):.1f} MHz at "
             f"{FCLK / 1e6:.0f} MS/s). SFDR, HD3 and the ping-pong image (fs/2 - fin) come from one run with "
             f"no noise and no mismatch. SNDR adds kT/C noise and a unit mismatch of "
             f"{100 * model_bench.SIGMA_CU:.3f} % (the kit's 1 %/sqrt(um2) on 14 x 14 um units), as the "
             f"model bench does, over {seeds} seeds a tone.", "",
             "| Run | Least SFDR (dBc) | At (MHz) | Worst HD3 (dBc) | Worst image (dBc) | Least SNDR (dB) "
             "| At (MHz) | Mean SNDR (dB) | Tone droop (dB) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for r in good:
        worst = min(r["tones"], key=lambda row: row["sfdr"])
        noisy = min(r["tones"], key=lambda row: min(row["sndr"]))
        mean = np.mean([s for row in r["tones"] for s in row["sndr"]])
        text.append(f"| {r['name']} | {worst['sfdr']:.1f} | {worst['mhz']:.1f} "
                    f"| {max(row['hd3'] for row in r['tones']):.1f} "
                    f"| {max(row['image'] for row in r['tones']):.1f} "
                    f"| {min(noisy['sndr']):.1f} | {noisy['mhz']:.1f} | {mean:.1f} | {droop(r['tones']):.1f} |")

    names = [r["name"] for r in good]
    if good:
        rows = [row for r in good for row in r["tones"]]
        third = sum(row["spur_bin"] == row["hd3_bin"] for row in rows)
        text += ["", f"The largest spur is HD3 in {third} of the {len(rows)} clean tones. The tone droop is the "
                 f"top tone's amplitude against the bottom one's. The output node keeps 1 - a_out of the "
                 f"previous word, a first-order low-pass on the samples, so the tone reaches the driver smaller "
                 f"at the top of the band and the driver's HD3 falls by twice the droop."]
        worst = min(((r, row) for r in good for row in r["tones"]), key=lambda pair: pair[1]["sfdr"])
        noisy = min(((r, row) for r in good for row in r["tones"]), key=lambda pair: min(pair[1]["sndr"]))
        text += ["", f"Over every run and tone, the least SFDR is {worst[1]['sfdr']:.1f} dBc ({worst[0]['name']}, "
                 f"{worst[1]['mhz']:.1f} MHz, spur at bin {worst[1]['spur_bin']}) and the least SNDR is "
                 f"{min(noisy[1]['sndr']):.1f} dB ({noisy[0]['name']}, {noisy[1]['mhz']:.1f} MHz)."]
        text += ["", "SFDR of each tone without noise, with the quantised codes' own SFDR (an ideal 8-bit DAC) "
                 "beside it (dBc):", "",
                 "| Bin | MHz | Ideal | " + " | ".join(names) + " |",
                 "|---|---|---|" + "---|" * len(names)]
        for i, row in enumerate(good[0]["tones"]):
            text.append(f"| {row['cycles']} | {row['mhz']:.1f} | {row['ideal_sfdr']:.1f} | "
                        + " | ".join(f"{r['tones'][i]['sfdr']:.1f}" for r in good) + " |")
        text += ["", f"Least SNDR of each tone over its {seeds} seeds (dB):", "",
                 "| Bin | MHz | " + " | ".join(names) + " |",
                 "|---|---|" + "---|" * len(names)]
        for i, row in enumerate(good[0]["tones"]):
            text.append(f"| {row['cycles']} | {row['mhz']:.1f} | "
                        + " | ".join(f"{min(r['tones'][i]['sndr']):.1f}" for r in good) + " |")
    text += ["", f"![Model SFDR and SNDR against tone frequency, each run]({PLOT.relative_to(DOC.parent)})"]

    spread = [(r, got) for r in good for got in r.get("spread", [])]
    if spread:
        text += ["", "## Mismatch spread at tt", "",
                 "Each seed draws every unit's mismatch once. SFDR is that draw's alone, and SNDR is the "
                 "same draw with kT/C noise added. The sigma is the sample standard deviation.", "",
                 "| Tone | MHz | Seeds | SFDR least (dBc) | SFDR mean | SFDR sigma | SNDR least (dB) "
                 "| SNDR mean | SNDR sigma |",
                 "|---|---|---|---|---|---|---|---|---|"]
        for r, got in spread:
            f, s = got["sfdr"], got["sndr"]
            text.append(f"| bin {got['cycles']} of {got['points']} | {got['mhz']:.1f} | {f['count']} "
                        f"| {f['least']:.1f} | {f['mean']:.1f} | {f['sigma']:.2f} "
                        f"| {s['least']:.1f} | {s['mean']:.1f} | {s['sigma']:.2f} |")

    text += ["", "## Misses", "",
             f"The bars are those of signoff/jujcap.limits.toml: SFDR at least {sfdr_min} dBc (the row `sfdr` "
             f"holds the whole DAC on transistors at bin 31 of 128, so on other tones and on the model it is a "
             f"guide) and SNDR at least {sndr_min} dB across the band on the model (the stretch row "
             "`sndr_model`, judged at tt)."]
    found = misses(fits, sfdr_min, sndr_min)
    if found:
        text += ["", "Every run, tone and seed below its bar:", ""] + [f"- {line}" for line in found]
    else:
        text += ["", "No run, tone or seed is below its bar."]
    DOC.write_text("\n".join(text) + "\n")
    log(f"wrote {DOC.relative_to(ROOT)}")


# ---- plot ----

def plot(results, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90, sharex=True)
    for r in results["fits"]:
        if "error" in r:
            continue
        mhz = [row["mhz"] for row in r["tones"]]
        style = "--" if r["name"].startswith("tt_") else "-"
        left.plot(mhz, [row["sfdr"] for row in r["tones"]], style, marker=".", label=r["name"])
        right.plot(mhz, [min(row["sndr"]) for row in r["tones"]], style, marker=".", label=r["name"])
    sfdr_min, sndr_min = limits()
    left.axhline(sfdr_min, color="grey", ls=":", lw=1)
    right.axhline(sndr_min, color="grey", ls=":", lw=1)
    left.set_ylabel("SFDR, no noise (dBc)")
    right.set_ylabel("SNDR, least of 8 seeds (dB)")
    for ax in (left, right):
        ax.set_xlabel("tone (MHz, 250 MS/s)")
        ax.grid(alpha=0.3)
    right.legend(fontsize=7)
    fig.suptitle(f"Model with parameters fitted at each run's corner, make sweeps of {results['date']} "
                 f"(build/sweeps), dotted: bars", fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    log(f"wrote {out}")


# ---- main ----

def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    name = head.stdout.strip() or "unknown"
    return f"{name} with uncommitted changes" if dirty.stdout.strip() else name


def main(mode):
    results_file = OUT / "results.json"
    if mode == "plot":
        plot(json.loads(results_file.read_text()), PLOT)
        return 0
    if shutil.which("signoff") is None and mode == "run":
        raise SweepError("signoff is not on PATH (export PATH=/work/main/.venv/bin:$PATH)")

    start = time.time()
    OUT.mkdir(parents=True, exist_ok=True)
    fits_file = OUT / "fits.json"
    if mode == "run":
        fits = []
        for name, corner, vdd in FITS:
            fits.append(fit(name, corner, vdd))
            fits_file.write_text(json.dumps(fits, indent=1))

        # check that every fit ran the same bench
        for record in fits:
            if record["digest"] != fits[0]["digest"] and "error" not in record:
                record["error"] = f"the model bench's files differ from those of the {fits[0]['name']} fit"
                log(f"{record['name']}: FAILED, {record['error']}")
    else:
        fits = json.loads(fits_file.read_text())
        for record in fits:
            for key in ("tones", "spread"):
                record.pop(key, None)
            if str(record.get("error", "")).startswith(("model run", "mismatch run")):
                del record["error"]

    # run the model on every fit
    fits = model_runs(fits)
    results = {"date": datetime.date.today().isoformat(), "commit": commit(),
               "minutes": (time.time() - start) / 60 + (sum(r["minutes"] for r in fits) if mode == "model" else 0),
               "fits": fits}
    results_file.write_text(json.dumps(results, indent=1))
    write_doc(results)

    failed = [r["name"] for r in fits if "error" in r]
    if failed:
        log(f"FAILED: {', '.join(failed)}")
        return 1
    log(f"done in {results['minutes']:.1f} min")
    return 0


if __name__ == "__main__":
    try:
        if sys.argv[1:] not in (["run"], ["model"], ["plot"]):
            raise SweepError("usage: model_sweeps.py run | model | plot")
        sys.exit(main(sys.argv[1]))
    except (SweepError, OSError, ValueError, KeyError) as error:
        print(f"sweeps: {error}", file=sys.stderr)
        sys.exit(1)
