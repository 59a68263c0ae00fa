"""Model bench"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
import measure  # noqa: E402

STAGES = 8
POINTS, CYCLES = 128, 31
SNDR_POINTS = 1024
SNDR_BINS = (7, 63, 127, 191, 255, 319, 383, 447, 509)
SEEDS = range(1, 9)
SIGMA_CU = 0.01 / 14.0          # kit: 1 %/sqrt(um2), 14 x 14 um units
GAP, EDGE = 150e-12, 50e-12     # quarter phases' gap and edges
KT = 1.380649e-23 * 300.15


class BenchError(Exception):
    pass


def log(text):
    print(f"model bench: {text}", file=sys.stderr, flush=True)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def cell_names(netlist):
    return {m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", netlist.read_text(), re.M | re.I)}


def flatten(path, cells):
    """The deck's text with its .include files inlined and every copy of a netlist cell dropped."""
    out, skip = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".include" and not skip:
            out.extend(flatten(ROOT / words[1].strip("'\""), cells))
            continue
        if key == ".subckt" and words[1].lower() in cells:
            skip = True
        if not skip:
            out.append(line)
        if key == ".ends" and skip:
            skip = False
    return out


def run_deck(deck, name, header, netlist, params, last=()):
    """Run one deck through the header and netlist in its own folder; returns (folder, log text).
    The lines of last go after the deck's own, where a .param overrides the deck's."""
    folder = Path(env("SIGNOFF_DIR")) / name
    folder.mkdir(parents=True, exist_ok=True)
    cells = cell_names(netlist)
    body = flatten(ROOT / deck, cells)[1:]
    text = [f"* {name}", header.read_text()]
    text += [f".param {k}={v}" for k, v in params.items()]
    text += [f".include {netlist}"] + body[:-1] + list(last) + body[-1:]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    log(f"{name}: ngspice on {deck}")
    got = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    output = got.stdout + got.stderr
    (folder / "run.log").write_text(output)
    bad = [l for l in output.splitlines()
           if re.match(r"\s*error", l, re.I) or re.search(r"failed!|aborted|too small", l, re.I)]
    if got.returncode != 0 or bad:
        raise BenchError(f"{name} failed (see {folder}/run.log): {bad[:3]}")
    return folder, output


def echoes(output):
    """Every 'name = number' line of a log, last one winning."""
    found = {}
    for m in re.finditer(r"^(\S+(?: \S+)*?) = (\S+)\s*$", output, re.M):
        try:
            found[m[1].strip()] = float(m[2])
        except ValueError:
            pass
    return found


def need(found, key):
    if key not in found or not math.isfinite(found[key]):
        raise BenchError(f"no value for {key}")
    return found[key]


# ---- block fits ----

def fit_caps(output):
    """Capacitance of every top and output node at the mid level (fF), and their spread over the levels."""
    found = echoes(output)
    caps = {}
    for key, value in found.items():
        m = re.fullmatch(r"cap_ff (\S+) (\S+)", key)
        if m:
            caps[(round(float(m[1]), 4), m[2])] = value
    mid = {node: v for (level, node), v in caps.items() if level == 0.185}
    names = [f"{s}_{p}_{d}" for s in ["m1"] + [str(k) for k in range(STAGES)] for p in "ab" for d in "pn"]
    for node in names + ["outp", "outn"]:
        if node not in mid or not 1 < mid[node] < 1e4:
            raise BenchError(f"no capacitance for {node}")
    return mid


def share_errors(mid):
    """e[path][side][k] = C(k-1) / (C(k-1) + C(k)) - 1/2 for the pair (k-1, k)."""
    e = np.zeros((2, 2, STAGES))
    for p, path in enumerate("ab"):
        for s, side in enumerate("pn"):
            for k in range(STAGES):
                before = mid[f"{'m1' if k == 0 else k - 1}_{path}_{side}"]
                here = mid[f"{k}_{path}_{side}"]
                e[p, s, k] = before / (before + here) - 0.5
    return e


