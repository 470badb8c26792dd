import importlib.util
from pathlib import Path

import pytest

from carvest.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("storage_bench", ROOT / "benches" / "storage.py")
storage = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(storage)


def _env(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* run at tt\n.temp 27\n")
    return {"header": str(header), "netlist": str(tmp_path / "cells.spice"), "vdd": 2.0}


def test_code_ties_its_set_bits_to_each_case_rail(tmp_path):
    deck = storage.storage_deck(_env(tmp_path), 5, 2e-6)
    for case in storage.CASES:
        assert f"r{case}trim0 {case}trim0 {case}rail 10k" in deck
        assert f"r{case}trim1 {case}trim1 0 10k" in deck
        assert f"r{case}trim2 {case}trim2 {case}rail 10k" in deck
        assert f"r{case}trim3 {case}trim3 0 10k" in deck
    assert ".param vdd=2 iload=2e-06" in deck
    assert deck.splitlines()[0] == "carvest regulator through storage steps"


def test_negative_code_sets_the_sign_bit(tmp_path):
    deck = storage.storage_deck(_env(tmp_path), -2, 0.0)
    assert "rrisetrim3 risetrim3 riserail 10k" in deck
    assert "rrisetrim0 risetrim0 0 10k" in deck


def test_deck_without_a_trim_line_fails(tmp_path, monkeypatch):
    broken = tmp_path / "storage.sp"
    broken.write_text(storage.DECK.read_text().replace("rfalltrim2 falltrim2 0 10k\n", ""))
    monkeypatch.setattr(storage, "DECK", broken)
    with pytest.raises(SimulationError):
        storage.storage_deck(_env(tmp_path), 0, 0.0)
