#!/usr/bin/env python3
"""TDC decoder sweep"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TAPS = 112
REFERENCE = 50e6
EDGE = 30e-12
DUTIES = (0.45, 0.55)
# FREF starts sampling once CKV has filled the whole chain
FIRST_SAMPLE = 3e-9


class SweepError(Exception):
    pass


def log(text):
    print(f"tdc_sweep: {text}", flush=True)


def find_ratio(header, given):
    if given:
        return given
    if os.environ.get("SIGNOFF_RATIO"):
        return float(os.environ["SIGNOFF_RATIO"])
    match = re.search(r"^\.param\s+ratio\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M)
    if not match:
        raise SweepError("no ratio given and none in the header")
    return float(match.group(1))


def schedule(period, duty, step):
    """FREF rising edges and read times for both sweeps of one duty cycle."""
    count = int(round(0.2 * period / step)) + 1
    offsets = np.linspace(-0.1 * period, 0.1 * period, count)
    first = int(np.ceil(FIRST_SAMPLE / period)) + 1
    sweeps = []
    edges = []
    cycle = first
    for name, edge_phase in (("rise", 0.0), ("fall", duty)):
        start = len(edges)
        for offset in offsets:
            # The source ramps start EDGE/2 early, so the 50 % points fall on k*period
            ckv_edge = 0.2e-9 + EDGE / 2 + (cycle + edge_phase) * period
            edges.append(ckv_edge + offset)
            cycle += 1
        sweeps.append((name, start, len(edges)))
    reads = [edge + 0.75 * period for edge in edges]
    return sweeps, edges, reads, offsets[1] - offsets[0]


def write_deck(path, header, netlists, duty, period, edges, reads):
    lines = ["* TDC decoder sweep", f".include {header}"]
    lines += [f".include {netlist}" for netlist in netlists]
    lines += [
        f".include {ROOT}/spice/package.spice",
        f".include {ROOT}/spice/route.spice",
        "* 1 TOhm on every node, so that the first time point converges at the slow corner",
        ".option rshunt=1e12",
        "",
        "vsup vdd_pin 0 {vdd}",
        "xpkgv vdd_pin vddd package",
        "xpkgg 0 vssd package",
        "xdecap vddd vssd decap",
        "",
        f"vck ckv_src vssd pulse(0 {{vdd}} 0.2n {EDGE:.4g} {EDGE:.4g} {duty * period - EDGE:.6g} {period:.6g})",
        "rck ckv_src ckv 100",
        "xroute_ckv ckv vssd route_ckv",
    ]

    # Build FREF as one pulse a CKV cycle, each at its own offset
    points = ["0 0"]
    for edge in edges:
        rise = edge - EDGE / 2
        fall = edge + 0.5 * period - EDGE / 2
        points += [f"{rise:.6g} 0", f"{rise + EDGE:.6g} {{vdd}}", f"{fall:.6g} {{vdd}}", f"{fall + EDGE:.6g} 0"]
    lines.append("vfref fref_src vssd pwl(")
    lines += ["+ " + " ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
    lines.append("+ )")
    lines.append("rfref fref_src fref 100")
    lines.append("xroute_fref fref vssd route_fref")
    lines.append("")

    ports = " ".join(f"q{i}" for i in range(TAPS))
    lines.append(f"xdut ckv fref {ports} vddd vssd tdc")
    lines.append("* route to the logic and its flip-flop input on every q")
    lines += [f"xroute_q{i} q{i} vssd route_q" for i in range(TAPS)]
    lines += [f"xlogic_q{i} q{i} vssd logic_input" for i in range(TAPS)]

    stop = reads[-1] + 0.1e-9
    moments = " ".join(f"{read:.6g}" for read in reads)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "let i = 0",
        "while i < 112",
        "  save v(q$&i)",
        "  let i = i + 1",
        "end",
        f"tran 1p {stop:.6g} 0 5p",
        f"compose moments values {moments}",
        "let k = 0",
        "while k < length(moments)",
        "  let moment = moments[k]",
        "  let i = 0",
        "  while i < 112",
        "    let level = -10",
        "    meas tran level find v(q$&i) at=$&moment",
        '    echo "level $&k $&i $&level"',
        "    let i = i + 1",
        "  end",
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def simulate(deck, count, vdd):
    output = Path(deck).with_suffix(".log")
    with open(output, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=Path(deck).parent)
    if result.returncode != 0:
        raise SweepError(f"ngspice failed with code {result.returncode}, see {output}")

    levels = np.full((count, TAPS), np.nan)
    for match in re.finditer(r"^level (\d+) (\d+) (\S+)$", output.read_text(), re.M):
        levels[int(match.group(1)), int(match.group(2))] = float(match.group(3))
    if np.isnan(levels).any() or (levels < -1).any():
        raise SweepError(f"some q levels were not read, see {output}")

    # Every bit must sit within 20 % of a rail
    unclear = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    for point, tap in zip(*np.nonzero(unclear)):
        log(f"q{tap} at {levels[point, tap]:.3f} V at point {point}")
    return (levels > 0.5 * vdd).astype(int), int(unclear.sum())


def decode(words, work):
    words_file = Path(work) / "words.hex"
    with open(words_file, "w") as handle:
        for word in words:
            value = sum(int(bit) << tap for tap, bit in enumerate(word))
            handle.write(f"{value:028x}\n")

    binary = Path(work) / "tdc_sweep_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "tests/rtl/tdc_sweep_tb.sv"),
                    str(ROOT / "rtl/tdc_decoder.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+words={words_file}"], capture_output=True, text=True)
    if result.returncode != 0:
        raise SweepError(f"decoder testbench failed: {result.stdout}{result.stderr}")

    decoded = {}
    for match in re.finditer(r"^decoded (\d+) (\d+) (\d+) (\d+) (\d+)$", result.stdout, re.M):
        decoded[int(match.group(1))] = tuple(int(match.group(k)) for k in range(2, 6))
    if sorted(decoded) != list(range(len(words))):
        raise SweepError("the decoder testbench did not return every word")
    return [decoded[k] for k in range(len(words))]


def phase_steps(phase, lsb):
    """Steps of a phase sequence in LSB, with the wrap at one period removed."""
    steps = np.diff(phase)
    steps = (steps + 0.5) % 1.0 - 0.5
    return steps / lsb


def check_sweep(label, edge, decoded, step_cycles):
    """Count the failures of one sweep: missing edges, backward steps and skipped codes."""
    rise = np.array([point[0] for point in decoded], dtype=float)
    fall = np.array([point[2] for point in decoded], dtype=float)
    valid = np.array([point[1] and point[3] for point in decoded], dtype=bool)
    failures = int((~valid).sum())
    if failures:
        log(f"{label}: {failures} words without both edges")
    rise, fall = rise[valid], fall[valid]

    # Take the period from the high and low times seen in the sweep
    high = rise[fall < rise] - fall[fall < rise]
    low = fall[rise < fall] - rise[rise < fall]
    if len(high) == 0 or len(low) == 0:
        log(f"{label}: the sweep never saw both CKV phases")
        return failures + 1
    period = high.mean() + low.mean()
    lsb = 1.0 / period
    log(f"{label}: period {period:.2f} stages (high {high.mean():.2f}, low {low.mean():.2f})")
    if step_cycles >= lsb:
        log(f"{label}: sweep step {step_cycles / lsb:.2f} LSB is too coarse")
        return failures + 1

    # An ideal quantiser moves 0 or 1 LSB a step. Half an LSB either side allows
    # for the rounding of the period estimate at the wrap, and no more.
    for name, index in (("rise", rise), ("fall", fall)):
        steps = phase_steps(index / period, lsb)
        bad = np.nonzero((steps < -0.5) | (steps >= 1.5))[0]
        for k in bad:
            log(f"{label}: {name} phase moves {steps[k]:+.2f} LSB at point {k + 1}")
        failures += len(bad)

        # The swept edge must wrap exactly once, the other edge never
        wraps = int((np.diff(index) < -period / 2).sum())
        if wraps != (1 if name == edge else 0):
            log(f"{label}: {name} phase wrapped {wraps} times")
            failures += 1
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("header", nargs="?", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("netlist", nargs="*")
    parser.add_argument("--ratio", type=float, help="default: SIGNOFF_RATIO or the header's ratio")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "0") or 0))
    parser.add_argument("--step-ps", type=float, default=6.0)
    parser.add_argument("--duty", type=float, action="append", help="CKV duty cycle, default 0.45 and 0.55")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args()

    netlists = args.netlist or ([os.environ["SIGNOFF_NETLIST"]] if os.environ.get("SIGNOFF_NETLIST") else [])
    if not args.header or not netlists:
        parser.error("give a header and a netlist, or run under signoff")
    vdd = args.vdd
    if vdd <= 0:
        match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", Path(args.header).read_text(), re.M)
        if not match:
            parser.error("no vdd given and none in the header")
        vdd = float(match.group(1))
    ratio = find_ratio(args.header, args.ratio)
    period = 1.0 / (ratio * REFERENCE)
    work = Path(args.work or tempfile.mkdtemp(prefix="tdc_sweep_"))
    work.mkdir(parents=True, exist_ok=True)
    log(f"CKV {1e-9 / period:.3f} GHz, step {args.step_ps} ps, work in {work}")

    total = 0
    try:
        # Run the duty cycles' transients side by side, one thread each
        plans = {}
        for duty in args.duty or DUTIES:
            sweeps, edges, reads, step = schedule(period, duty, args.step_ps * 1e-12)
            deck = work / f"tdc_sweep_{round(duty * 100)}.sp"
            write_deck(deck, args.header, netlists, duty, period, edges, reads)
            log(f"duty {duty:.0%}: transient with {len(edges)} FREF edges")
            plans[duty] = (sweeps, step, deck, len(edges))
        with ThreadPoolExecutor(max_workers=len(plans)) as pool:
            jobs = {duty: pool.submit(simulate, deck, count, vdd) for duty, (_, _, deck, count) in plans.items()}

        for duty, (sweeps, step, _, _) in plans.items():
            words, unclear = jobs[duty].result()
            total += unclear
            decoded = decode(words, work)
            for edge, start, end in sweeps:
                label = f"duty {duty:.0%}, around a CKV {'rising' if edge == 'rise' else 'falling'} edge"
                failures = check_sweep(label, edge, decoded[start:end], step / period)
                log(f"{label}: {failures} failures")
                total += failures
    except (SweepError, subprocess.CalledProcessError) as error:
        log(str(error))
        return 1

    print(f"sweep_failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
