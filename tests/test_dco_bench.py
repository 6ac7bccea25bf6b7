"""DCO bench tests on a stand-in oscillator"""

import pathlib
import re
import subprocess

import pytest


ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "dco.sp"
START = ROOT / "benches" / "dco_start.sp"

TOP = 1.2e9
COARSE = 0.005
TRACKING = 0.02
AMPERES_PER_HERTZ = 2e-12
OUTBUF_CURRENT = 0.5e-3



PLATES = ["plate0_1", "plate1_2", "plate1_3"] + [f"plate{bit}_{node}" for bit in range(2, 7) for node in range(1, 4)]


def coarse_code(top="c6"):
    """Return the coarse code that the stand-in reads from its gates, as a B-source expression."""
    return " + ".join(f"{2**bit}*u(v({top if bit == 6 else f'c{bit}'}) - 0.9)" for bit in range(7))


def plates(swings):
    """Return plate nodes ringing at 1 GHz, 0.03 V unless swings names another amplitude."""
    return "\n".join(f"bplate_{name} {name} 0 V = {swings.get(name, 0.03)}*sin(6.283e9*time)" for name in PLATES)


def stand_in(law, ckv="v(ring1)", extra="", swings=None):
    """Return stand-in cells for the dco, outbuf and decap, the dco running at the given law."""
    tracking = " ".join(f"t{unit}" for unit in range(63))
    # Square up the late bit's gate, because the matched line crawls along the RC edge of the c6 route.
    return f"""
.param vdd=1.8
.subckt dco c0 c1 c2 c3 c4 c5 c6 {tracking} d ckv vdda vss
{plates(swings or {})}
bgate gate6 0 V = 1.8*u(v(c6) - 0.9)
{extra}
bfrequency 0 phase I = 1e-15*({law})
cphase phase 0 1f
bring drive 0 V = 0.9*(1 - cos(2*pi*v(phase)))
rring drive ring1 1
cring ring1 0 1f
bckv ckv 0 V = {ckv}
bsupply vdda vss I = {AMPERES_PER_HERTZ}*({law})
.ends dco
.subckt outbuf in out vdda vss
bout out 0 V = v(in)
bsupply vdda vss I = {OUTBUF_CURRENT}
.ends outbuf
.subckt decap vdd vss
cbulk vdd vss 300p
cdamp vdd mid 600p
rdamp mid vss 1
.ends decap
.ic v(xdco.phase)=0
"""


def linear_law(bump=0.0, at=200, stop=200):
    """Return f = TOP*(1 - COARSE*code - TRACKING*track), one step made larger by bump, silent from code stop."""
    code = f"({coarse_code()})"
    return (f"{TOP}*(1 - {COARSE}*{code} - {bump}*u({code} - {at} + 0.5) - {TRACKING}*u(v(t0) - 0.9))"
            f"*(1 - u({code} - {stop} + 0.5))")


