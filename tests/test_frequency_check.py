"""Frequency check tests"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import frequency_check  # noqa: E402

LOG = """* characterisation at typical: tt, 1.8 V, 27 C, N = 20, maximum step 10.00 ps
top_frequency_ghz = 0.99738
* f_mid 1.000000 GHz from the top level with FREF at 229 MHz and ideal control drive, 1.000030 GHz under the loop's conditions, +30.0 ppm apart
f_mid_ghz = {loop}
f_mid_fast_reference_ghz = {fast}
f_mid_offset_ppm = {offset}
k_coarse_loop_mhz = 11.3
characterisation_cpu_s = 2400
"""


def text(loop="1.00003", fast="1", offset="30"):
    return LOG.format(loop=loop, fast=fast, offset=offset)


def test_a_known_offset_is_read_and_judged_both_ways():
    offset, met = frequency_check.judge(frequency_check.figures(text()))
    assert offset == pytest.approx(30.0, abs=1e-6) and met
    offset, met = frequency_check.judge(frequency_check.figures(text("0.99994", "1", "-60")))
    print(f"loop 60 ppm slow: {offset:+.1f} ppm, met {met}")
    assert offset == pytest.approx(-60.0, abs=1e-6) and not met
    assert not frequency_check.judge(frequency_check.figures(text("1.00006", "1", "60")))[1]


@pytest.mark.parametrize("log, message", [
    (text().replace("f_mid_ghz = 1.00003\n", ""), "no f_mid_ghz"),
    (text(fast="1.0x"), "not a number"),
    (text() + "f_mid_ghz = 1.0\n", "twice"),
])
def test_a_missing_or_garbled_figure_fails(log, message):
    with pytest.raises(ValueError, match=message):
        frequency_check.judge(frequency_check.figures(log))


def test_an_offset_that_disagrees_with_its_frequencies_fails():
    with pytest.raises(ValueError, match="not the frequencies'"):
        frequency_check.judge(frequency_check.figures(text(offset="-30")))
