# Bench time report
import re
import sys
from pathlib import Path

# A command bench that runs simulations side by side prints its own CPU time
CPU_LINE = re.compile(r"^\* cpu_seconds = (\d+(?:\.\d+)?)\s*$", re.M)


def run_seconds(command, log):
    """CPU seconds that the run printed, else the time from its start to the last write of its log."""
    found = CPU_LINE.findall(log.read_text(errors="replace"))
    if found:
        return float(found[-1]), "printed"
    return log.stat().st_mtime - command.stat().st_mtime, "elapsed"


def bench_minutes(folder):
    """Minutes of each bench under a signoff spec folder, summed over its runs, with their sources."""
    totals = {}
    for command in sorted([*folder.glob("*/*/run.log.cmd"), *folder.glob("*/*/command.log.cmd")]):
        log = command.with_suffix("")
        if not log.is_file():
            raise SystemExit(f"time report: {command} has no log beside it")
        seconds, source = run_seconds(command, log)
        bench = command.parent.parent.name
        minutes, runs, sources = totals.get(bench, (0.0, 0, set()))
        totals[bench] = (minutes + seconds / 60, runs + 1, sources | {source})
    return totals


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/umaret") / "spec"
    if not folder.is_dir():
        sys.exit(f"time report: no run folder {folder}")
    totals = bench_minutes(folder)
    if not totals:
        sys.exit(f"time report: no bench run under {folder}")

    # print one line a bench, then the sum
    print("Bench CPU time, summed over runs: the CPU time that a run printed (cpu_seconds), or else the time from "
          "its start to the last write of its log, which is its CPU time for a run of one thread")
    for bench, (minutes, runs, sources) in sorted(totals.items()):
        print(f"  {bench:10s} {minutes:7.1f} min over {runs} runs ({', '.join(sorted(sources))})")
    print(f"  {'total':10s} {sum(value[0] for value in totals.values()):7.1f} min")


if __name__ == "__main__":
    main()