def run_bench(tmp_path, law, ckv="v(ring1)", ring="xdco.ring1", extra="", swings=None, bench=BENCH):
    """Run a bench on the stand-in, probing the ring at the given node, and return its printed lines and figures."""
    deck = tmp_path / "dco_stand_in.sp"
    cells = stand_in(law, ckv, extra, swings)
    body = bench.read_text().replace("xdco.ring1", ring).replace("\n.control", cells + "\n.control", 1)
    deck.write_text(body)
    print(f"running {bench.name} on a stand-in in {tmp_path}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.stdout, figures


def frequency(code, track, bump=0.0, at=200):
    return TOP * (1 - COARSE * code - bump * (code >= at) - TRACKING * track)


def test_known_law(tmp_path):
    log, figures = run_bench(tmp_path, linear_law())
    assert figures["f_high_ghz"] == pytest.approx(TOP / 1e9, rel=1e-4), log
    assert figures["f_low_ghz"] == pytest.approx(frequency(127, 1) / 1e9, rel=1e-4)
    assert figures["overlap_pct"] == pytest.approx(100 * (TRACKING - COARSE) / COARSE, rel=1e-2)
    assert figures["track_span_steps"] == pytest.approx(TRACKING / COARSE, rel=1e-2)
    assert figures["unit_mhz"] == pytest.approx(TOP * TRACKING / 63 / 1e6, rel=1e-3)
    assert figures["coarse_step_0_mhz"] == pytest.approx(TOP * COARSE / 1e6, rel=3e-3)
    assert figures["coarse_step_126_mhz"] == pytest.approx(TOP * COARSE / 1e6, rel=3e-3)
    assert "tracking unit taken at coarse 31" in log
    assert not {"drift_ppm", "phase_step_ps", "ppm_per_mv", "plate_swing_v"} & figures.keys()

    # the tracking-0 point nearest 1 GHz is code 33
    assert "power taken at coarse 33" in log
    assert figures["dco_power_mw"] == pytest.approx(1.8 * AMPERES_PER_HERTZ * frequency(33, 0) * 1e3, rel=1e-3)
    assert figures["outbuf_power_mw"] == pytest.approx(1.8 * OUTBUF_CURRENT * 1e3, rel=1e-3)


@pytest.mark.parametrize("at", [10, 100])
def test_worst_step_early_and_late(tmp_path, at):
    bump = 0.5 * COARSE
    log, figures = run_bench(tmp_path, linear_law(bump, at))
    step = COARSE + bump
    assert figures["overlap_pct"] == pytest.approx(100 * (TRACKING - step) / step, rel=1e-2), log
    assert figures["track_span_steps"] == pytest.approx(TRACKING / step, rel=1e-2)
    assert figures[f"coarse_step_{at - 1}_mhz"] == pytest.approx(TOP * step / 1e6, rel=3e-3)


def test_ring_that_stops_gives_no_figures(tmp_path):
    log, figures = run_bench(tmp_path, linear_law(stop=100))
    assert "no oscillation at coarse 100 tracking 0" in log
    assert "no figures are reported" in log
    assert not {"f_low_ghz", "f_high_ghz", "overlap_pct", "track_span_steps", "unit_mhz"} & figures.keys()


def test_dead_ckv_gives_no_figures(tmp_path):
    log, figures = run_bench(tmp_path, linear_law(), ckv="0")
    assert "ckv rose 0 times" in log
    assert "f_high_ghz" not in figures


def test_missing_ring_node_gives_no_figures(tmp_path):
    log, figures = run_bench(tmp_path, linear_law(), ring="xdco.ringnode")
    assert "f_high_ghz" not in figures
    assert "f_high_ghz" not in log


def test_code_63_run_on_a_steady_law(tmp_path):
    log, figures = run_bench(tmp_path, linear_law(), swings={"plate3_2": 0.07}, bench=START)
    assert figures["drift_ppm"] < 2, log
    assert figures["phase_step_ps"] < 0.3
    assert abs(figures["ppm_per_mv"]) < 5
    assert figures["plate_swing_v"] == pytest.approx(0.07, rel=0.02)


def test_drift_supply_and_late_bit(tmp_path):
    # frequency 1e-4 high at start-up, decaying over 50 ns, 500 ppm/mV of pin voltage,
    # and bit 6 acting 100 ps after its gates through a matched line
    settling = "(1 + 1e-4*exp(-time/50n))*(1 + 0.5*(v(vdda, vss) - 1.8))"
    law = f"{linear_law().replace(coarse_code(), coarse_code('late6'))}*{settling}"
    extra = "tlate gate6 0 late6 0 z0=100 td=100p\nrlate late6 0 100"
    log, figures = run_bench(tmp_path, law, extra=extra, swings={"plate6_2": 0.09, "plate3_2": 0.07}, bench=START)

    # mean of exp(-t/50n) is 0.5525 over 20-40 ns and 0.0225 over 180-200 ns
    assert figures["drift_ppm"] == pytest.approx(1e-4 * (0.5525 - 0.0225) * 1e6, rel=0.05), log
    assert "moved by -5" in log
    assert figures["ppm_per_mv"] == pytest.approx(500, rel=0.03)

    # code 0 runs for 100 ps in place of 64, so the ring leads by 100*(1/0.68 - 1) ps
    lead = 100 * (1 / (1 - 64 * COARSE) - 1)
    assert figures["phase_step_ps"] == pytest.approx(lead, rel=0.1)
    assert "lagged the ideal move by -" in log
    assert figures["plate_swing_v"] == pytest.approx(0.09, rel=0.02)


def test_missing_plate_gives_no_code_63_figures(tmp_path):
    body = START.read_text().replace("plate5_2", "plate5_22")
    deck = tmp_path / "dco_missing_plate.sp"
    deck.write_text(body.replace("\n.control", stand_in(linear_law()) + "\n.control", 1))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert "no plate plate5_22" in done.stdout
    assert "the code-63 run gave no figures" in done.stdout
    assert not re.search(r"(?m)^(drift_ppm|phase_step_ps|plate_swing_v) = ", done.stdout)