def fit_tran(output, a_out):
    """Share time constant (s), and the hand-over step k0 + k1 V per path and side."""
    found = echoes(output)
    tau = max(need(found, "tau_p"), need(found, "tau_n"))
    if not 0 < tau < 1e-9:
        raise BenchError(f"share time constant {tau} s is not plausible")
    levels = np.array([need(found, f"level_{j}") for j in range(5)])
    kick0, kick1 = np.zeros((2, 2)), np.zeros((2, 2))
    for s, side in enumerate("pn"):
        ua = np.array([need(found, f"out_{j}_a_{side}") for j in range(5)]) - levels
        ub = np.array([need(found, f"out_{j}_b_{side}") for j in range(5)]) - levels
        # steady state of y = a x + (1 - a) y_prev + k, each path after the other
        ka = ua - (1 - a_out[0]) * ub
        kb = ub - (1 - a_out[1]) * ua
        for p, k in enumerate((ka, kb)):
            kick1[p, s], kick0[p, s] = np.polyfit(levels, k, 1)
    return tau, kick0, kick1


def fit_out(output, gain, h3, kick1, span):
    """Recursion a of each path from the alternating run, with its differential levels +span on A and
    -span on B: the driver's period means are taken back through its static transfer."""
    found = echoes(output)
    levels = []
    for path in "ab":
        out = need(found, f"dout_{path}")
        d = out / gain
        for _ in range(20):
            d = out / gain - h3 * d ** 3
        levels.append(d)
    ya, yb = levels
    ka, kb = np.mean(kick1, axis=1)
    a_a = (ya - yb - ka * span) / (span - yb)
    a_b = (yb - ya + kb * span) / (-span - ya)
    a = np.array([a_a, a_b])
    if not np.all((0.2 < a) & (a <= 1)):
        raise BenchError(f"output recursion {a} is not plausible")
    return a


def fit_driver(folder, output, fclk):
    """Gain and cubic term h3 of out = gain (d + h3 d^3) from the held levels, the input capacitance,
    and HD3 of the full-scale tone at fclk 31/128 (dBc)."""
    found = echoes(output)
    cin = need(found, "cin_ff")
    held = sorted((float(k.split()[1]), v) for k, v in found.items() if k.startswith("held "))
    if len(held) < 8:
        raise BenchError("the driver's held levels are missing")
    d, out = np.array(held).T
    cubic, _, linear, _ = np.polyfit(d, out, 3)
    gain, h3 = linear, cubic / linear

    data = np.loadtxt(folder / "driver_tone.txt")
    t, vout = data[:, 0], data[:, 1]
    t0, record = 40e-9, 128 / fclk
    grid = t0 + np.arange(1024) * record / 1024
    spectrum = np.abs(np.fft.rfft(np.interp(grid, t, vout)))
    hd3 = 20 * np.log10(spectrum[3 * CYCLES] / spectrum[CYCLES])
    return gain, cin, h3, hd3


# ---- model runs ----

def build_model(folder):
    binary = folder / "jujcap_model.vvp"
    source = ROOT / "model/jujcap_model.sv"
    got = subprocess.run(["iverilog", "-g2012", "-I", str(source.parent), "-o", str(binary), str(source)],
                         capture_output=True, text=True)
    if got.returncode != 0:
        raise BenchError(f"iverilog: {got.stderr.strip()}")
    return binary


def write_params(path, p):
    lines = [f"vrt 0 0 0 {p['vrt']:.9g}", f"vrb 0 0 0 {p['vrb']:.9g}", f"cu 0 0 0 {p['cu']:.9g}",
             f"residue 0 0 0 {p['residue']:.9g}", f"gain 0 0 0 {p['gain']:.9g}", f"h3 0 0 0 {p['h3']:.9g}"]
    for path_ in range(2):
        lines.append(f"a_out {path_} 0 0 {p['a_out'][path_]:.9g}")
        for side in range(2):
            lines.append(f"kick0 {path_} {side} 0 {p['kick0'][path_, side]:.9g}")
            lines.append(f"kick1 {path_} {side} 0 {p['kick1'][path_, side]:.9g}")
            for k in range(STAGES):
                lines.append(f"share_e {path_} {side} {k} {p['share_e'][path_, side, k]:.9g}")
    path.write_text("\n".join(lines) + "\n")


