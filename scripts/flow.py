#!/usr/bin/env python3

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import cosim

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
WORK_HOME = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
STDCELL_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
PLATFORM = "ihp-sg13g2"
DESIGN = "skiramp_ctrl"
CORES = 4   # the flow runs last in the sign-off, when the other benches have freed their cores
STA_TIMEOUT_S = 600

CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# NETLIST CELLS
GATE_CELL = "sg13g2_lgcp_1"
FLOP = re.compile(r"sg13g2_s?df\w*")
BUFFER = re.compile(r"sg13g2_(buf|inv)_\d+")
BUFFER_OUTPUTS = ("X", "Y")


class FlowError(Exception):
    pass


def stage_folder(kind):
    return WORK_HOME / kind / PLATFORM / DESIGN / "base"


def run_logged(command, log, cwd, env=None, timeout=None):
    """Runs command with its output in log. A non-zero exit or a time-out fails."""
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran past {timeout} s (see {log})")
    if result.returncode != 0:
        tail = " | ".join(Path(log).read_text(errors="replace").strip().splitlines()[-3:])
        raise FlowError(f"{command[0]} exited with {result.returncode} (see {log}): {tail}")


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


# FLOW

def run_flow(logs):
    if not (FLOW_HOME / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile under {FLOW_HOME}")
    # A stale stage would be taken as done, so every run starts from synthesis.
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(stage_folder(kind), ignore_errors=True)
    WORK_HOME.mkdir(parents=True, exist_ok=True)
    command = ["make", f"--file={FLOW_HOME / 'Makefile'}", f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={WORK_HOME}", f"FLOW_HOME={FLOW_HOME}", f"NUM_CORES={CORES}", "finish"]
    run_logged(command, logs / "flow.log", cwd=WORK_HOME)


def corner_slack(logs, corner):
    results = stage_folder("results")
    report = logs / f"slack_{corner}.rpt"
    report.unlink(missing_ok=True)
    env = dict(os.environ,
               FLOW_ODB=str(results / "6_final.odb"),
               FLOW_SPEF=str(results / "6_final.spef"),
               FLOW_LIB=str(STDCELL_LIB / CORNER_LIBS[corner]),
               FLOW_SDC=str(FLOW_DIR / "constraint.sdc"),
               FLOW_CORNER=corner,
               FLOW_REPORT=str(report))
    for name in ("FLOW_ODB", "FLOW_SPEF", "FLOW_LIB"):
        if not Path(env[name]).is_file():
            raise FlowError(f"missing {env[name]}")
    log = logs / f"slack_{corner}.log"
    run_logged(["openroad", "-exit", "-no_init", "-threads", str(CORES), str(FLOW_DIR / "corner_slack.tcl")],
               log, cwd=logs, env=env, timeout=STA_TIMEOUT_S)
    check_setup_clean(read_report(log))
    return parse_slack(read_report(report), corner)


# REPORTS

def route_violations(text):
    """Violations left by the last pass of the detailed router."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?", text)
    if not counts:
        raise FlowError("the route log gives no violation count")
    return int(counts[-1])


def check_setup_clean(text):
    """The lines that check_setup printed between its marker and the first path report must be none."""
    match = re.search(r"^== check_setup\n(.*?)^== setup$", text, re.S | re.M)
    if not match:
        raise FlowError("the timing log has no check_setup section")
    findings = [line for line in match.group(1).splitlines() if line.strip()]
    if findings:
        raise FlowError(f"check_setup is not clean: {' | '.join(findings[:4])}")


def parse_slack(text, corner):
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise FlowError(f"slack report, line {number}: {line!r}")
        name, value = words
        if name in figures:
            raise FlowError(f"slack report gives {name} twice")
        figures[name] = value
    if figures.get("corner") != corner:
        raise FlowError(f"slack report is for corner {figures.get('corner')}, not {corner}")
    slacks = {}
    for check in ("setup", "hold"):
        name = f"{check}_slack_ns"
        if name not in figures:
            raise FlowError(f"slack report for {corner} has no {name}")
        try:
            value = float(figures[name])
        except ValueError:
            raise FlowError(f"slack report for {corner}: {name} is {figures[name]!r}")
        # OpenSTA gives a slack of about 1e30 where no path is constrained.
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"no constrained {check} path at {corner} ({value:g})")
        slacks[check] = value
    unknown = set(figures) - {"corner", "setup_slack_ns", "hold_slack_ns"}
    if unknown:
        raise FlowError(f"slack report has unknown entries {sorted(unknown)}")
    return slacks


# NETLIST

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", re.S)
CONNECTION = re.compile(rf"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
DECLARATION = re.compile(r"(module|input|output|inout|wire|assign|supply0|supply1)\b")


def parse_netlist(text):
    """Instances of a flat structural netlist as (cell, name, {pin: net})."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    if not re.search(r"\bmodule\b", text) or not re.search(r"\bendmodule\b", text):
        raise FlowError("the netlist has no complete module")
    instances = []
    for statement in text.split(";"):
        statement = re.sub(r"^(\s*endmodule\b)+", "", statement).strip()
        if not statement or DECLARATION.match(statement):
            continue
        match = INSTANCE.fullmatch(statement)
        if not match:
            raise FlowError(f"unread netlist statement: {statement[:80]!r}")
        cell, name, body = match.groups()
        pins = {}
        for pin, net in CONNECTION.findall(body):
            pins[pin] = net.strip()
        if not pins and body.strip():
            raise FlowError(f"unread connections of {name}: {body[:80]!r}")
        instances.append((cell, name.strip(), pins))
    if not instances:
        raise FlowError("the netlist has no instances")
    return instances


def gating_figures(instances):
    """The gating cells, and the flops whose clock comes from a gating cell through buffers and inverters."""
    pins_of = {name: pins for _, name, pins in instances}
    loads = {}
    for cell, name, pins in instances:
        for pin, net in pins.items():
            if net:
                loads.setdefault(net, []).append((cell, name, pin))
    gates = [name for cell, name, _ in instances if cell == GATE_CELL]
    flops = set()
    for gate in gates:
        if not pins_of[gate].get("GCLK"):
            raise FlowError(f"gating cell {gate} drives no net")
        pending = [pins_of[gate]["GCLK"]]
        seen = set()
        while pending:
            net = pending.pop()
            if net in seen:
                continue
            seen.add(net)
            for cell, load, pin in loads.get(net, []):
                if FLOP.fullmatch(cell) and pin == "CLK":
                    flops.add(load)
                elif BUFFER.fullmatch(cell) and pin == "A":
                    pending.extend(net for pin, net in pins_of[load].items() if pin in BUFFER_OUTPUTS)
    return len(gates), len(flops)


# BENCH

def main():
    logs = cosim.run_folder(WORK_HOME / "bench")
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        run_flow(logs)
        violations = route_violations(read_report(stage_folder("logs") / "5_2_route.log"))
        gates, gated = gating_figures(parse_netlist(read_report(stage_folder("results") / "6_final.v")))
        if gates == 0 or gated == 0:
            raise FlowError(f"the routed netlist has {gates} {GATE_CELL} and {gated} flops behind one")
        slacks = {corner: corner_slack(logs, corner) for corner in CORNER_LIBS}
    except FlowError as error:
        sys.exit(f"flow: {error}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    (logs / "time.log").write_text(f"wall {time.monotonic() - started:.1f} s, cpu {cpu:.1f} s\n")
    figures = {"route_violations": violations}
    for corner, values in slacks.items():
        figures[f"setup_slack_{corner}_ns"] = values["setup"]
        figures[f"hold_slack_{corner}_ns"] = values["hold"]
    figures.update({"gating_cells": gates, "gated_flops": gated, "cpu_s": cpu})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
