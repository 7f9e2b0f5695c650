"""Deck runner tests."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from scripts.run_deck import ROOT, deck_text
from sugarcap.spicerun import RunError


def test_deck_text_puts_the_title_first_and_the_cells_before_the_bench(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("Bench title\n.include benches/harness.sp\n.control\ntran 1n 10n\n.endc\n.end\n")
    text = deck_text(deck, "/run/header.spice", "/run/cells.spice", tmp_path)
    lines = text.splitlines()
    assert lines[:3] == ["Bench title", '.include "/run/header.spice"', '.include "/run/cells.spice"']
    harness = [line for line in lines if "harness" in line]
    assert len(harness) == 1 and str(tmp_path / "common") in harness[0]
    assert lines[-1] == ".end" and "tran 1n 10n" in lines


def test_deck_text_reads_a_project_deck(tmp_path):
    text = deck_text(ROOT / "benches" / "delay.sp", "/h", "/n", tmp_path)
    assert text.splitlines()[0].startswith("Delay bench")
    assert "sim_args" not in text or "$ROOT" not in text


@pytest.mark.parametrize("first", ["* comment first", ".include x", ""])
def test_deck_text_fails_without_a_title(tmp_path, first):
    deck = tmp_path / "bench.sp"
    deck.write_text(f"{first}\nr1 a 0 1k\n.end\n")
    with pytest.raises(RunError, match="title"):
        deck_text(deck, "/h", "/n", tmp_path)
