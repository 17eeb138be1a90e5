"""The whole macro on transistors with the calibration RTL in ngspice d_cosim (Icarus)."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parents[1]
RTL_FILES = [ROOT / "rtl" / "skiramp_clock_gate.sv", ROOT / "rtl" / "skiramp_ctrl.sv"]
LOGIC_HIGH = 0.6   # threshold of the bridges into the logic, half of 1.2 V
POWER_UP_S = 0.5e-6   # rst_n rises in the whole deck, which also powers the analog up

# RTL ports after clk in declaration order, each bus MSB first
INPUTS = ["rst_n", "ramp_run", "sc3", "sc2", "sc1", "sc0", "cal_req", "trim_force",
          "ti5", "ti4", "ti3", "ti2", "ti1", "ti0", "hg_en", "cmp_d"]
OUTPUTS = (["busy", "done", "fail", "tc5", "tc4", "tc3", "tc2", "tc1", "tc0", "ss3", "ss2", "ss1", "ss0",
            "irst", "wsel", "cen"] + [f"cnt{bit}" for bit in range(9, -1, -1)]
           + ["hgon", "whg", "csel"] + [f"cnthg{bit}" for bit in range(9, -1, -1)] + ["failhg"])

# The logic's inputs and outputs that the whole deck saves; its other inputs are constant sources
LOGIC_NODES = ["v(rst_n_a)", "v(cmp)"] + [f"v({name}_a)" for name in OUTPUTS]

# A rejected analog step can fall behind the Icarus time; the shim reports it as "time reversal (A->B)"
# and keeps its state. Such a reversal is harmless only if no logic input or output changed in (B, A].
TIME_REVERSAL = "time reversal"
REVERSAL = re.compile(r"time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\)")
CLOCK_EDGE_S = 25e-9   # the 20 MHz clock changes every 25 ns, from time 0
CLOCK_DELAY_S = 1e-12  # and reaches the logic 1 ps later (the oscillator's rise and fall delay)


class SimulationError(Exception):
    pass


def run_folder(default=ROOT / "build" / "cosim"):
    """The sign-off's run folder, or default when the script runs by itself."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or default)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def corner_file(variable):
    value = os.environ.get(variable)
    if not value or not Path(value).is_file():
        raise SimulationError(f"{variable} does not name a file")
    return value


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (osdi / model).is_file():
            raise SimulationError(f"missing {osdi / model}")
        lines.append(f"osdi {osdi / model}")
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def write_setup(folder):
    """The run folder's .spiceinit, and setup.inc, which includes the sign-off's corner and netlist for the
    benches' decks that read it."""
    write_spiceinit(folder)
    (folder / "setup.inc").write_text(f".include {corner_file('SIGNOFF_HEADER')}\n"
                                      f".include {corner_file('SIGNOFF_NETLIST')}\n")


def compile_rtl(folder):
    target = folder / "skiramp_ctrl.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target)] + [str(path) for path in RTL_FILES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed: {result.stderr.strip()}")
    return target


def run_ngspice(folder, deck_name, deck_text):
    """Runs one deck written into folder; any ngspice error fails."""
    (folder / deck_name).write_text(deck_text)
    return _run(folder, folder / deck_name)


def bench_deck(deck_name):
    deck = ROOT / "benches" / deck_name
    if not deck.is_file():
        raise SimulationError(f"no deck {deck}")
    return deck


def run_ngspice_deck(folder, deck_name):
    """Runs a deck of benches/ in folder, which holds the files that the deck includes by name."""
    return _run(folder, bench_deck(deck_name))


def run_ngspice_decks(folder, deck_names):
    """Runs decks of benches/ side by side in folder, one ngspice process each; returns their CPU time."""
    decks = [bench_deck(name) for name in deck_names]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    processes = []
    for deck in decks:
        log = open(folder / (deck.stem + ".log"), "w")
        processes.append((deck, log, subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                                                      stderr=subprocess.STDOUT, text=True)))
    codes = []
    for deck, log, process in processes:
        codes.append(process.wait())
        log.close()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    for (deck, _, _), code in zip(processes, codes):
        check_log(folder / (deck.stem + ".log"), deck.name, code)
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def check_log(log, deck_name, returncode):
    """Fails on a non-zero exit or on an error line in an ngspice log."""
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if (line.lower().startswith(("error", "fatal")) and TIME_REVERSAL not in line)
              or "simulation interrupted" in line.lower() or "timestep too small" in line.lower()]
    if returncode != 0 or failed:
        raise SimulationError(f"ngspice failed on {deck_name} (see {log}): {' | '.join(failed[:3])}")
    return text


