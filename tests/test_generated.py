import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_refdac  # noqa: E402
import gen_trimres  # noqa: E402


@pytest.mark.parametrize("module, cell", [(gen_refdac, "refdac"), (gen_trimres, "trimres")])
def test_committed_netlist_is_the_generated_one(module, cell):
    assert (ROOT / "analog" / f"{cell}.sp").read_text() == module.netlist()


def test_trim_groups_in_order_from_vlo():
    lines = gen_trimres.netlist().splitlines()
    bypass = [line.split()[:4] for line in lines if line.startswith("Xbypass")]
    # 32 unit switches across the LSB group, one across the MSB group, each gated by its own bit
    assert sum(1 for fields in bypass if fields[0].startswith("Xbypass0_")) == 32
    assert sum(1 for fields in bypass if fields[0].startswith("Xbypass5_")) == 1
    assert all(fields[2] == f"t{fields[0][7]}b" for fields in bypass)
    assert ["Xbypass0_1", "group0", "t0b", "vlo"] in bypass


def test_devices_carry_junction_areas():
    for line in gen_refdac.netlist().splitlines() + gen_trimres.netlist().splitlines():
        if "sg13_hv_nmos" in line:
            assert all(f" {key}=" in line for key in ("ad", "as", "pd", "ps")), line
