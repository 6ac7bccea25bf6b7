# Bench time report
import sys
from pathlib import Path


def bench_minutes(folder):
    """Minutes of each bench under a signoff spec folder, summed over its runs."""
    totals = {}
    for command in sorted([*folder.glob("*/*/run.log.cmd"), *folder.glob("*/*/command.log.cmd")]):
        log = command.with_suffix("")
        if not log.is_file():
            raise SystemExit(f"time report: {command} has no log beside it")
        seconds = log.stat().st_mtime - command.stat().st_mtime
        bench = command.parent.parent.name
        minutes, runs = totals.get(bench, (0.0, 0))
        totals[bench] = (minutes + seconds / 60, runs + 1)
    return totals


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/umaret") / "spec"
    if not folder.is_dir():
        sys.exit(f"time report: no run folder {folder}")
    totals = bench_minutes(folder)
    if not totals:
        sys.exit(f"time report: no bench run under {folder}")

    # print one line a bench, then the sum
    print("Bench time, summed over runs of one thread each (from each run's start and the last write of its log)")
    for bench, (minutes, runs) in sorted(totals.items()):
        print(f"  {bench:10s} {minutes:7.1f} min over {runs} runs")
    print(f"  {'total':10s} {sum(value[0] for value in totals.values()):7.1f} min")


if __name__ == "__main__":
    main()
