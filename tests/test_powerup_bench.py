"""Power-up bench tests on stand-in cells"""

import pathlib
import re
import subprocess


ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "powerup.sp"

STAND_IN = """
.param vdd=1.8
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
bout X VGND V = v(A, VGND)
.ends sky130_fd_sc_hd__buf_1
.subckt decap vdd vss
cbulk vdd vss 300p
.ends decap
.subckt outbuf a y vdda vssa
bout y vssa V = v(a, vssa)
.ends outbuf
.subckt dco c0 c1 c2 c3 c4 c5 c6 {tracking} d ckv vdda vssa
bfrequency 0 phase I = 1e-6
cphase phase 0 1f
bring ring1 vssa V = 0.9*(1 - cos(2*pi*v(phase)))
bckv ckv vssa V = v(ring1, vssa)
.ends dco
"""


def run_deck(tmp_path, text):
    deck = tmp_path / "powerup_stand_in.sp"
    cells = STAND_IN.format(tracking=" ".join(f"t{unit}" for unit in range(63)))
    deck.write_text(text.replace("\n.control", cells + "\n.control", 1))
    print(f"running the powerup bench on stand-in cells in {tmp_path}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.stdout, figures


def test_dco_without_bank_devices_gives_no_figure(tmp_path):
    log, figures = run_deck(tmp_path, BENCH.read_text())
    assert "no current @m.xdco.xtrack0.msky130_fd_pr__pfet_01v8[ibd]" in log
    assert "no figure is reported" in log
    assert not {"junction_forward_a", "junction_leakage_a", "junction_ratio"} & figures.keys()


def test_stopped_ring_gives_no_figure(tmp_path):
    text = BENCH.read_text().replace("v(xdco.ring1)", "v(vssa)")
    log, figures = run_deck(tmp_path, text)
    assert "the ring does not run" in log
    assert "junction_ratio" not in figures
