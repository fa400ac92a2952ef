import math
from pathlib import Path

import numpy as np
import pytest

from cisquad import model4_bench, model_bench
from cisquad.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
NETLIST = CASES / "model4_cascade.spice"


# SPICE VALUES

@pytest.mark.parametrize("text, value", [("20f", 20e-15), ("1k", 1e3), ("1meg", 1e6), ("1MEG", 1e6), ("1M", 1e-3),
                                         ("56.21", 56.21), ("1.5e-3", 1.5e-3), ("10pF", 10e-12), ("-2u", -2e-6),
                                         (".5n", 0.5e-9), ("390k", 390e3)])
def test_spice_number(text, value):
    assert model4_bench.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "k1", "1..2", "{vdd}"])
def test_spice_number_rejects_others(text):
    with pytest.raises(MeasurementError):
        model4_bench.spice_number(text)


# NETLIST

def cells(path=NETLIST):
    return (model4_bench.read_subckt(path, name) for name in ("pair", "section", "single"))


def test_subckt_joins_continuations_and_keeps_its_port_line():
    top, section, _ = cells()
    assert top.ports == ("VDDA", "VSS", "IN", "IREF", "PD", "TE_A", "TE_B", "LP", "BP", "HP", "BP_A", "SLICE")
    assert len(section.ports) == 18
    c1 = next(element for element in top.elements if element.name == "xc1_a")
    assert c1.nodes == ("bp_a", "vss")
    assert c1.param("w") == 40 and c1.param("l") == 40


def test_sections_come_in_signal_order():
    top, section, single = cells()
    a, b = model4_bench.section_netlists(top, section, single)
    assert (a.nets["IN"], a.nets["BP"]) == ("in", "bp_a")
    assert (b.nets["IN"], b.nets["BP"]) == ("bp_a", "bp")


def test_sections_read_their_copy_wires_and_loads():
    top, section, single = cells()
    a, b = model4_bench.section_netlists(top, section, single)
    assert a.copy_ratio == pytest.approx(0.5, rel=1e-12)
    assert b.copy_ratio == pytest.approx(0.25, rel=1e-12)
    assert a.wire_f == pytest.approx({"bp": 20e-15, "lp": 0.0, "hp": 0.0})
    assert b.wire_f == pytest.approx({"bp": 0.0, "lp": 10e-15, "hp": 0.0})
    # the bench's next-stage gates sit on the cascade's LP, BP and HP: B's outputs
    assert a.loaded == ()
    assert b.loaded == ("bp", "lp", "hp")


def test_passives_go_onto_the_block_decks_held_nodes():
    top, section, single = cells()
    a, b = model4_bench.section_netlists(top, section, single)
    assert model4_bench.passive_lines(a) == [
        "xc1 pc1 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40",
        "xc2 pc2 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40",
        "xr1 pr1 pref 0 sky130_fd_pr__res_high_po w=1 l=1000",
        "xr2 pr2 pref 0 sky130_fd_pr__res_high_po w=1 l=25"]
    assert model4_bench.passive_lines(b)[0] == "xc1 pc1 0 sky130_fd_pr__cap_mim_m3_1 w=60 l=60"


@pytest.mark.parametrize("old, new, words", [
    # the always-on copy's halves at different ratios would leave a DC current on BP
    ("xnon_b BP vnc_b zon_b VSS sky130_fd_pr__nfet_01v8 w=0.5",
     "xnon_b BP vnc_b zon_b VSS sky130_fd_pr__nfet_01v8 w=0.6", "up"),
    # copies that do not add up to CISQUAD's would not carry its capacitance
    ("xpte_b BP vcpt_b yte_b VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5",
     "xpte_b BP vcpt_b yte_b VDDA sky130_fd_pr__pfet_01v8_lvt w=1", "against"),
    ("xc2_b LP VSS", "xc2_b lp_b VSS", "C2"),
    ("xsection_a IN BP_A", "xsection_a IN2 BP_A", "IN"),
])
def test_sections_that_do_not_read_raise(tmp_path, old, new, words):
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "cells.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(MeasurementError, match=words):
        model4_bench.section_netlists(*cells(path))


