import json
from pathlib import Path

import pytest

from cisquad import counter, counter_pd, post
from cisquad.liberty import Library, parse
from cisquad.waveform import MeasurementError

SNIPPET = Path(__file__).parent / "cases" / "liberty_snippet.lib"
AND2B = "sky130_fd_sc_hd__and2b_1"
DFRTP = "sky130_fd_sc_hd__dfrtp_1"


def write_netlist(path, cells, clock_pin=("pd_gate", "B")):
    """A Yosys JSON netlist: port CLK is bit 2, every other pin bit 3."""
    body = {}
    for name, kind in cells.items():
        pins = ["B", "A_N", "X"] if kind == AND2B else ["CLK", "D", "Q"]
        body[name] = {
            "type": kind,
            "port_directions": {pin: "output" if pin in ("X", "Q") else "input" for pin in pins},
            "connections": {pin: [2] if (name, pin) == clock_pin else [3] for pin in pins},
        }
    module = {"attributes": {"top": "00000000000000000000000000000001"},
              "ports": {"CLK": {"direction": "input", "bits": [2]}}, "cells": body}
    path.write_text(json.dumps({"modules": {"selftest": module}}))
    return path


# LIBERTY

def test_units_and_voltage():
    library = Library.read(SNIPPET)
    assert library.voltage_v == 2.0
    assert library.leakage_w == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert library.capacitance_f == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert library.energy_j == pytest.approx(1e-12, rel=1e-9, abs=0)


def test_leakage_current():
    library = Library.read(SNIPPET)
    # cell_leakage_power, not a single state's leakage_power: 10 nW at 2 V
    assert library.leakage_a(AND2B) == pytest.approx(5e-9, rel=1e-9, abs=0)
    assert library.leakage_a(DFRTP) == pytest.approx(15e-9, rel=1e-9, abs=0)


def test_toggle_energy_interpolates_and_ignores_output_arcs():
    library = Library.read(SNIPPET)
    assert library.toggle_energy_j(AND2B, "B", 0.1) == pytest.approx(3e-15, rel=1e-9, abs=0)
    assert library.toggle_energy_j(AND2B, "B", 1.0) == pytest.approx(9e-15, rel=1e-9, abs=0)
    assert library.toggle_energy_j(AND2B, "B", 0.55) == pytest.approx(6e-15, rel=1e-9, abs=0)
    assert library.pin_capacitance_f(AND2B, "B") == pytest.approx(2e-15, rel=1e-9, abs=0)


def test_toggle_energy_outside_table_or_without_tables_fails():
    library = Library.read(SNIPPET)
    with pytest.raises(MeasurementError):
        library.toggle_energy_j(AND2B, "B", 1.5)
    with pytest.raises(MeasurementError):
        library.toggle_energy_j(AND2B, "A_N", 0.5)
    with pytest.raises(MeasurementError):
        library.toggle_energy_j(AND2B, "C", 0.5)


def test_missing_file_cell_or_attribute_fails(tmp_path):
    with pytest.raises(MeasurementError):
        Library.read(tmp_path / "none.lib")
    library = Library.read(SNIPPET)
    with pytest.raises(MeasurementError):
        library.leakage_a("sky130_fd_sc_hd__inv_1")
    text = SNIPPET.read_text().replace("cell_leakage_power : 30.000000000;", "")
    with pytest.raises(MeasurementError):
        Library(text).leakage_a(DFRTP)


def test_garbled_liberty_fails():
    text = SNIPPET.read_text()
    with pytest.raises(MeasurementError):
        Library(text[:text.rindex("}")].rstrip().rstrip("}"))  # a cell left open
    with pytest.raises(MeasurementError):
        Library(text.replace('leakage_power_unit : "1nW";', 'leakage_power_unit : "1nF";'))
    with pytest.raises(MeasurementError):
        parse("cell (x) { area : 1 ")
    short_table = Library(text.replace('values("0.0020000000, 0.0060000000");', 'values("0.0020000000");'))
    with pytest.raises(MeasurementError):
        short_table.toggle_energy_j(AND2B, "B", 0.5)


# COUNTER NETLIST

def test_cell_counts_and_clock_pins(tmp_path):
    netlist = write_netlist(tmp_path / "n.json", {"pd_gate": AND2B, "r0": DFRTP, "r1": DFRTP})
    module = counter.read_netlist(netlist)
    assert counter.cell_counts(module) == {AND2B: 1, DFRTP: 2}
    assert counter.driven_pins(module, "CLK") == [(AND2B, "B")]


def test_unmapped_cell_or_undriven_clock_fails(tmp_path):
    netlist = write_netlist(tmp_path / "n.json", {"pd_gate": AND2B, "r0": "$_DFF_P_"})
    with pytest.raises(MeasurementError):
        counter.cell_counts(counter.read_netlist(netlist))
    netlist = write_netlist(tmp_path / "m.json", {"pd_gate": AND2B}, clock_pin=None)
    with pytest.raises(MeasurementError):
        counter.driven_pins(counter.read_netlist(netlist), "CLK")


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "n.json"
    path.write_text('{"modules": {"selftest": ')
    with pytest.raises(MeasurementError):
        counter.read_netlist(path)
    with pytest.raises(MeasurementError):
        counter.read_netlist(tmp_path / "none.json")


