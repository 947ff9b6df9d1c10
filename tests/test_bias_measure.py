# ============================================================================
# test_bias_measure.py  known answers for the bias bench figures
# ============================================================================
"""Known-answer tests of the start_us, ibias_ua and ipd_na figures of benches/bias.sp."""

import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RELEASE = 2.0005e-6

CURRENTS = {
    "rise_100ns": (f"10u*(1-exp(-(time-{RELEASE})/100n))", 0.1 * math.log(50)),
    "rise_200ns": (f"10u*(1-exp(-(time-{RELEASE})/200n))", 0.2 * math.log(50)),
    "fall_100ns": (f"10u*(1+exp(-(time-{RELEASE})/100n))", 0.1 * math.log(50)),
    "ringing":    (f"10u*(1+0.5*exp(-(time-{RELEASE})/200n)*cos(2*pi*5e6*(time-{RELEASE})))", 0.6163),
    "unsettled":  (f"10u*(1-exp(-(time-{RELEASE})/2u))", 4.0),
    "dead":       ("1u", 4.0),
}


def synthetic_deck(current):
    """The bench with the bias and its mirrors replaced by a known mirror current and a 1 GOhm bias."""
    bench = (ROOT / "benches" / "bias.sp").read_text()
    head, rest = bench.split("* ---------------------------------------------------------------- bias under test", 1)
    _, tail = rest.split("* ---------------------------------------------------------------- analysis", 1)
    return head + f"""* ---------------------------------------------------------------- known current
.subckt bias VDDA VSS pd nbias
rleak VDDA VSS 1e9
.ends bias
xdut   vdda   0      pd     nbias  bias
rnbias nbias  0      1k
bknown vhalf  0      i = time > {RELEASE} ? {current} : 0
* ---------------------------------------------------------------- analysis""" + tail


@pytest.mark.parametrize("case", sorted(CURRENTS))
def test_start_us(case, tmp_path):
    current, expected = CURRENTS[case]
    (tmp_path / "bias.sp").write_text(synthetic_deck(current))
    config = tmp_path / "known.toml"
    config.write_text(f'include = "signoff/ntcsar.limits.toml"\n[[bench]]\nname = "bias"\ndeck = "{tmp_path / "bias.sp"}"\n')
    run = subprocess.run(["signoff", "sim", str(config), "bias", "--corner", "tt", "-j", "1", "--out", str(tmp_path / "out")],
                         cwd=ROOT, capture_output=True, text=True)
    figures = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", run.stdout))
    assert float(figures["start_us"]) == pytest.approx(expected, abs=0.002)
    assert float(figures["ipd_na"]) == pytest.approx(1.8, rel=1e-3)
    if case != "dead":
        assert float(figures["ibias_ua"]) > 8
