"""Supply bench tests on stand-in domains of known impedance"""

import pathlib
import re
import subprocess

import numpy as np
import pytest


ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "supply.sp"

# both pins of a domain in series, from spice/package.spice
PACKAGE_R = 1.0
PACKAGE_L = 2e-9

FIGURES = [f"z{domain}_{band}_ohm" for domain in "ad" for band in ("50m", "dither", "ckv", "peak")]


def stand_in(analog, digital):
    """Return a top level whose domains are bare capacitors, with every output tied off, and an idle buffer cell."""
    ports = (["fref"] + [f"c{i}" for i in range(7)] + [f"t{i}" for i in range(63)] + ["f0", "f1", "f2"]
             + [f"code{i}" for i in range(6)] + [f"q{i}" for i in range(112)] + ["ckr"]
             + [f"cv{i}" for i in range(6)] + ["clk_out", "vdda", "vssa", "vddd", "vssd"])
    ties = "\n".join(f"rtie_{port} {port} vssd 1meg" for port in ports[:-4])
    return f"""
.param vdd=1.8
.subckt umaret {' '.join(ports)}
canalog vdda vssa {analog}
rleaka vdda vssa 1meg
cdigital vddd vssd {digital}
rleakd vddd vssd 1meg
rjoin vssa vssd 1meg
{ties}
.ends umaret
.subckt sky130_fd_sc_hd__buf_1 a vgnd vnb vpb vpwr x
rout x vgnd 1meg
.ends
"""


def impedance(frequency, capacitance):
    s = 2j * np.pi * frequency
    return abs(1 / (s * capacitance + 1 / (PACKAGE_R + s * PACKAGE_L) + 1 / 1e6))


def expected(capacitance):
    grid = np.logspace(7, np.log10(3e9), 20001)
    band = lambda low, high: impedance(grid[(grid >= low) & (grid <= high)], capacitance).max()
    return {"50m": impedance(50e6, capacitance), "dither": band(200e6, 250e6),
            "ckv": band(0.8e9, 1.0e9), "peak": band(10e6, 3e9)}


def run_bench(tmp_path, analog, digital, edit=lambda text: text):
    """Run the bench on the stand-in and return its output and figures."""
    deck = tmp_path / "supply_stand_in.sp"
    body = BENCH.read_text().replace(".include spice/umaret.spice", stand_in(analog, digital), 1)
    deck.write_text(edit(body))
    print(f"running the supply bench on a stand-in in {tmp_path}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.stdout, {name: value for name, value in figures.items() if name in FIGURES}


@pytest.mark.parametrize("analog, digital", [(1e-9, 200e-12), (200e-12, 1e-9)])
def test_known_domains_in_both_orders(tmp_path, analog, digital):
    log, figures = run_bench(tmp_path, analog, digital)
    assert sorted(figures) == sorted(FIGURES), log
    for domain, capacitance in (("a", analog), ("d", digital)):
        for band, value in expected(capacitance).items():
            assert figures[f"z{domain}_{band}_ohm"] == pytest.approx(value, rel=0.03), (domain, band)


def test_bands_differ_on_a_known_domain(tmp_path):
    # With 1 nF the resonance sits near 110 MHz, so each band reads its own value.
    log, figures = run_bench(tmp_path, 1e-9, 1e-9)
    values = expected(1e-9)
    assert values["dither"] / values["ckv"] > 3
    assert figures["za_dither_ohm"] / figures["za_ckv_ohm"] == pytest.approx(values["dither"] / values["ckv"], rel=0.05)
    assert figures["za_peak_ohm"] > figures["za_50m_ohm"] > figures["za_dither_ohm"]


def test_sweep_short_of_the_ckv_band_prints_nothing(tmp_path):
    log, figures = run_bench(tmp_path, 1e-9, 200e-12, lambda text: text.replace("10e6 3e9", "10e6 0.5e9"))
    assert figures == {}, log
    assert "supply: a measure failed on vdda" in log


def test_missing_probe_prints_nothing(tmp_path):
    log, figures = run_bench(tmp_path, 1e-9, 200e-12, lambda text: text.replace("iprobed vssd vddd dc 0 ac 0\n", ""))
    assert figures == {}, log
