import os
import shutil
import subprocess
import sys
import warnings
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic  # noqa: E402

# Cases that fail and cannot be fixed yet; each is reported, not failed
KNOWN_MISSES: set[str] = set()

NAMES = ("reset_values", "slow")


def bench_log(*lines):
    return "\n".join(lines) + "\n"


# BENCH LOG

def test_bench_known_answer():
    text = bench_log("PASS reset_values", "FAIL slow: kept code 1, expected 0", "cases = 2", "failures = 1",
                     "logic_bench.sv:700: $finish called at 100 (1ps)")
    passed, failed = logic.parse_bench(text, NAMES)
    assert passed == ["reset_values"]
    assert failed == {"slow": "kept code 1, expected 0"}


def test_bench_pass_with_note():
    text = bench_log("PASS reset_values", "PASS slow: code 0, count 1023, cal_fail 1", "cases = 2", "failures = 0")
    passed, failed = logic.parse_bench(text, NAMES)
    assert passed == ["reset_values", "slow"] and failed == {}


@pytest.mark.parametrize("lines", [
    ("PASS reset_values", "PASS slow", "cases = 2"),
    ("PASS reset_values", "PASS slow", "failures = 0"),
    ("PASS reset_values", "PASS slow", "cases = 2", "failures = 0", "failures = 0"),
    ("PASS reset_values", "PASS slow", "cases = 2", "cases = 2", "failures = 0"),
    ("PASS reset_values", "PASS slow", "cases = 2", "failures = none"),
    ("PASS reset_values", "PASS slow", "cases = 2", "failures = -1"),
    ("PASS reset_values", "PASS slow", "cases=2 failures=0"),
    ("PASS reset_values", "PASS slow", "cases = 3", "failures = 0"),
    ("PASS reset_values", "FAIL slow: kept code 1", "cases = 2", "failures = 0"),
    ("PASS reset_values", "FAIL slow", "cases = 2", "failures = 1"),
    ("PASS reset_values", "PASS reset_values", "cases = 2", "failures = 0"),
    ("PASS reset_values", "cases = 1", "failures = 0"),
    ("PASS reset_values", "PASS slow", "PASS chatter", "cases = 3", "failures = 0"),
    ("PASS reset values", "PASS slow", "cases = 2", "failures = 0"),
    ("",),
])
def test_bench_refuses_a_broken_log(lines):
    with pytest.raises(logic.LogicError):
        logic.parse_bench(bench_log(*lines), NAMES)


# RESET LOG

def test_reset_known_answer():
    assert logic.parse_reset("edges = 13281\nx_outputs = 3\n") == 3


@pytest.mark.parametrize("text", [
    "edges = 13281\n",
    "x_outputs = 0\n",
    "edges = 0\nx_outputs = 0\n",
    "edges = 13281\nx_outputs = 0\nx_outputs = 0\n",
    "edges = 13281\nx_outputs = 0.5\n",
    "edges = 13281\nx_outputs =\n",
    "",
])
def test_reset_refuses_a_broken_log(text):
    with pytest.raises(logic.LogicError):
        logic.parse_reset(text)


# TOOLS

def test_compile_error_raises(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog not found")
    broken = tmp_path / "broken.sv"
    broken.write_text("module logic_bench;\n  initial begin\nendmodule\n")
    with pytest.raises(logic.LogicError):
        logic.compile_bench("logic_bench", broken, tmp_path)


def test_simulator_exit_raises(tmp_path):
    if shutil.which("vvp") is None:
        pytest.fail("vvp not found")
    with pytest.raises(logic.LogicError):
        logic.simulate("logic_bench", tmp_path / "missing.vvp", tmp_path)


# BENCH

def test_logic_bench(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp not found")
    run = subprocess.run([sys.executable, str(logic.ROOT / "scripts" / "logic.py")], cwd=logic.ROOT,
                         env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, f"logic.py failed:\n{run.stdout}{run.stderr}"
    figures = {name: logic.figure(run.stdout, name) for name in ("failures", "x_outputs", "cases")}
    passed, failed = logic.parse_bench((tmp_path / "logic_bench.log").read_text())

    assert figures["cases"] == len(logic.CASES)
    assert figures["failures"] == len(failed)
    assert figures["x_outputs"] == 0, f"{figures['x_outputs']} unknown output bits after reset"
    for name in sorted(set(failed) & KNOWN_MISSES):
        warnings.warn(f"known miss {name}: {failed[name]}")
    for name in sorted(KNOWN_MISSES - set(failed)):
        warnings.warn(f"known miss {name} now passes")
    unexpected = {name: why for name, why in failed.items() if name not in KNOWN_MISSES}
    assert not unexpected, "\n".join(f"{name}: {why}" for name, why in unexpected.items())
