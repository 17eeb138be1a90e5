import re
import shutil
import subprocess
import warnings
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "skiramp_clock_gate.sv", ROOT / "rtl" / "skiramp_ctrl.sv"]
BENCH = ROOT / "tests" / "ctrl" / "tb_skiramp_ctrl.sv"

# Cases that fail and cannot be fixed yet; each is reported, not failed
KNOWN_MISSES: set[str] = set()

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")
CASE = re.compile(r"^(PASS) (\w+)$|^(FAIL) (\w+): (.+)$")
UNKNOWN = re.compile(r"^x_outputs (\d+)$")


def parse_log(text):
    """Return (passed names, failed reasons by name, unknown output bits) from the bench log."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    summaries = [i for i, line in enumerate(lines) if SUMMARY.match(line)]
    if len(summaries) != 1:
        raise ValueError(f"expected one summary line, found {len(summaries)}")
    passed, failed, unknown = [], {}, None
    for line in lines[:summaries[0]]:
        if line.startswith(("PASS", "FAIL")):
            match = CASE.match(line)
            if not match:
                raise ValueError(f"garbled case line: {line!r}")
            if match.group(1):
                passed.append(match.group(2))
            else:
                failed[match.group(4)] = match.group(5)
        elif UNKNOWN.match(line):
            unknown = int(UNKNOWN.match(line).group(1))
    if unknown is None:
        raise ValueError("no x_outputs line")
    count_pass, count_fail = map(int, SUMMARY.match(lines[summaries[0]]).groups())
    if (count_pass, count_fail) != (len(passed), len(failed)):
        raise ValueError(f"summary says {count_pass} passed, {count_fail} failed, "
                         f"the log has {len(passed)} and {len(failed)}")
    if not passed and not failed:
        raise ValueError("no cases ran")
    return passed, failed, unknown


# PARSER

def test_parse_counts_cases():
    log = "PASS reset\nFAIL slow: code 51, expected 0\nx_outputs 0\n1 passed, 1 failed\n"
    passed, failed, unknown = parse_log(log)
    assert passed == ["reset"]
    assert failed == {"slow": "code 51, expected 0"}
    assert unknown == 0


@pytest.mark.parametrize("log", [
    "",
    "PASS reset\nx_outputs 0\n",
    "PASS reset\nx_outputs 0\n2 passed, 0 failed\n",
    "PASS reset\nFAIL slow\nx_outputs 0\n1 passed, 1 failed\n",
    "PASS reset\n1 passed, 0 failed\n",
    "PASS reset\nx_outputs 0\n1 passed, 0 failed\n1 passed, 0 failed\n",
])
def test_parse_rejects_broken_logs(log):
    with pytest.raises(ValueError):
        parse_log(log)


# BENCH

def test_ctrl_bench(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp not found")
    image = tmp_path / "tb_skiramp_ctrl.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in RTL] + [str(BENCH)],
                           capture_output=True, text=True)
    assert build.returncode == 0, f"compilation failed:\n{build.stdout}{build.stderr}"

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=25)
    assert run.returncode == 0, f"vvp failed:\n{run.stdout}{run.stderr}"
    passed, failed, unknown = parse_log(run.stdout)

    assert unknown == 0, f"{unknown} unknown output bits after reset"
    assert "reset" in passed, f"reset case failed: {failed.get('reset')}"
    for name in sorted(set(failed) & KNOWN_MISSES):
        warnings.warn(f"known miss {name}: {failed[name]}")
    for name in sorted(KNOWN_MISSES - set(failed)):
        warnings.warn(f"known miss {name} now passes")
    unexpected = {name: why for name, why in failed.items() if name not in KNOWN_MISSES}
    assert not unexpected, "\n".join(f"{name}: {why}" for name, why in unexpected.items())