def test_the_drawn_cascade_reads():
    top, section, single = (model4_bench.read_subckt(ROOT / path, name)
                            for path, name in (model4_bench.TOP, model4_bench.SECTION, model4_bench.CISQUAD))
    a, b = model4_bench.section_netlists(top, section, single)
    assert a.nets["IN"] == "in" and b.nets["IN"] == a.nets["BP"]
    # A's BP is the higher centre's and needs more damping than B's for the same Q
    assert 0 < b.copy_ratio < a.copy_ratio < 1
    assert b.loaded == ("bp", "lp", "hp")


def test_source_resistance_of_the_block_deck():
    assert model4_bench.source_ohm(ROOT) == pytest.approx(1e3)


# DECK FILES

def test_dut_follows_the_port_line():
    ports = "VDDA VSS IN IREF PD TE_A TE_B LP BP HP BP_A SLICE".split()
    lines = model4_bench.dut_lines(ports, "cisquad4")
    assert "xdut vdda 0 in iref pd te_a te_b lp bp hp bp_a slice cisquad4" in lines
    assert {"vpd pd 0 0", "vte_a te_a 0 0", "vte_b te_b 0 0"} <= set(lines)
    assert {"xload_lp lp 0 gate_load", "xload_bp bp 0 gate_load", "xload_hp hp 0 gate_load"} <= set(lines)
    # one test enable and a section select in place of the two enables: nothing else changes
    lines = model4_bench.dut_lines("VDDA VSS IN IREF PD TE SEL LP BP HP BP_A SLICE".split(), "cisquad4")
    assert "xdut vdda 0 in iref pd te sel lp bp hp bp_a slice cisquad4" in lines
    assert {"vpd pd 0 0", "vte te 0 0", "vsel sel 0 0"} <= set(lines)
    assert not any(line.startswith(("vbp", "vslice", "vlp", "vhp", "vin ")) for line in lines)


def test_dut_needs_the_decks_ports():
    with pytest.raises(MeasurementError, match="BP_A"):
        model4_bench.dut_lines("VDDA VSS IN IREF PD TE LP BP HP SLICE".split(), "cisquad")


def test_copy_top_takes_the_copy_to_its_own_port(tmp_path):
    model_bench.write_active_top(ROOT, tmp_path)
    model4_bench.write_copy_top(tmp_path)
    active = (tmp_path / "model_active.spice").read_text().splitlines()
    copy = (tmp_path / "model4_copy.spice").read_text().splitlines()
    assert copy[0].startswith(".subckt cisquad_copy ") and copy[0].split()[-2:] == ["vcm", "copy"]
    assert ".ends cisquad_copy" in copy
    changed = [(a, c) for a, c in zip(active, copy) if a != c and not a.startswith((".subckt", ".ends"))]
    assert len(active) == len(copy) and len(changed) == 2
    for before, after in changed:
        assert before.split()[1] == "BP" and after.split()[1] == "copy"
        assert before.split()[2:] == after.split()[2:]


def test_copy_top_needs_a_copy(tmp_path):
    (tmp_path / "model_active.spice").write_text(".subckt cisquad_active BP vcm\nr1 BP vcm 1k\n.ends cisquad_active\n")
    with pytest.raises(MeasurementError):
        model4_bench.write_copy_top(tmp_path)


# SECTION TERMS

