#!/usr/bin/env python3

import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import cosim

ROOT = Path(__file__).resolve().parents[1]
SOURCES = cosim.RTL_FILES + [ROOT / "model" / "skiramp_model.sv"]
BENCHES = {"logic_bench": ROOT / "benches" / "logic_bench.sv", "logic_reset": ROOT / "benches" / "logic_reset.sv"}
TABLE = ROOT / "tests" / "cases" / "logic_blocks_tt.dat"
RUN_TIMEOUT_S = 240

# Every case that logic_bench reports, once each
CASES = (
    "reset_values", "code_typical", "cal_req", "code_rc_low", "run_at_search_end", "code_rc_high",
    "release_with_ramp_run", "final_upper", "final_tie", "out_of_range", "slow", "stuck_ramp", "chatter",
    "start_code_in_window", "trim_force", "code_before_release", "cal_fail_519", "cal_fail_520",
    "cal_fail_505", "cal_fail_504", "hg_check", "hg_reset_after_check", "hg_gain_off", "hg_off",
    "hg_between_ramps", "hg_during_search", "hg_trim_force", "comparator_off",
)

CASE_LINE = re.compile(r"^PASS (\w+)(?:: (.+))?$|^FAIL (\w+): (.+)$")
SIMULATOR_ERROR = re.compile(r"^(ERROR|FATAL):", re.M)


class LogicError(Exception):
    pass


# LOGS

def figure(text, name):
    """The value of the single line "name = N"."""
    lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise LogicError(f"the log has no {name} line")
    if len(lines) > 1:
        raise LogicError(f"the log has {len(lines)} {name} lines")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise LogicError(f"garbled line {lines[0]!r}")
    return int(match.group(1))


def parse_bench(text, names=CASES):
    """Passed case names and failure reasons by name; the summary must agree with the case lines."""
    passed, failed = [], {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(("PASS", "FAIL")):
            continue
        match = CASE_LINE.match(line)
        if not match:
            raise LogicError(f"garbled case line {line!r}")
        name = match.group(1) or match.group(3)
        if name in passed or name in failed:
            raise LogicError(f"case {name} reported twice")
        if match.group(1):
            passed.append(name)
        else:
            failed[name] = match.group(4)
    cases, failures = figure(text, "cases"), figure(text, "failures")
    reported = len(passed) + len(failed)
    if cases != reported:
        raise LogicError(f"the bench declares {cases} cases and reports {reported}")
    if failures != len(failed):
        raise LogicError(f"the bench counts {failures} failures and reports {len(failed)}")
    missing = [name for name in names if name not in passed and name not in failed]
    unknown = [name for name in passed + list(failed) if name not in names]
    if missing:
        raise LogicError(f"cases not reported: {', '.join(missing)}")
    if unknown:
        raise LogicError(f"unknown cases: {', '.join(unknown)}")
    return passed, failed


def parse_reset(text):
    """Unknown output bits after reset; the test must have looked at some clock edges."""
    if figure(text, "edges") == 0:
        raise LogicError("the reset test saw no clock edge")
    return figure(text, "x_outputs")


# SIMULATION

def run_logged(command, log, cwd, timeout=None):
    """Runs command with its output in log and returns the output; a non-zero exit or a time-out fails."""
    try:
        result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, text=True, errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} ran past {timeout} s")
    except OSError as error:
        raise LogicError(f"cannot run {command[0]}: {error}")
    Path(log).write_text(result.stdout)
    if result.returncode != 0:
        tail = " | ".join(result.stdout.strip().splitlines()[-3:])
        raise LogicError(f"{command[0]} exited with {result.returncode} (see {log}): {tail}")
    return result.stdout


def compile_bench(top, bench, folder):
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image)] + [str(path) for path in SOURCES + [bench]]
    run_logged(command, folder / f"{top}_build.log", cwd=folder)
    if not image.is_file():
        raise LogicError(f"iverilog wrote no {image}")
    return image


def simulate(top, image, folder):
    log = folder / f"{top}.log"
    text = run_logged(["vvp", "-n", str(image), f"+table={TABLE}"], log, cwd=folder, timeout=RUN_TIMEOUT_S)
    if SIMULATOR_ERROR.search(text):
        raise LogicError(f"{top} printed an error (see {log})")
    return text


def main():
    folder = cosim.run_folder(ROOT / "build" / "logic")
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        logs = {top: simulate(top, compile_bench(top, bench, folder), folder) for top, bench in BENCHES.items()}
        passed, failed = parse_bench(logs["logic_bench"])
        x_outputs = parse_reset(logs["logic_reset"])
    except LogicError as error:
        sys.exit(f"logic: {error}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    (folder / "time.log").write_text(f"wall {time.monotonic() - started:.1f} s, cpu {cpu:.1f} s\n")
    for name, reason in failed.items():
        print(f"logic: {name} failed: {reason}", file=sys.stderr)
    print(f"failures = {len(failed)}")
    print(f"x_outputs = {x_outputs}")
    print(f"cases = {len(passed) + len(failed)}")


if __name__ == "__main__":
    main()
