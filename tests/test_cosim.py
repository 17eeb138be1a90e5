import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import cosim  # noqa: E402
import measure  # noqa: E402


def run_table(slope=measure.TARGET_SLOPE, busy_until=20e-6, release=21e-6, code=23, count=511, fail=0,
              hg_slope=measure.TARGET_SLOPE / 4, count_hg=512, fail_hg=0):
    time = np.linspace(0, 40e-6, 40001)
    table = {"time": time}
    table["v(busy_a)"] = np.where((time > 0.5e-6) & (time < busy_until), 1.2, 0.0)
    table["v(irst_a)"] = np.where(time < release, 1.2, 0.0)
    table["v(ramp_out)"] = 0.384 + slope * np.clip(time - release, 0, None)
    table["v(ramp_hg)"] = 0.384 + hg_slope * np.clip(time - release, 0, None)
    for bit in range(6):
        table[f"v(tc{bit}_a)"] = np.full_like(time, 1.2 * ((code >> bit) & 1))
    for bit in range(10):
        table[f"v(cnt{bit}_a)"] = np.full_like(time, 1.2 * ((count >> bit) & 1))
        table[f"v(cnthg{bit}_a)"] = np.full_like(time, 1.2 * ((count_hg >> bit) & 1))
    table["v(done_a)"] = np.full_like(time, 1.2)
    table["v(fail_a)"] = np.full_like(time, 1.2 * fail)
    table["v(failhg_a)"] = np.full_like(time, 1.2 * fail_hg)
    return table


