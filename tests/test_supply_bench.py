"""Supply bench tests on stand-in blocks around a decap of known capacitance"""

import pathlib
import re
import subprocess

import numpy as np
import pytest


ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = {"a": ROOT / "benches" / "supply.sp", "d": ROOT / "benches" / "supply_digital.sp"}
PROBES = {"a": "iprobea vssa vdda dc 0 ac 1\n", "d": "iprobed vssd vddd dc 0 ac 1\n"}

# both pins of a domain in series, from spice/package.spice
PACKAGE_R = 1.0
PACKAGE_L = 2e-9

BANDS = ("50m", "dither", "ckv", "peak")


def instances(text):
    """Return (cell, port count) for every subcircuit instance in a deck."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            found[words[-1]] = len(words) - 2
    return found


def stand_in(text, capacitance):
    """Return stand-in cells: every block ties its ports to its last port through 1 MOhm, and the decap is a bare capacitor."""
    lines = [".param vdd=1.8"]
    for cell, count in instances(text).items():
        if cell == "package":
            continue
        ports = [f"p{index}" for index in range(count)]
        lines.append(f".subckt {cell} {' '.join(ports)}")
        lines += [f"rtie{index} {port} {ports[-1]} 1meg" for index, port in enumerate(ports[:-1])]
        if cell == "decap":
            lines.append(f"cdecap p0 p1 {capacitance}")
        lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def impedance(frequency, capacitance):
    s = 2j * np.pi * frequency
    return abs(1 / (s * capacitance + 1 / (PACKAGE_R + s * PACKAGE_L)))


def expected(capacitance):
    grid = np.logspace(7, np.log10(3e9), 20001)
    band = lambda low, high: impedance(grid[(grid >= low) & (grid <= high)], capacitance).max()
    return {"50m": impedance(50e6, capacitance), "dither": band(200e6, 250e6),
            "ckv": band(0.8e9, 1.0e9), "peak": band(10e6, 3e9)}


def run_bench(tmp_path, domain, capacitance, edit=lambda text: text):
    """Run one domain's deck on the stand-ins and return its output and figures."""
    text = DECKS[domain].read_text()
    body = text.replace(".include spice/package.spice\n",
                        ".include spice/package.spice\n" + stand_in(text, capacitance), 1)
    deck = tmp_path / f"supply_{domain}_stand_in.sp"
    deck.write_text(edit(body))
    print(f"running {DECKS[domain].name} on stand-ins in {tmp_path}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    figures = {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(z[ad]_\w+_ohm) = (\S+)$", done.stdout)}
    return done.stdout, figures


@pytest.mark.parametrize("analog, digital", [(1e-9, 200e-12), (200e-12, 1e-9)])
def test_known_domains_in_both_orders(tmp_path, analog, digital):
    # With 1 nF the dither band falls from its low edge, with 200 pF it rises to its high edge.
    for domain, capacitance in (("a", analog), ("d", digital)):
        log, figures = run_bench(tmp_path, domain, capacitance)
        assert sorted(figures) == sorted(f"z{domain}_{band}_ohm" for band in BANDS), log
        for band, value in expected(capacitance).items():
            assert figures[f"z{domain}_{band}_ohm"] == pytest.approx(value, rel=0.03), (domain, band)


def test_bands_differ_on_a_known_domain(tmp_path):
    log, figures = run_bench(tmp_path, "a", 1e-9)
    values = expected(1e-9)
    assert values["dither"] / values["ckv"] > 3
    assert figures["za_dither_ohm"] / figures["za_ckv_ohm"] == pytest.approx(values["dither"] / values["ckv"], rel=0.05)
    assert figures["za_peak_ohm"] > figures["za_50m_ohm"] > figures["za_dither_ohm"]


@pytest.mark.parametrize("domain", ["a", "d"])
def test_sweep_short_of_the_ckv_band_prints_nothing(tmp_path, domain):
    log, figures = run_bench(tmp_path, domain, 1e-9, lambda text: text.replace("10e6 3e9", "10e6 0.5e9"))
    assert figures == {}, log
    assert f"supply: a measure failed on vdd{domain}" in log


@pytest.mark.parametrize("domain", ["a", "d"])
def test_missing_probe_prints_nothing(tmp_path, domain):
    log, figures = run_bench(tmp_path, domain, 1e-9, lambda text: text.replace(PROBES[domain], ""))
    assert figures == {}, log
