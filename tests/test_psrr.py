import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402
import psrr  # noqa: E402

# As ngspice's wrnodev writes them
WRITTEN = """* Intermediate Transient Solution
* Circuit: * run at tt, 3.3 v, 27 c
* Recorded at simulation time: 0
.ic v(en) = 1.2
.ic v(xdut.xper.xlsen.inb) = 8.4976e-08
.ic v(xdut.vs) = -0.384501
"""


def test_node_voltages_become_nodesets():
    lines = psrr.nodesets(WRITTEN).splitlines()
    assert lines == [".nodeset v(en) = 1.2", ".nodeset v(xdut.xper.xlsen.inb) = 8.4976e-08",
                     ".nodeset v(xdut.vs) = -0.384501"]


@pytest.mark.parametrize("text", ["", "* only a title\n", WRITTEN + ".ic v(x) = high\n",
                                  WRITTEN + ".ic v(x)\n", WRITTEN + "v(x) = 1\n"])
def test_missing_or_garbled_node_voltages_fail(text):
    with pytest.raises(measure.MeasureError):
        psrr.nodesets(text)