def phasors():
    """Block phasors at 1 kHz and 2 MHz of a section with gm = 100 uS, 40 uS of damping at BP against VCM
    and 1 pF at BP."""
    s = 2j * np.pi * np.array([1e3, 2e6])
    gm = 100e-6 * np.ones(2)
    return {("bp", "in"): gm, ("hp", "in"): -gm, ("vcm", "in"): 0 * gm, ("lp", "in"): 0 * gm,
            ("bp", "bp"): -40e-6 - s * 1e-12, ("bp", "vcm"): 40e-6 + 0 * s, ("lp", "bp"): gm,
            ("bp", "lp"): -gm, ("lp", "lp"): -s * 0.5e-12, ("hp", "hp"): -s * 0.1e-12, ("vcm", "vcm"): -1e-2 + 0 * s}


def test_at_pin_scales_the_in_drive_alone():
    into_in = np.array([-1e-9, -2e-4j])
    result = model4_bench.at_pin(phasors(), into_in, 1e3)
    for key, value in phasors().items():
        expected = value * (1 + 1e3 * -into_in) if key[1] == "in" else value
        assert result[key] == pytest.approx(expected, rel=1e-12)


def test_copy_ratio_scales_the_copys_transconductance_only():
    # a copy of 30 uS with a little lag, from BP and VCM in opposite sense
    copy = np.array([30e-6, 30e-6 - 0.7e-6j])
    for ratio in (0.0, 0.52, 1.0):
        result = model4_bench.with_copy_ratio(phasors(), -copy, copy, ratio)
        assert result[("bp", "bp")] == pytest.approx(phasors()[("bp", "bp")] + (1 - ratio) * copy, rel=1e-12)
        assert result[("bp", "vcm")] == pytest.approx(phasors()[("bp", "vcm")] - (1 - ratio) * copy, rel=1e-12)
        terms = model_bench.block_terms(result, 2e6)
        # the capacitance at BP is held, the damping loses the copy's share
        assert terms[("bp", "bp")].c_f == pytest.approx(-1e-12 - (1 - ratio) * 0.7e-6 / (2 * math.pi * 2e6),
                                                        rel=1e-9)
        assert -terms[("bp", "bp")].g_s == pytest.approx(40e-6 - (1 - ratio) * 30e-6, rel=1e-9)
        assert np.all(result[("lp", "bp")] == phasors()[("lp", "bp")])


def measure_of(frequency_hz, gate, r1_end, r2_end):
    zero = np.zeros(2, dtype=complex)
    return model4_bench.SectionMeasure(frequency_hz, zero, zero, zero, gate, r1_end, r2_end)


def test_section_phasors_take_off_gates_and_add_wires_and_resistor_ends():
    top, section, single = cells()
    a, b = model4_bench.section_netlists(top, section, single)
    frequency = np.array([1e3, 2e6])
    s = 2j * np.pi * frequency
    gate = -s * 20e-15 - 1e-9
    r1_end = -(1 / 390e3) - s * 60e-15
    r2_end = -(1 / 9e3) - s * 2e-15
    measured = measure_of(frequency, gate, r1_end, r2_end)
    base = phasors()
    for drawn, gates in ((a, 3), (b, 0)):
        result = model4_bench.section_phasors(base, measured, drawn, 1e3)
        loaded = {node: node in drawn.loaded for node in ("bp", "lp", "hp")}
        for node, wire in drawn.wire_f.items():
            extra = -s * wire - (0 if loaded[node] else gate)
            extra = extra + (1j * r1_end.imag if node == "bp" else 1j * r2_end.imag if node == "hp" else 0)
            assert result[(node, node)] == pytest.approx(base[(node, node)] + extra, rel=1e-12)
        assert sum(not value for value in loaded.values()) == gates


def write_phasors(path, names, rows):
    header = "frequency " + " ".join(f"{name}_{part}" for name in names for part in ("re", "im"))
    path.write_text("\n".join([header] + [" ".join(str(value) for value in row) for row in rows]) + "\n")


