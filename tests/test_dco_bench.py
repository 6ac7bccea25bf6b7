"""DCO bench tests on a stand-in oscillator"""

import pathlib
import re
import subprocess

import pytest


ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "dco.sp"

TOP = 1.2e9
COARSE = 0.005
TRACKING = 0.02
AMPERES_PER_HERTZ = 2e-12
OUTBUF_CURRENT = 0.5e-3



def coarse_code():
    """Return the coarse code that the stand-in reads from its gates, as a B-source expression."""
    return " + ".join(f"{2**bit}*u(v(c{bit}) - 0.9)" for bit in range(7))


def stand_in(law, ckv="v(ring1)"):
    """Return stand-in cells for the dco, outbuf and decap, the dco running at the given law."""
    tracking = " ".join(f"t{unit}" for unit in range(63))
    return f"""
.param vdd=1.8
.subckt dco c0 c1 c2 c3 c4 c5 c6 {tracking} d ckv vdda vss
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


def run_bench(tmp_path, law, ckv="v(ring1)", ring="xdco.ring1"):
    """Run the bench on the stand-in, probing the ring at the given node, and return its printed lines and figures."""
    deck = tmp_path / "dco_stand_in.sp"
    body = BENCH.read_text().replace("xdco.ring1", ring).replace("\n.control", stand_in(law, ckv) + "\n.control", 1)
    deck.write_text(body)
    print(f"running the dco bench on a stand-in in {tmp_path}")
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
