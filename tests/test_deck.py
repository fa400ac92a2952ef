import pytest

from cisquad import deck, pd_bench
from cisquad.waveform import MeasurementError


def test_prepare_puts_header_and_cells_after_the_title(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "top.spice").write_text("* top\n")
    (tmp_path / "benches" / "b.sp").write_text("title\n.include cells/top.spice\n.include missing.spice\n.end\n")
    run = tmp_path / "run"
    run.mkdir()
    lines = deck.prepare(tmp_path, run, "benches/b.sp", "/h.spice", "/n.spice").read_text().splitlines()
    assert lines[:3] == ["title", ".include /h.spice", ".include /n.spice"]
    assert lines[3] == f".include {tmp_path / 'cells' / 'top.spice'}"
    assert lines[4] == ".include missing.spice"


def test_prepare_without_the_deck_fails(tmp_path):
    with pytest.raises(MeasurementError):
        deck.prepare(tmp_path, tmp_path, "benches/none.sp", "/h.spice", "/n.spice")


def test_run_of_a_broken_deck_fails(tmp_path):
    path = tmp_path / "broken.sp"
    path.write_text("broken\n.include /nowhere/at/all.spice\n.end\n")
    with pytest.raises(MeasurementError):
        deck.run(path)


def test_pd_bench_without_its_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "prepare", lambda *args: tmp_path / "pd.sp")
    monkeypatch.setattr(deck, "run", lambda path: "i_analog_ua = 0.005\n")
    with pytest.raises(MeasurementError):
        list(pd_bench.figures(tmp_path, tmp_path, "/h.spice", "/n.spice"))


def test_command_prints_figures_and_fails_on_a_bad_one(tmp_path, monkeypatch, capsys):
    for key in ("DIR", "HEADER", "NETLIST"):
        monkeypatch.setenv(f"SIGNOFF_{key}", str(tmp_path))
    assert deck.command("b", lambda *args: [("a_us", 1.5), ("b_db", -3.0)]) == 0
    assert capsys.readouterr().out == "a_us = 1.5\nb_db = -3\n"
    assert deck.command("b", lambda *args: [("a_us", 1.5), ("b_db", float("nan"))]) == 1
    assert capsys.readouterr().out == ""

    def broken(*args):
        raise MeasurementError("no deck")
    assert deck.command("b", broken) == 1
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert deck.command("b", lambda *args: [("a_us", 1.5)]) == 2