def test_copy_from_bp_is_referred_to_vcm_held(tmp_path):
    # from VCM 30 uS; with BP driven the copy gives -30 uS, and VCM, moved by 0.01 V, adds 0.3 uS
    frequencies = (1e3, 1e6, 2e6)
    write_phasors(tmp_path / "model4_copy_vcm.txt", ["copy", "vcm"], [[f, 30e-6 * 50, 0, 50, 0] for f in frequencies])
    write_phasors(tmp_path / "model4_copy_bp.txt", ["copy", "vcm"],
                  [[f, -30e-6 + 30e-6 * 0.01, 0, 0.01, 0] for f in frequencies])
    write_phasors(tmp_path / "model4_input.txt", ["in"], [[f, 0, -1e-13 * f] for f in frequencies])
    write_phasors(tmp_path / "model4_gate.txt", ["gate"], [[f, 0, -1e-13 * f] for f in frequencies])
    write_phasors(tmp_path / "model_passives.txt", ["c1", "c2", "r1", "r2"],
                  [[f, 0, -1e-11 * f, 0, -1e-11 * f, -1 / 390e3, 0, -1 / 9e3, 0] for f in frequencies])
    measured = model4_bench.read_section_measure(tmp_path)
    assert measured.frequency_hz == pytest.approx([1e3, 2e6])
    assert measured.copy_vcm == pytest.approx([30e-6, 30e-6], rel=1e-9)
    assert measured.copy_bp == pytest.approx([-30e-6, -30e-6], rel=1e-9)
    assert measured.r1_end == pytest.approx([-1 / 390e3, -1 / 390e3], rel=1e-9)


# THE TRANSISTOR SWEEP

def test_cascade_sweep_gives_each_section_and_the_band():
    frequency_hz, h_a, h_b = model4_bench.read_cascade_sweep(CASES / "model4_ac.txt")
    figures = model4_bench.cascade_figures(frequency_hz, h_a, h_b)
    # the Butterworth stagger of the architecture: sections at 2.0 MHz x 1.1955 and x 0.8365, Q 2.874
    assert figures["fa"] == pytest.approx(2.391e6, rel=1e-4)
    assert figures["fb"] == pytest.approx(1.67294e6, rel=1e-4)
    assert figures["qa"] == pytest.approx(2.8736, rel=3e-3)
    assert figures["qb"] == pytest.approx(2.8736, rel=3e-3)
    assert figures["fc"] == pytest.approx(2.0e6, rel=1e-4)
    assert figures["bw"] == pytest.approx(1.0e6, rel=3e-3)
    # each section taken from its own input: IN, not the source behind 1 kohm
    assert model4_bench.edge_centre_and_q(frequency_hz, h_a) == (figures["fa"], figures["qa"])


def test_edge_centre_and_q_of_a_biquad():
    frequency_hz = np.geomspace(0.3e6, 15e6, 2001)
    s = 2j * np.pi * frequency_hz
    w0 = 2 * math.pi * 1.7e6
    for q in (0.7, 2.87, 10):
        h = w0 / q * s / (s * s + s * w0 / q + w0 * w0)
        f0, q_found = model4_bench.edge_centre_and_q(frequency_hz, h)
        assert f0 == pytest.approx(1.7e6, rel=1e-5)
        assert q_found == pytest.approx(q, rel=1e-4)


def test_cascade_sweep_needs_its_columns(tmp_path):
    text = (CASES / "model4_ac.txt").read_text().replace("bp_a_re", "bpa_re")
    (tmp_path / "sweep.txt").write_text(text)
    with pytest.raises(MeasurementError):
        model4_bench.read_cascade_sweep(tmp_path / "sweep.txt")


def test_operating_iref_is_read(tmp_path):
    (tmp_path / "op.spice").write_text(".param iref=1.10493E-05\n")
    assert model4_bench.read_param(tmp_path / "op.spice", "iref") == pytest.approx(11.0493e-6)
    with pytest.raises(MeasurementError):
        model4_bench.read_param(tmp_path / "op.spice", "fop")
