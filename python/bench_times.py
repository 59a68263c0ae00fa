"""Wall time of each simulation of a signoff run."""
import sys
from collections import defaultdict
from pathlib import Path


def runs(out):
    """Bench, run folder and minutes of every simulation, None where its log is missing."""
    spec = Path(out) / "spec"
    if not spec.is_dir():
        sys.exit(f"bench_times: no {spec}")
    found = []
    # ngspice decks write run.log, command benches command.log
    for cmd in sorted([*spec.glob("*/*/run.log.cmd"), *spec.glob("*/*/command.log.cmd")]):
        log = cmd.with_suffix("")
        # from the start to the last write of the log
        minutes = (log.stat().st_mtime - cmd.stat().st_mtime) / 60 if log.exists() else None
        found.append((cmd.parent.parent.name, cmd.parent.name, minutes))
    return found


def table(out):
    """Markdown table of runs, core-minutes and the longest run of each bench."""
    totals, counts, longest = defaultdict(float), defaultdict(int), defaultdict(float)
    for bench, _, minutes in runs(out):
        counts[bench] += 1
        totals[bench] += minutes or 0.0
        longest[bench] = max(longest[bench], minutes or 0.0)
    lines = ["| Bench | Runs | Core-minutes | Longest run (min) |", "|---|---|---|---|"]
    for bench in sorted(totals, key=lambda b: -totals[b]):
        lines.append(f"| {bench} | {counts[bench]} | {totals[bench]:.1f} | {longest[bench]:.1f} |")
    lines.append(f"| all | {sum(counts.values())} | {sum(totals.values()):.1f} | {max(longest.values()):.1f} |")
    return "\n".join(lines)


def main(out):
    totals = defaultdict(float)
    longest = (0.0, "")
    for bench, folder, minutes in runs(out):
        if minutes is None:
            print(f"{bench:16s} {folder:40s}  no log")
            continue
        totals[bench] += minutes
        longest = max(longest, (minutes, f"{bench} {folder}"))
        print(f"{bench:16s} {folder:40s} {minutes:7.1f} min")
    for bench, minutes in sorted(totals.items(), key=lambda kv: -kv[1]):
        print(f"total {bench:16s} {minutes:8.1f} min of one core")
    print(f"all runs {sum(totals.values()):.1f} core-minutes; longest run {longest[0]:.1f} min ({longest[1]})")


if __name__ == "__main__":
    main(sys.argv[1])