def tone(points, cycles, words):
    n = np.arange(words)
    return np.floor(127.5 + 127.5 * np.sin(2 * np.pi * cycles * n / points) + 0.5).astype(int)


def run_model(binary, params, codes, folder, name, extra=()):
    codes_file, out_file = folder / f"{name}.codes", folder / f"{name}.out"
    np.savetxt(codes_file, codes, fmt="%d")
    got = subprocess.run(["vvp", "-n", str(binary), f"+params={params}", f"+codes={codes_file}",
                          f"+out={out_file}", *extra], capture_output=True, text=True)
    if got.returncode != 0 or "model:" not in got.stdout:
        raise BenchError(f"model run {name}: {got.stdout.strip()} {got.stderr.strip()}")
    out = np.loadtxt(out_file)
    if len(out) != len(codes) or not np.all(np.isfinite(out[:, 2])):
        raise BenchError(f"model run {name} wrote {len(out)} of {len(codes)} words")
    return out[:, 2]


def model_distortion(points):
    """Circuit distortion of the model's record, whose words are aligned with the tone's codes."""
    dbc, _, _ = measure.circuit_distortion(points, measure.tone_codes(POINTS, CYCLES), CYCLES)
    return -dbc


def transistor_tone(header, netlist, fclk, vdd):
    # the deskew register's behavioural view: the logic sets no analog figure, and the power row is not
    # read here
    folder, _ = run_deck("benches/sfdr.sp", "sfdr", header, netlist, {"vdd": vdd, "fclk": fclk},
                         last=[".param gatereg = 0"])
    post = subprocess.run([sys.executable, str(ROOT / "python/post_sfdr.py")], cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_FCLK": str(fclk),
                               "SIGNOFF_VDD": str(vdd)},
                          capture_output=True, text=True)
    (folder / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise BenchError(f"post_sfdr: {post.stderr.strip()}")
    found = echoes(post.stdout)
    return need(found, "sfdr_dbc"), need(found, "circuit_dbc"), need(found, "sndr_db")


def main(mode):
    header, netlist = Path(env("SIGNOFF_HEADER")), Path(env("SIGNOFF_NETLIST"))
    folder = Path(env("SIGNOFF_DIR"))
    fclk = float(os.environ.get("SIGNOFF_FCLK", "250e6"))
    vdd = float(env("SIGNOFF_VDD"))
    deck_params = {"vdd": vdd, "fclk": fclk}
    figures = {}

    # array capacitances: share errors, unit size, output node
    _, output = run_deck("model/decks/array_caps.sp", "array_caps", header, netlist, deck_params)
    mid = fit_caps(output)
    share_e = share_errors(mid)
    units = [v for k, v in mid.items() if not k.startswith("out")]
    cu = 1e-15 * float(np.mean(units))
    figures["model_share_e_max_ppm"] = 1e6 * np.max(np.abs(share_e))
    figures["model_share_e_mean_ppm"] = 1e6 * np.mean(share_e)
    figures["model_unit_ff"] = 1e15 * cu
    if mode == "caps":
        report(figures)
        return

    # driver: gain, input capacitance, HD3
    driver_folder, output = run_deck("model/decks/driver.sp", "driver", header, netlist, deck_params)
    gain, cin, h3, hd3 = fit_driver(driver_folder, output, fclk)

    # output recursion from capacitances: the stage 7 unit against the output node and the driver's input
    a_caps = np.zeros(2)
    for p, path in enumerate("ab"):
        unit7 = np.mean([mid[f"7_{path}_{side}"] for side in "pn"])
        node = np.mean([mid["outp"], mid["outn"]]) + cin
        a_caps[p] = unit7 / (unit7 + node)

    # settling, the hand-over step and the output recursion as the driver's period means show it
    _, tran_output = run_deck("model/decks/array_tran.sp", "array_tran", header, netlist, deck_params)
    _, out_output = run_deck("model/decks/array_out.sp", "array_out", header, netlist, deck_params)
    a_out = a_caps
    for _ in range(4):
        tau, kick0, kick1 = fit_tran(tran_output, a_out)
        a_out = fit_out(out_output, gain, h3, kick1, 0.27 - 0.10)
    t_share = 1 / (2 * fclk) - GAP - EDGE
    residue = math.exp(-t_share / tau)

    params = {"vrt": 0.27, "vrb": 0.10, "cu": cu, "residue": residue, "gain": gain, "h3": h3,
              "a_out": a_out, "kick0": kick0, "kick1": kick1, "share_e": share_e}
    params_file = folder / "model_params.txt"
    write_params(params_file, params)
    figures["model_a_caps"] = float(np.mean(a_caps))
    figures["model_a_out_a"] = a_out[0]
    figures["model_a_out_b"] = a_out[1]
    figures["model_tau_ps"] = 1e12 * tau
    figures["model_residue"] = residue
    figures["model_kick_slope_ppm"] = 1e6 * np.max(np.abs(kick1))
    figures["model_kick_ab_uv"] = 1e6 * np.max(np.abs(kick0[0] - kick0[1]))
    figures["model_driver_gain"] = gain
    figures["model_driver_cin_ff"] = cin
    figures["model_driver_hd3_dbc"] = hd3
    figures["model_driver_hd3_held_dbc"] = 20 * math.log10(abs(h3) * 0.17 ** 2 / 4)
    log("parameters: " + ", ".join(f"{k} {v:.4g}" for k, v in figures.items()))

    # the model on the sfdr bench's tone, with no noise and no mismatch
    binary = build_model(folder)
    words = 2 * POINTS
    points = run_model(binary, params_file, tone(POINTS, CYCLES, words), folder, "tone")[-POINTS:]
    got = measure.spectrum(points, CYCLES)
    figures["model_sfdr_dbc"] = got["sfdr_dbc"]
    figures["model_image_dbc"] = got["image_dbc"]
    figures["model_hd3_dbc"] = got["hd3_dbc"]
    figures["model_circuit_dbc"] = model_distortion(points)
    log(f"model tone: SFDR {got['sfdr_dbc']:.2f} dBc")
    if mode == "fit":
        report(figures)
        return

    # SNDR over tones across the band, kT/C noise and eight seeds' unit mismatch
    sndr = []
    for seed in SEEDS:
        for cycles in SNDR_BINS:
            codes = tone(SNDR_POINTS, cycles, SNDR_POINTS + 64)
            out = run_model(binary, params_file, codes, folder, f"sndr_{seed}_{cycles}",
                            ("+noise", f"+mismatch={SIGMA_CU}", f"+seed={seed}"))[-SNDR_POINTS:]
            sndr.append(measure.spectrum(out, cycles)["sndr_db"])
    figures["sndr_min_db"] = min(sndr)
    figures["model_sndr_mean_db"] = float(np.mean(sndr))
    figures["model_ktc_uv"] = 1e6 * math.sqrt(KT / cu)
    log(f"model SNDR: least {min(sndr):.2f} dB over {len(sndr)} runs")

    # the transistors on the same tone
    log("transistor run of the sfdr deck (about 20 minutes at tt)")
    sfdr, circuit, sndr_tr = transistor_tone(header, netlist, fclk, vdd)
    figures["transistor_sfdr_dbc"] = sfdr
    figures["transistor_circuit_dbc"] = circuit
    figures["transistor_sndr_db"] = sndr_tr
    figures["sfdr_gap_db"] = abs(figures["model_sfdr_dbc"] - sfdr)
    report(figures)


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] not in ([], ["fit"], ["caps"]):
            raise BenchError("usage: model_bench.py [fit | caps]")
        main(sys.argv[1] if sys.argv[1:] else "compare")
    except (BenchError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