def test_nearest_liberty_by_temperature_then_supply(tmp_path):
    for name in ("ff_100C_1v95", "ff_n40C_1v95", "ff_100C_1v65", "ff_n40C_1v95_ccsnoise", "ss_n40C_1v60",
                 "tt_025C_1v80"):
        (tmp_path / f"sky130_fd_sc_hd__{name}.lib").write_text("")
    assert counter.nearest_liberty(tmp_path, "ff", 85, 1.98).name == "sky130_fd_sc_hd__ff_100C_1v95.lib"
    assert counter.nearest_liberty(tmp_path, "ff", -20, 1.98).name == "sky130_fd_sc_hd__ff_n40C_1v95.lib"
    assert counter.nearest_liberty(tmp_path, "ff", 85, 1.62).name == "sky130_fd_sc_hd__ff_100C_1v65.lib"
    assert counter.nearest_liberty(tmp_path, "ss", 85, 1.62).name == "sky130_fd_sc_hd__ss_n40C_1v60.lib"
    with pytest.raises(MeasurementError):
        counter.nearest_liberty(tmp_path, "sf", 27, 1.8)


# POWER-DOWN FIGURE

def test_counter_estimate_sums_the_parts(tmp_path):
    netlist = write_netlist(tmp_path / "n.json", {"pd_gate": AND2B, "r0": DFRTP, "r1": DFRTP})
    result = dict(post.counter_estimate(SNIPPET, netlist))
    # 10 + 2 x 30 nW at 2 V
    assert result["i_counter_leak_est_ua"] == pytest.approx(0.035, rel=1e-9, abs=0)
    # (2.778 + 5.556 fJ at 0.9 ns, plus 2 fF x (2 V)^2) x 16 MHz / 2 V
    energy_j = (0.001 + 0.002 + 0.8 / 0.9 * 0.006) * 1e-12 + 2e-15 * 4
    assert result["i_counter_clock_est_ua"] == pytest.approx(energy_j * 16e6 / 2 * 1e6, rel=1e-9, abs=0)


def test_pd_sums_analog_and_counter_transistors(tmp_path, monkeypatch):
    netlist = write_netlist(tmp_path / "n.json", {"pd_gate": AND2B, "r0": DFRTP})
    (tmp_path / "pd_analog_ua.txt").write_text("0.005\n")
    for key, value in (("PROCESS", "ff"), ("TEMP", "85"), ("VDD", "1.98")):
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    monkeypatch.setattr(counter, "nearest_liberty", lambda *args: SNIPPET)
    monkeypatch.setattr(counter, "synthesise", lambda liberty, folder: netlist)
    monkeypatch.setattr(counter_pd, "simulate", lambda folder, liberty, path: 0.02e-6)
    result = dict(post.pd(tmp_path))
    assert result["i_ua"] == pytest.approx(0.025, rel=1e-9, abs=0)
    assert result["i_counter_ua"] == pytest.approx(0.02, rel=1e-9, abs=0)
    assert result["i_analog_ua"] == pytest.approx(0.005, rel=1e-9, abs=0)
    # 10 + 30 nW at 2 V
    assert result["i_counter_leak_est_ua"] == pytest.approx(0.02, rel=1e-9, abs=0)


def test_pd_without_its_analog_record_or_corner_fails(tmp_path, monkeypatch):
    with pytest.raises(MeasurementError):
        dict(post.pd(tmp_path))
    (tmp_path / "pd_analog_ua.txt").write_text("0.005\n")
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    with pytest.raises(MeasurementError):
        dict(post.pd(tmp_path))


def test_toggle_energy_takes_the_larger_conditional_group_in_either_order():
    text = SNIPPET.read_text()
    start = text.index("            internal_power () {\n                fall_power")
    end = text.index("\n            }\n", text.index('values("0.0010000000, 0.0030000000");')) + len("\n            }\n")
    group = text[start:end]
    larger = group.replace("0.0020000000, 0.0060000000", "0.0040000000, 0.0120000000")
    for first, second in ((group, larger), (larger, group)):
        library = Library(text[:start] + first + second + text[end:])
        assert library.toggle_energy_j(AND2B, "B", 1.0) == pytest.approx(15e-15, rel=1e-9, abs=0)


# COUNTER ON KIT TRANSISTORS

KIT_PINS = {AND2B: ["A_N", "B", "VGND", "VNB", "VPB", "VPWR", "X"],
            DFRTP: ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]}


def test_kit_subckt_pins(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt sky130_fd_sc_hd__and2b_1 A_N B VGND VNB VPB VPWR X\nX0 a B VPWR VPB p w=1 l=1\n.ends\n")
    assert counter.kit_subckt_pins(path) == {AND2B: KIT_PINS[AND2B]}
    path.write_text("* no cells\n")
    with pytest.raises(MeasurementError):
        counter.kit_subckt_pins(path)
    with pytest.raises(MeasurementError):
        counter.kit_subckt_pins(tmp_path / "none.spice")


def test_spice_instances_follow_the_kit_pin_order(tmp_path):
    netlist = write_netlist(tmp_path / "n.json", {"pd_gate": AND2B})
    module = counter.read_netlist(netlist)
    module["cells"]["pd_gate"]["connections"]["A_N"] = ["1"]
    assert counter.spice_instances(module, KIT_PINS) == ["xcell0 vddd clk 0 0 vddd vddd n3 " + AND2B]


def test_spice_instances_without_subcircuit_or_with_an_open_input_fail(tmp_path):
    module = counter.read_netlist(write_netlist(tmp_path / "n.json", {"pd_gate": AND2B}))
    with pytest.raises(MeasurementError):
        counter.spice_instances(module, {DFRTP: KIT_PINS[DFRTP]})
    del module["cells"]["pd_gate"]["connections"]["A_N"]
    with pytest.raises(MeasurementError):
        counter.spice_instances(module, KIT_PINS)


def test_counter_simulation_without_a_header_fails(tmp_path, monkeypatch):
    netlist = write_netlist(tmp_path / "n.json", {"pd_gate": AND2B})
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasurementError):
        counter_pd.simulate(tmp_path, SNIPPET, netlist)
