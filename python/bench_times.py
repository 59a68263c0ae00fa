"""Wall time of each simulation of a signoff run."""
import sys
from collections import defaultdict
from pathlib import Path


def main(out):
    spec = Path(out) / "spec"
    if not spec.is_dir():
        sys.exit(f"bench_times: no {spec}")
    totals = defaultdict(float)
    longest = (0.0, "")
    # ngspice decks write run.log, command benches command.log
    for cmd in sorted([*spec.glob("*/*/run.log.cmd"), *spec.glob("*/*/command.log.cmd")]):
        log = cmd.with_suffix("")
        if not log.exists():
            print(f"{cmd.parent.parent.name:16s} {cmd.parent.name:40s}  no {log.name}")
            continue
        # from the start to the last write of the log
        seconds = log.stat().st_mtime - cmd.stat().st_mtime
        totals[cmd.parent.parent.name] += seconds
        longest = max(longest, (seconds, f"{cmd.parent.parent.name} {cmd.parent.name}"))
        print(f"{cmd.parent.parent.name:16s} {cmd.parent.name:40s} {seconds / 60:7.1f} min")
    for bench, seconds in sorted(totals.items(), key=lambda kv: -kv[1]):
        print(f"total {bench:16s} {seconds / 60:8.1f} min of one core")
    print(f"all runs {sum(totals.values()) / 60:.1f} core-minutes; longest run {longest[0] / 60:.1f} min ({longest[1]})")


if __name__ == "__main__":
    main(sys.argv[1])