def test_figures_known_answer():
    figures = cosim.ramp_figures(run_table(slope=measure.TARGET_SLOPE * 0.99))
    assert figures["slope_err_pct"] == pytest.approx(-1.0, abs=1e-6)
    assert figures["search_us"] == pytest.approx(20.0, abs=0.01)
    assert (figures["code"], figures["count"], figures["cal_done"], figures["cal_fail"]) == (23, 511, 1, 0)
    assert figures["hg_slope_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert (figures["count_hg"], figures["cal_fail_hg"]) == (512, 0)


def test_hg_figures_known_answer():
    figures = cosim.ramp_figures(run_table(slope=measure.TARGET_SLOPE * 0.99, count=509,
                                           hg_slope=measure.TARGET_SLOPE / 4 * 1.008, count_hg=0b1000000011,
                                           fail_hg=1))
    assert figures["slope_err_pct"] == pytest.approx(-1.0, abs=1e-6)
    assert figures["hg_slope_err_pct"] == pytest.approx(0.8, abs=1e-6)
    assert (figures["count"], figures["count_hg"]) == (509, 515)
    assert (figures["cal_fail"], figures["cal_fail_hg"]) == (0, 1)


def test_ramp_hg_at_ramp_outs_slope_reads_three_times_too_fast():
    figures = cosim.ramp_figures(run_table(hg_slope=measure.TARGET_SLOPE))
    assert figures["hg_slope_err_pct"] == pytest.approx(300.0, abs=1e-6)


def test_bus_reads_lsb_first_names():
    table = run_table(code=0b100001, count=0b1000000010)
    assert cosim.bus(table, "tc", 6, 0) == 33
    assert cosim.bus(table, "cnt", 10, 0) == 514


def test_the_fit_starts_after_the_release_not_the_search_end():
    # a reset held 5 us past the search end: fitting from the search end would see a flat start
    figures = cosim.ramp_figures(run_table(busy_until=10e-6, release=15e-6))
    assert figures["slope_err_pct"] == pytest.approx(0.0, abs=1e-6)


def bow(time, start, ends_mv=1.0):
    """A parabola over the 129 clock samples from start, ends_mv high at both ends and 0 in the middle, and 0
    from half a clock outside them."""
    clocks = (time - start) / measure.CLOCK_S - 64
    return np.where(np.abs(clocks) < 64.5, 1e-3 * ends_mv * (clocks / 64) ** 2, 0.0)


# Such a bow lies (1 - 65 / 192) of its height from its best-fit line at both ends
BOW_INL_MV = 1 - 65 / 192


@pytest.mark.parametrize("name, figure, other", [("v(ramp_out)", "first_inl_mv", "hg_first_inl_mv"),
                                                 ("v(ramp_hg)", "hg_first_inl_mv", "first_inl_mv")])
def test_first_ramp_inl_starts_at_the_first_clock(name, figure, other):
    table = run_table()
    table[name] = table[name] + bow(table["time"], 21.05e-6)
    figures = cosim.ramp_figures(table)
    assert figures[figure] == pytest.approx(BOW_INL_MV, rel=1e-3)
    assert figures[other] < 1e-6


# A 5 mV dip 10 ns wide at one clock: a single sample of the 129 lies (1 - 1/129 - 64^2/178880) of it from the
# best-fit line at either end of the window, and the window runs from the clock after the release at 21 us,
# which the saved points may show a little after the edge.
@pytest.mark.parametrize("late", [0.0, 0.4e-9])
@pytest.mark.parametrize("clock, seen", [(0, False), (1, True), (129, True), (130, False)])
def test_first_ramp_inl_samples_129_clocks_from_the_one_after_the_release(clock, seen, late):
    table = run_table(release=21e-6 + late)
    time = table["time"]
    dip = np.where(np.abs(time - (21e-6 + clock * measure.CLOCK_S)) < 5e-9, 5e-3, 0.0)
    inl = cosim.ramp_figures({**table, "v(ramp_out)": table["v(ramp_out)"] - dip})["first_inl_mv"]
    if seen:
        assert inl == pytest.approx(5 * (1 - 1 / 129 - 64 ** 2 / 178880), rel=1e-6)
    else:
        assert inl < 1e-6


def test_search_that_never_ends_fails():
    with pytest.raises(measure.MeasureError):
        cosim.ramp_figures(run_table(busy_until=50e-6))


def test_reset_that_never_opens_fails():
    with pytest.raises(measure.MeasureError):
        cosim.ramp_figures(run_table(release=50e-6))


@pytest.mark.parametrize("name", ["v(cnt3_a)", "v(ramp_hg)", "v(cnthg9_a)", "v(failhg_a)"])
def test_missing_signal_fails(name):
    table = run_table()
    del table[name]
    with pytest.raises(measure.MeasureError):
        cosim.ramp_figures(table)


def test_deck_sets_the_inputs_bit_by_bit(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", __file__)
    monkeypatch.setenv("SIGNOFF_NETLIST", __file__)
    deck = cosim.whole_deck(10e-6, start_code=5, trim_force=True, trim_in=42)
    assert "Vsc0 sc0_a 0 {vdd_lv}" in deck and "Vsc1 sc1_a 0 0" in deck and "Vsc2 sc2_a 0 {vdd_lv}" in deck
    assert "Vti1 ti1_a 0 {vdd_lv}" in deck and "Vti0 ti0_a 0 0" in deck and "Vti5 ti5_a 0 {vdd_lv}" in deck
    assert "Vtrim_force trim_force_a 0 {vdd_lv}" in deck
    assert "Vhg_en hg_en_a 0 {vdd_lv}" in deck
    control = [line for line in deck.splitlines() if line.startswith("actrl")][0]
    assert control.count("[") == 2 and len(control.split("]")[1].split()) == len(cosim.OUTPUTS)


def test_deck_holds_hg_en_low_when_asked(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", __file__)
    monkeypatch.setenv("SIGNOFF_NETLIST", __file__)
    assert "Vhg_en hg_en_a 0 0" in cosim.whole_deck(10e-6, hg_en=False)


def test_deck_bridges_every_input_and_wires_every_macro_port(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", __file__)
    monkeypatch.setenv("SIGNOFF_NETLIST", __file__)
    lines = cosim.whole_deck(10e-6).splitlines()
    bridge = [line for line in lines if line.startswith("ain ")][0]
    analog, digital = re.findall(r"\[([^]]*)\]", bridge)
    assert digital.split() == cosim.INPUTS
    assert analog.split()[-2:] == ["hg_en_a", "cmp"]
    ports = re.search(r"^\.subckt skiramp (.*)$", (ROOT / "analog" / "skiramp.sp").read_text(), re.M).group(1).split()
    instance = [line for line in lines if line.startswith("Xdut ")][0].split()
    assert len(instance) == len(ports) + 2 and instance[-1] == "skiramp"
    wiring = {"ramp_hg": "ramp_hg", "hgen": "hgon_a", "winhg": "whg_a", "cmpsel": "csel_a", "cmp": "cmp"}
    assert {port: instance[1 + ports.index(port)] for port in wiring} == wiring


def test_deck_without_corner_files_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(cosim.SimulationError):
        cosim.whole_deck(10e-6)


# NGSPICE LOGS

def test_clean_log_passes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: test\nNote: Starting dynamic gmin stepping\nNo. of Data Rows : 20\n")
    assert "Data Rows" in cosim.check_log(log, "run.sp", 0)


@pytest.mark.parametrize("text, code", [
    ("Error: incomplete or empty netlist\n", 0),
    ("doAnalyses: TRAN:  Timestep too small; time = 2.8e-05\n", 0),
    ("No. of Data Rows : 20\n", 1),
])
def test_failed_run_fails(tmp_path, text, code):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(cosim.SimulationError):
        cosim.check_log(log, "run.sp", code)


def test_time_reversal_is_not_an_error(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Error: time reversal (1.000000025e-06->1.00000001e-06) in Icarus Shim VPI!\n")
    cosim.check_log(log, "run.sp", 0)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(cosim.SimulationError):
        cosim.run_ngspice_decks(tmp_path, ["no_such_deck.sp"])


def test_setup_includes_the_corner_and_the_netlist(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    cosim.write_setup(tmp_path)
    assert (tmp_path / "setup.inc").read_text().splitlines() == [f".include {header}", f".include {netlist}"]
    assert "osdi" in (tmp_path / ".spiceinit").read_text()


def test_setup_without_the_netlist_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(cosim.SimulationError):
        cosim.write_setup(tmp_path)


# TIME REVERSALS

def reversal_line(ahead, back):
    return f"Error: time reversal ({ahead:.10g}->{back:.10g}) in Icarus Shim VPI!"


def logic_table(cmp_rise=12.0333e-6, out_change=12.05e-6):
    """Saved points every 1 ns; cmp rises at cmp_rise and busy falls at the clock edge out_change."""
    time = np.linspace(10e-6, 14e-6, 4001)
    return {"time": time,
            "v(cmp)": np.where(time >= cmp_rise, 1.2, 0.0),
            "v(busy_a)": np.where(time >= out_change, 0.0, 1.2)}


NAMES = ["v(cmp)", "v(busy_a)"]


def test_reversals_are_read_from_the_log():
    text = "\n".join(["Note: start", reversal_line(12.0104e-6, 12.0101e-6), reversal_line(13.01e-6, 13.002e-6)])
    found = cosim.reversals(text)
    assert found == [pytest.approx((12.0104e-6, 12.0101e-6)), pytest.approx((13.01e-6, 13.002e-6))]
    assert cosim.check_reversals(text, logic_table(), NAMES) == 2


def test_a_quiet_log_has_no_reversal():
    assert cosim.check_reversals("Note: nothing went back\n", logic_table(), NAMES) == 0


def test_a_clock_edge_inside_a_reversal_fails():
    # 12.025 us is a clock edge; going back from just after it to just before it fails, in both orders of
    # the two reversals
    quiet, across = reversal_line(12.0104e-6, 12.0101e-6), reversal_line(12.0251e-6, 12.0249e-6)
    for text in (quiet + "\n" + across, across + "\n" + quiet):
        with pytest.raises(measure.MeasureError, match="clk"):
            cosim.check_reversals(text, logic_table(), NAMES)


def test_a_reversal_back_past_a_clock_edge_passes():
    assert cosim.logic_change_inside(logic_table(), NAMES, 12.0253e-6, 12.02501e-6) is None


def test_a_reversal_back_to_a_clock_edge_before_its_delay_fails():
    # the edge at 12.025 us reaches the logic 1 ps later, inside the interval
    assert cosim.logic_change_inside(logic_table(), NAMES, 12.0253e-6, 12.025e-6) == "clk"


def test_an_input_change_inside_a_reversal_fails():
    # saved points every 1 ns: cmp rises between the points at 12.031 and 12.032 us
    rising = logic_table(cmp_rise=12.0312e-6)
    assert cosim.logic_change_inside(rising, NAMES, 12.0319e-6, 12.0301e-6) == "v(cmp)"
    assert cosim.logic_change_inside(rising, NAMES, 12.0309e-6, 12.0301e-6) is None
    assert cosim.logic_change_inside(logic_table(cmp_rise=12.0333e-6), NAMES, 12.0319e-6, 12.0301e-6) is None


def test_an_output_change_inside_a_reversal_fails():
    # the output changes on a saved point that is not a clock edge of the checked interval's ends
    table = logic_table(out_change=12.012e-6)
    assert cosim.logic_change_inside(table, NAMES, 12.0124e-6, 12.0101e-6) == "v(busy_a)"


@pytest.mark.parametrize("line", ["Error: time reversal in Icarus Shim VPI!",
                                  "Error: time reversal (1.2e-05->x) in Icarus Shim VPI!",
                                  reversal_line(12.0e-6, 12.1e-6)])
def test_a_garbled_or_forward_reversal_fails(line):
    with pytest.raises(measure.MeasureError):
        cosim.reversals(line)


def test_a_reversal_outside_the_data_fails():
    with pytest.raises(measure.MeasureError):
        cosim.logic_change_inside(logic_table(), NAMES, 15.0004e-6, 15.0001e-6)


def test_a_missing_node_fails():
    with pytest.raises(measure.MeasureError):
        cosim.logic_change_inside(logic_table(), NAMES + ["v(done_a)"], 12.0104e-6, 12.0101e-6)


# POWER-UP EXCURSION

def test_power_up_peak_is_read_between_power_up_and_the_first_release():
    table = run_table(release=21e-6)
    time = table["time"]
    table["v(ramp_out)"] = np.where((time > 0.9e-6) & (time < 1.0e-6), 2.46, table["v(ramp_out)"])
    table["v(ramp_out)"] = np.where(time < 0.4e-6, 3.0, table["v(ramp_out)"])     # before power-up
    table["v(ramp_hg)"] = np.where((time > 5e-6) & (time < 6e-6), 0.74, table["v(ramp_hg)"])
    figures = cosim.ramp_figures(table)
    assert figures["powerup_peak_v"] == pytest.approx(2.46)
    assert figures["hg_powerup_peak_v"] == pytest.approx(0.74)


def test_power_up_peak_leaves_out_the_ramps():
    # the ramps after the first release rise far above the held start level, which alone is read
    figures = cosim.ramp_figures(run_table(release=21e-6))
    assert figures["powerup_peak_v"] == pytest.approx(0.384)


def test_power_up_without_a_release_fails():
    table = run_table()
    table["v(irst_a)"] = np.full_like(table["time"], 1.2)
    with pytest.raises(measure.MeasureError):
        cosim.reset_opens(table, cosim.POWER_UP_S, "power-up")
