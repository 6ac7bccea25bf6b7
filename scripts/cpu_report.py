# Bench CPU report
import re
import sys
from pathlib import Path


def bench_seconds(folder):
    """Seconds of ngspice and command time for each bench under a signoff spec folder."""
    totals = {}
    for log in sorted([*folder.glob("*/*/run.log"), *folder.glob("*/*/command.log")]):
        bench = log.parent.parent.name
        text = log.read_text(errors="replace")
        seconds = [float(value) for value in re.findall(r"Total elapsed time \(seconds\) = ([\d.]+)", text)]
        seconds += [float(value) for value in re.findall(r"^\* cpu_seconds = ([\d.]+)", text, re.M)]
        totals.setdefault(bench, [0.0, 0])
        totals[bench][0] += sum(seconds)
        totals[bench][1] += 1
    return totals


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/umaret") / "spec"
    if not folder.is_dir():
        sys.exit(f"cpu report: no run folder {folder}")
    totals = bench_seconds(folder)
    if not totals:
        sys.exit(f"cpu report: no bench log under {folder}")

    # print one line a bench, then the sum
    print("Bench CPU time, one thread (ngspice elapsed time and the loop script's own count)")
    for bench, (seconds, runs) in sorted(totals.items()):
        print(f"  {bench:10s} {seconds / 60:7.1f} min over {runs} runs")
    print(f"  {'total':10s} {sum(value[0] for value in totals.values()) / 60:7.1f} min")


if __name__ == "__main__":
    main()