def _run(folder, deck):
    """CPU time and log text of one ngspice run."""
    deck_name = deck.name
    log = folder / (deck.stem + ".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(result.stdout + result.stderr)
    text = check_log(log, deck_name, result.returncode)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return cpu, text


def reversals(text):
    """Each time reversal of the log as (Icarus time, time the analog step went back to)."""
    found = []
    for line in text.splitlines():
        if TIME_REVERSAL not in line:
            continue
        match = REVERSAL.search(line)
        if not match:
            raise measure.MeasureError(f"unreadable time reversal: {line.strip()!r}")
        ahead, back = float(match.group(1)), float(match.group(2))
        if not back < ahead:
            raise measure.MeasureError(f"time reversal that does not go back: {line.strip()!r}")
        found.append((ahead, back))
    return found


def logic_change_inside(table, names, ahead, back, edge=CLOCK_EDGE_S, delay=CLOCK_DELAY_S):
    """The first logic signal that changes in (back, ahead]: the clock, whose edges start every edge
    seconds from 0 and take delay, or one of the bridged nodes names, read at the threshold from the
    saved points and at both ends. None if none changes."""
    first_edge = np.floor((back - delay) / edge + 1e-9) + 1
    if first_edge * edge <= ahead * (1 + 1e-12):
        return "clk"
    time = measure.column(table, "time")
    if back < time[0] or ahead > time[-1]:
        raise measure.MeasureError(f"time reversal {ahead:.10g}->{back:.10g} lies outside the saved data")
    inside = (time > back) & (time <= ahead)
    for name in names:
        value = measure.column(table, name)
        levels = np.concatenate(([np.interp(back, time, value)], value[inside], [np.interp(ahead, time, value)]))
        high = levels > LOGIC_HIGH
        if high.any() and not high.all():
            return name
    return None


def check_reversals(text, table, names):
    """The count of the log's time reversals; fails if a logic input or output changed inside one."""
    found = reversals(text)
    for ahead, back in found:
        changed = logic_change_inside(table, names, ahead, back)
        if changed:
            raise measure.MeasureError(f"{changed} changed inside the time reversal {ahead:.10g}->{back:.10g}")
    return len(found)


def level(value, high):
    return f"{high}" if value else "0"


def whole_deck(stop_s, start_code=8, trim_force=False, trim_in=0, hg_en=True, vvp="skiramp_ctrl.vvp"):
    """Release at 0.5 us with ramp_run already high: the search (or forced load) runs, then the ramp."""
    static = {"ramp_run": 1, "cal_req": 0, "trim_force": int(trim_force), "hg_en": int(hg_en)}
    static.update({f"sc{bit}": (start_code >> bit) & 1 for bit in range(4)})
    static.update({f"ti{bit}": (trim_in >> bit) & 1 for bit in range(6)})
    sources = "\n".join(f"V{name} {name}_a 0 {level(value, '{vdd_lv}')}" for name, value in static.items())
    bridged_in = " ".join(f"{name}_a" for name in INPUTS[:-1]) + " cmp"
    return f"""skiramp whole macro with the calibration logic
.include {corner_file('SIGNOFF_HEADER')}
.include {corner_file('SIGNOFF_NETLIST')}
.include {ROOT}/analog/integrator.sp
.include {ROOT}/analog/periphery.sp
.include {ROOT}/analog/skiramp.sp
.include {ROOT}/benches/supplies.inc
.include {ROOT}/benches/routes.inc

Xdut avdd 0 dvdd 0 vref ramp_out ramp_hg rst_n_a hgon_a ss0_a ss1_a ss2_a ss3_a tc0_a tc1_a tc2_a tc3_a tc4_a tc5_a irst_a wsel_a whg_a cen_a csel_a cmp skiramp
Xroutes xdut.vint xdut.xper.hg xdut.vs xdut.vlo xdut.xper.vwin xdut.ibota xdut.xper.ibbuf xdut.xper.ibhg
+ xdut.xper.ibcmp cmp ramp_out ramp_hg 0 routes
Cload ramp_out 0 5p
Cloadhg ramp_hg 0 5p

* BENCH INPUTS: rst_n also powers the analog down through its own level shifter
Vrst_n rst_n_a 0 pwl(0 0 {POWER_UP_S:.6g} 0 {POWER_UP_S + 150e-12:.10g} {{vdd_lv}})
{sources}

* LOGIC
aclock 0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[20Meg 20Meg] duty_cycle=0.5 init_phase=0 rise_delay={CLOCK_DELAY_S:.3g} fall_delay={CLOCK_DELAY_S:.3g}
ain [{bridged_in}] [{' '.join(INPUTS)}] into_logic
.model into_logic adc_bridge in_low={LOGIC_HIGH} in_high={LOGIC_HIGH} rise_delay=1p fall_delay=1p
actrl [clk {' '.join(INPUTS)}] [{' '.join(OUTPUTS)}] ctrl
* The outputs change on the clock edge itself (delay 0), where the time step already stops. With
* the default 1 ns delay they arrive inside a step, and the rollback stalls in the level shifters.
.model ctrl d_cosim delay=0 simulation="ivlng" sim_args=["{vvp}"]
aout [{' '.join(OUTPUTS)}] [{' '.join(name + '_a' for name in OUTPUTS)}] out_of_logic
.model out_of_logic dac_bridge out_low=0 out_high={{vdd_lv}} t_rise=150p t_fall=150p

* KLU takes about a sixth off the run; the deck has no .noise, which KLU breaks.
.options klu

.control
save v(ramp_out) v(ramp_hg) {' '.join(LOGIC_NODES)}
tran 10n {stop_s:.6g} 0 20n
set wr_vecnames
set wr_singlescale
wrdata whole.dat v(ramp_out) v(ramp_hg) {' '.join(LOGIC_NODES)}
.endc
.end
"""


def bus(table, prefix, width, at):
    """Value of a bridged bus at one sample index."""
    value = 0
    for bit in range(width):
        if measure.column(table, f"v({prefix}{bit}_a)")[at] > LOGIC_HIGH:
            value |= 1 << bit
    return value


def reset_opens(table, after, what):
    """Time of the first saved point after after at which the integrator reset is open, following one at
    which it was closed; what names after in the error."""
    time = measure.column(table, "time")
    reset = measure.column(table, "v(irst_a)") > LOGIC_HIGH
    falls = np.flatnonzero(reset[:-1] & ~reset[1:] & (time[1:] > after))
    if len(falls) == 0:
        raise measure.MeasureError(f"the integrator reset never opened after {what}")
    return time[falls[0] + 1]


def ramp_release(table):
    """Time at which the search has ended, and at which the integrator reset falls after it."""
    time = measure.column(table, "time")
    busy = measure.column(table, "v(busy_a)") > LOGIC_HIGH
    idle = np.flatnonzero(~busy & (time > 1e-6))
    if len(idle) == 0:
        raise measure.MeasureError("cal_busy never fell")
    first_idle = idle[0]
    return time[first_idle], reset_opens(table, time[first_idle - 1], "the search")


def clock_after(instant):
    """The clock that follows the edge nearest instant, a saved point just after the edge that moved a
    logic output."""
    return CLOCK_EDGE_S * np.round(instant / CLOCK_EDGE_S) + measure.CLOCK_S


def ramp_figures(table):
    """Search end, release and the 128-clock slope that starts 2 us after release, the INL of the first 128
    clocks after release, and each output's highest level between power-up and the first release."""
    end, release = ramp_release(table)
    time = measure.column(table, "time")
    first = reset_opens(table, POWER_UP_S, "power-up")
    first_clock = clock_after(release)
    error = measure.slope_error_pct(time, measure.column(table, "v(ramp_out)"), release + 2e-6)
    hg_error = measure.slope_error_pct(time, measure.column(table, "v(ramp_hg)"), release + 2e-6,
                                       target=measure.TARGET_SLOPE / 4)
    last = len(time) - 1
    return {
        "search_us": end * 1e6,
        "powerup_peak_v": measure.peak_level(time, measure.column(table, "v(ramp_out)"), POWER_UP_S, first),
        "hg_powerup_peak_v": measure.peak_level(time, measure.column(table, "v(ramp_hg)"), POWER_UP_S, first),
        "slope_err_pct": error,
        "hg_slope_err_pct": hg_error,
        "first_inl_mv": measure.inl_mv(time, measure.column(table, "v(ramp_out)"), first_clock),
        "hg_first_inl_mv": measure.inl_mv(time, measure.column(table, "v(ramp_hg)"), first_clock),
        "code": bus(table, "tc", 6, last),
        "count": bus(table, "cnt", 10, last),
        "count_hg": bus(table, "cnthg", 10, last),
        "cal_done": int(measure.column(table, "v(done_a)")[last] > LOGIC_HIGH),
        "cal_fail": int(measure.column(table, "v(fail_a)")[last] > LOGIC_HIGH),
        "cal_fail_hg": int(measure.column(table, "v(failhg_a)")[last] > LOGIC_HIGH),
    }


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
