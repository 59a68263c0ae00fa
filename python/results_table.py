"""Results table of the docs from a signoff run's values.csv."""
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

LIMITS = "signoff/jujcap.limits.toml"
CONFIG = "signoff/jujcap.toml"
OWN = ("static_monotonic", "static_sfdr_mismatch", "latency_events_seen", "model_share_error",
       "model_share_caps")


def rows():
    spec = tomllib.loads(Path(LIMITS).read_text())["spec"]
    own = [r for r in tomllib.loads(Path(CONFIG).read_text()).get("spec", []) if r["name"] in OWN]
    return spec + own


def benches():
    config = tomllib.loads(Path(CONFIG).read_text())
    names = {b["name"] for b in config.get("bench", [])}
    for part in config.get("include", []):
        names |= {b["name"] for b in tomllib.loads(Path(part).read_text()).get("bench", [])}
    return names


ARRAY_BENCHES = ("static", "sfdr", "settle", "swing", "latency")


def source(row):
    """Model, schematic or extracted: what the row's figure was simulated on."""
    bench = row["figure"].split(".")[0]
    if bench in ("model_fit", "model_caps"):
        return "model"
    if bench == "model":
        return "model; extracted array" if row["name"] == "model_sfdr" else "model"
    if bench == "rtl":
        return "RTL and gates"
    if bench == "flow":
        return "routed"
    if bench == "static":
        return "extracted (array alone)"
    if bench in ARRAY_BENCHES:
        return "extracted array, schematic elsewhere"
    return "schematic"


def margin(row, value):
    out = []
    if "min" in row:
        out.append(value - row["min"])
    if "max" in row:
        out.append(row["max"] - value)
    return min(out)


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}"
    if "min" in row:
        return f"at least {row['min']:g} {unit}"
    return f"at most {row['max']:g} {unit}"


def where(text):
    return text.replace("fclk=250000000.0", "250 MS/s").replace("fclk=400000000.0", "400 MS/s")


def fmt(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def table(values_csv, label):
    got = defaultdict(list)
    with open(values_csv) as f:
        for rec in csv.DictReader(f):
            got[rec["row"]].append((rec["where"], float(rec["value"]), rec["netlist"]))
    lines = [f"From {label}: build/signoff/jujcap/spec/values.csv of that run, generated into this table by",
             "python/results_table.py. Netlist: as signoff reports it. Every bench that contains the array",
             "simulates its extracted netlist (capacitance only); the column \"From\" says whether a figure",
             "is the model's, or a simulation of the extracted array and of schematics.", "",
             "| Row | What | Limit | tt | Worst (where) | From | Status |", "|---|---|---|---|---|---|---|"]
    built = benches()
    for row in rows():
        name = row["name"]
        row = dict(row, about=row["about"].replace("|", "\\|"))
        if name not in got:
            if row["figure"].split(".")[0] not in built:
                status = "not built" + (" (stretch)" if row.get("stretch") else " (pending)")
            else:
                status = "no value in this run" + (" (stretch: a run gave none; see below)" if row.get("stretch") else "")
            lines.append(f"| {name} | {row['about']} | {limit_text(row)} | - | - | - | {status} |")
            continue
        recs = got[name]
        worst = min(recs, key=lambda r: margin(row, r[1]))
        tts = [r[1] for r in recs if r[0].split()[0] == "tt"]
        tt = "-" if not tts else fmt(min(tts, key=lambda v: margin(row, v)))
        ok = all(margin(row, r[1]) >= 0 for r in recs)
        status = "met" if ok else "missed (pending)"
        if row.get("stretch"):
            status = ("met" if ok else "missed") + " (stretch)"
        lines.append(f"| {name} | {row['about']} | {limit_text(row)} | {tt} | {fmt(worst[1])} ({where(worst[0])}) "
                     f"| {source(row)} | {status} |")
    return "\n".join(lines)


def main():
    values_csv, label, files = sys.argv[1], sys.argv[2], sys.argv[3:]
    text = table(values_csv, label)
    for name in files:
        path = Path(name)
        s = path.read_text()
        a, b = "<!-- results-table -->", "<!-- /results-table -->"
        if a not in s or b not in s:
            sys.exit(f"results_table: no markers in {name}")
        head, rest = s.split(a, 1)
        _, tail = rest.split(b, 1)
        path.write_text(f"{head}{a}\n{text}\n{b}{tail}")


if __name__ == "__main__":
    main()
