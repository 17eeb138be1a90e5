#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings of the specified ranges and writes doc/crossings.rst."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "build" / "crossings" / "crossings.toml"
REPORT = ROOT / "doc" / "crossings.rst"

# name, transistors, avdd, temperature, passives, dvdd
CROSSINGS = [
    ("ss_hot_lv", "ss", 3.0, 85, "wcs", 1.08),
    ("ff_cold_hv", "ff", 3.6, -40, "bcs", 1.32),
    ("ff_hot_lv", "ff", 3.0, 85, "bcs", 1.08),
    ("ss_cold_bcs", "ss", 3.0, -40, "bcs", 1.08),
    ("ff_hot_lv_wcs", "ff", 3.0, 85, "wcs", 1.08),
    ("ss_cold_hv_wcs", "ss", 3.6, -40, "wcs", 1.32),
]

# bench, the blocks it shows
BENCHES = [
    ("stability", "OTA and both buffer loops"),
    ("start", "reset switch, hg reset path, OTA settling, power-down"),
    ("startup", "bias start-up"),
    ("trim", "trim array"),
    ("inl128", "integrator linearity"),
    ("first", "first ramp after a search, comparator power-down"),
    ("psrr", "rail rejection, trim switch gates"),
    ("noise", "integrator, buffer and divider noise"),
    ("supply", "rail current"),
    ("cal", "block data, search on the model, macro at the chosen code"),
]

WORKERS = 3

FIGURES = re.compile(r"^(\w+) (\w+): (.+)$")
ROW = re.compile(r"^row \w+, .+ at (\w+)$")
NETLISTS = re.compile(r"^Not a sign-off\. (.+?); runs in ")


class ReportError(Exception):
    pass


def configuration(base):
    """The project's configuration with the crossings added as corners."""
    include = 'include = "signoff/skiramp.limits.toml"'
    if include not in base:
        raise ReportError("the configuration does not include the locked limits")
    text = base.replace(include, include + '\nname = "crossings"', 1)
    for name, process, vdd, temp, passives, vdd_lv in CROSSINGS:
        text += (f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
                 f'res = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"\nparams = {{vdd_lv = {vdd_lv}}}\n')
    return text


def parse_run(bench, corner, text):
    """Figures, row lines and the netlists simulated, from one `signoff sim` printout."""
    figures, rows, netlists = None, [], None
    for line in text.splitlines():
        if NETLISTS.match(line):
            netlists = NETLISTS.match(line).group(1)
        match = FIGURES.match(line)
        if match and match.group(1) == bench and match.group(2) == corner:
            if figures is not None:
                raise ReportError(f"{bench} {corner}: two figure lines")
            figures = {}
            for item in match.group(3).split(", "):
                name, equals, value = item.partition("=")
                if not equals:
                    raise ReportError(f"{bench} {corner}: garbled figure {item!r}")
                figures[name] = float(value)
        elif ROW.match(line):
            rows.append(line)
    if figures is None:
        raise ReportError(f"{bench} {corner}: no figure line")
    if netlists is None:
        raise ReportError(f"{bench} {corner}: the printout does not say which netlists ran")
    return figures, rows, netlists


def run_bench(bench):
    """Every crossing of one bench, one after another, since a bench has one run folder."""
    results = []
    for corner, *_ in CROSSINGS:
        # each worker keeps its own run folder, so that no two runs share one
        out = CONFIG.parent / bench
        command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), bench, "--corner", corner, "--samples", "0",
                   "-j", "1", "--out", str(out.relative_to(ROOT))]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        # A row that this bench cannot measure yet makes the command exit 1 with its figures printed.
        try:
            figures, rows, netlists = parse_run(bench, corner, done.stdout)
            failure = None
        except ReportError as error:
            figures, rows, netlists = {}, [], None
            failure = f"{error}; {done.stdout.strip()[-300:]} {done.stderr.strip()[-300:]}"
        results.append((corner, figures, rows, netlists, failure))
        print(f"{bench} {corner}: {failure or 'done'}", flush=True)
    return bench, results


def table(bench, results):
    names = sorted({name for _, figures, _, _, _ in results for name in figures})
    lines = sorted({f"Netlists: {netlists}." for _, _, _, netlists, _ in results if netlists})
    lines += ["", ".. list-table::", "   :header-rows: 1", "", "   * - Crossing"]
    lines += [f"     - {name}" for name in names]
    for corner, figures, _, _, failure in results:
        lines.append(f"   * - {corner}")
        if failure:
            lines.append(f"     - run failed: {failure}")
            lines += ["     -"] * (len(names) - 1)
            continue
        lines += [f"     - {figures[name]:.4g}" if name in figures else "     -" for name in names]
    rows = [row for _, _, corner_rows, _, _ in results for row in corner_rows]
    if rows:
        lines += ["", "Rows as the sign-off command printed them:", ""]
        lines += [f"- ``{row}``" for row in rows]
    return lines


def report(results):
    lines = [
        "Crossings",
        "=========",
        "",
        ".. Generated by scripts/crossings.py (make crossings); edit the script, not this file.",
        "",
        "Each block's shortest bench was run once, outside CI, at the crossings that the specified",
        "ranges allow, on the netlists that the project's configuration simulates. The command was",
        "``make crossings``, which runs ``signoff sim`` on a copy of signoff/skiramp.toml with these",
        "corners added. Each section names the netlists that the sign-off command said it ran; with",
        "every block's layout key in that configuration, each drawn block ran extracted from its GDS",
        "under build/layout/. Failures are kept as they came. The own rows trim_code0_low and",
        "trim_code63_high hold at tt alone. The cal bench takes the model's parameters from block runs",
        "at each crossing, so its model rows are judged there too.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Transistors",
        "     - avdd",
        "     - Temperature",
        "     - Passives",
        "     - dvdd",
    ]
    for name, process, vdd, temp, passives, vdd_lv in CROSSINGS:
        lines += [f"   * - {name}", f"     - {process}", f"     - {vdd} V", f"     - {temp} C",
                  f"     - {passives}", f"     - {vdd_lv} V"]
    for bench, blocks in BENCHES:
        title = f"{bench} ({blocks})"
        lines += ["", title, "-" * len(title), ""] + table(bench, results[bench])
    return "\n".join(lines) + "\n"


def main():
    CONFIG.parent.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(configuration((ROOT / "signoff" / "skiramp.toml").read_text()))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = dict(pool.map(run_bench, [bench for bench, _ in BENCHES]))
    REPORT.write_text(report(results))
    failed = [(bench, corner) for bench, runs in results.items() for corner, _, _, _, failure in runs if failure]
    print(f"wrote {REPORT.relative_to(ROOT)}; {len(failed)} runs failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
