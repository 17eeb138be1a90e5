import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402

PRINTOUT = """stability ss_hot_lv: ota_pm_deg=89.539, ota_ugf_mhz=12.5
row pm_ota, met on the schematic: 89.539 deg (at least 55) at ss_hot_lv
Not a sign-off. Schematic of lshift, bias; runs in build/signoff/crossings.sim.stability/spec
"""


def test_parse_known_printout():
    figures, rows, netlists = crossings.parse_run("stability", "ss_hot_lv", PRINTOUT)
    assert figures == {"ota_pm_deg": 89.539, "ota_ugf_mhz": 12.5}
    assert netlists == "Schematic of lshift, bias"
    assert rows == ["row pm_ota, met on the schematic: 89.539 deg (at least 55) at ss_hot_lv"]


def test_parse_takes_only_its_own_bench_and_corner():
    with pytest.raises(crossings.ReportError):
        crossings.parse_run("stability", "ff_cold_hv", PRINTOUT)
    with pytest.raises(crossings.ReportError):
        crossings.parse_run("start", "ss_hot_lv", PRINTOUT)


@pytest.mark.parametrize("printout", [
    "stability ss_hot_lv: ota_pm_deg 89.5\n",
    "stability ss_hot_lv: ota_pm_deg=fast\n",
    "stability ss_hot_lv: a=1\nstability ss_hot_lv: a=2\n",
    "stability ss_hot_lv: a=1\n",
    "",
])
def test_parse_refuses_garbled_printout(printout):
    with pytest.raises((crossings.ReportError, ValueError)):
        crossings.parse_run("stability", "ss_hot_lv", printout)


def test_configuration_adds_every_crossing():
    text = crossings.configuration('include = "signoff/skiramp.limits.toml"\n[library]\n')
    assert text.count("[[corner]]") == len(crossings.CROSSINGS)
    assert 'name = "crossings"' in text
    assert 'name = "ff_cold_hv"\nprocess = "ff"\nvdd = 3.6\ntemp = -40\nres = "bcs"' in text


def test_configuration_needs_the_locked_limits():
    with pytest.raises(crossings.ReportError):
        crossings.configuration("[library]\n")
