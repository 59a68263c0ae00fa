"""Datasheet tables from a signoff run folder."""
import re
import sys
from pathlib import Path

import bench_times

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def figures(folder):
    """Every 'name = number' line of a run folder's logs, the post-script's last."""
    found = {}
    for name in ("run.log", "command.log", "post.log"):
        log = Path(folder) / name
        if not log.exists():
            continue
        for m in re.finditer(r"^(\w+)\s*=\s*(\S+)\s*$", log.read_text(), re.M):
            try:
                found[m[1]] = float(m[2])
            except ValueError:
                pass
    return found


def run(spec, bench, corner, fclk="250000000.0"):
    # a bench whose rows set no clock rate has folders named by the corner alone
    folder = spec / bench / f"{corner}_fclk_{fclk}"
    return figures(folder if folder.is_dir() else spec / bench / corner)


def show(value, digits=1):
    return "no value" if value is None else f"{value:.{digits}f}"


def corner_table(spec):
    lines = ["| Corner | SFDR 250 MS/s (dBc) | SNDR (dB) | HD3 (dBc) | Image (dBc) | Circuit (dBc) "
             "| Power 250 MS/s (mW) | SFDR 400 MS/s (dBc) |", "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        got = run(spec, "sfdr", corner)
        fast = run(spec, "sfdr", corner, "400000000.0")
        lines.append(f"| {corner} | {show(got.get('sfdr_dbc'))} | {show(got.get('sndr_db'))} "
                     f"| {show(got.get('hd3_dbc'))} | {show(got.get('image_dbc'))} "
                     f"| {show(got.get('circuit_dbc'))} | {show(got.get('power_mw'), 2)} "
                     f"| {show(fast.get('sfdr_dbc'))} |")
    return "\n".join(lines)


def model_table(spec):
    got = run(spec, "model", "tt")
    pairs = [("SFDR, bin 31 of 128 (dBc)", "model_sfdr_dbc", "transistor_sfdr_dbc"),
             ("Circuit distortion (dBc)", "model_circuit_dbc", "transistor_circuit_dbc"),
             ("HD3 (dBc)", "model_hd3_dbc", None),
             ("Image at fs/2 - fin (dBc)", "model_image_dbc", None),
             ("SNDR, least over 9 tones and 8 seeds (dB)", "sndr_min_db", None),
             ("SNDR, mean (dB), against the transistor run's one tone", "model_sndr_mean_db", "transistor_sndr_db")]
    lines = ["| Figure at tt | Model | Transistors |", "|---|---|---|"]
    for text, model, transistor in pairs:
        other = show(got.get(transistor), 2) if transistor else "-"
        lines.append(f"| {text} | {show(got.get(model), 2)} | {other} |")
    lines.append(f"| Gap of SFDR, model against transistors (dB) | {show(got.get('sfdr_gap_db'), 2)} | |")
    lines += ["", "| Parameter | tt | ss_cold | ss_hot | ff_hot |", "|---|---|---|---|---|"]
    params = [("Largest share error (ppm)", "model_share_e_max_ppm", 1),
              ("Output recursion a, path A", "model_a_out_a", 4),
              ("Share time constant (ps)", "model_tau_ps", 1),
              ("Hand-over step slope (ppm)", "model_kick_slope_ppm", 0),
              ("Hand-over step, A against B (uV)", "model_kick_ab_uv", 1),
              ("Driver gain", "model_driver_gain", 4),
              ("Driver HD3, held levels at full scale (dBc)", "model_driver_hd3_held_dbc", 1),
              ("Model SFDR (dBc)", "model_sfdr_dbc", 1)]
    fits = {corner: run(spec, "model_fit", corner) for corner in CORNERS}
    for text, key, digits in params:
        lines.append(f"| {text} | " + " | ".join(show(fits[c].get(key), digits) for c in CORNERS) + " |")
    return "\n".join(lines)


def power_table(spec):
    total = run(spec, "sfdr", "tt").get("power_mw")
    blocks = [("Analog blocks at their operating point (bias, reference buffers, driver)", "bias_currents",
               "power_analog_mw"),
              ("Driver alone, converting a full-scale tone", "driver_hd", "power_mw"),
              ("Reference buffers alone, under the array's load", "refbuf_tran", "power_mw"),
              ("Clock generator and stage buffers with their loads", "timing_phases", "power_mw")]
    lines = ["| Part at tt | Bench | Power (mW) |", "|---|---|---|"]
    for text, bench, key in blocks:
        lines.append(f"| {text} | {bench} | {show(run(spec, bench, 'tt').get(key), 2)} |")
    lines.append(f"| Whole DAC converting the SFDR tone | sfdr | {show(total, 2)} |")
    return "\n".join(lines)


def main():
    spec = Path(sys.argv[1]) / "spec"
    if not spec.is_dir():
        sys.exit(f"datasheet_tables: no {spec}")
    tables = {"corner-table": corner_table(spec), "model-table": model_table(spec), "power-table": power_table(spec),
              "bench-times": bench_times.table(sys.argv[1])}
    for name in sys.argv[2:]:
        path = Path(name)
        text = path.read_text()
        for key, table in tables.items():
            a, b = f"<!-- {key} -->", f"<!-- /{key} -->"
            if a not in text:
                continue
            head, rest = text.split(a, 1)
            _, tail = rest.split(b, 1)
            text = f"{head}{a}\n{table}\n{b}{tail}"
        path.write_text(text)
        print(f"datasheet_tables: wrote {name}")


if __name__ == "__main__":
    main()
