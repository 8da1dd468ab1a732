# ==============================================================================
# test_noise_bench.py
# Tests of the comparator noise bench
# ==============================================================================

from pathlib import Path

import pytest

from fulsar import noise_bench, spicelog

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
FLAT = CASES / "noise_core_flat.spice"
TEMPLATE = ROOT / "bench" / "comparator_noise.sp"
SCHEMATIC = ["comparator", "clock_buffer", "decision_latch", "sampling_switch", "core"]


def paths(fingers):
    return sorted(".".join(finger.path) for finger in fingers)


# ------------------------------------------------------------------------------
# Finger search
# ------------------------------------------------------------------------------

def test_hierarchical_fingers_follow_the_gate_net():
    sides = noise_bench.pair_fingers((CASES / "noise_core_hierarchical.spice").read_text())
    assert paths(sides["p"]) == ["xcomparator.xpair_n1", "xcomparator.xpair_n2"]
    assert paths(sides["n"]) == ["xcomparator.xpair_p1", "xcomparator.xpair_p2"]
    assert sides["p"][0].probe("xcore") == "@m.xcore.xcomparator.xpair_n1.msky130_fd_pr__pfet_01v8_lvt[gm]"


def test_schematic_gives_the_probe_of_the_first_finger():
    text = "\n".join((ROOT / "circuit" / f"{name}.spice").read_text() for name in SCHEMATIC)
    sides = noise_bench.pair_fingers(text)
    assert len(sides["p"]) == len(sides["n"]) > 0
    assert sides["p"][0].probe("xcore") == "@m.xcore.xcomparator.xpair_p1.msky130_fd_pr__pfet_01v8_lvt[gm]"


def test_flat_fingers_skip_dummies_and_latch():
    sides = noise_bench.pair_fingers(FLAT.read_text())
    assert paths(sides["p"]) == ["x1", "x4", "x6", "x8"]
    assert paths(sides["n"]) == ["x2", "x3", "x5", "x7"]
    assert sides["p"][0].probe("xcore") == "@m.xcore.x1.msky130_fd_pr__pfet_01v8_lvt[gm]"


def test_multiplier_counts_as_fingers():
    text = FLAT.read_text().replace("X6 xcomparator_first_p", "X6b xcomparator_first_p")
    text = text.replace("X8 xcomparator_tail topp xcomparator_first_p vdda sky130_fd_pr__pfet_01v8_lvt", "X8 xcomparator_tail topp xcomparator_first_p vdda sky130_fd_pr__pfet_01v8_lvt m=2")
    text = "\n".join(line for line in text.splitlines() if not line.startswith("X6b"))
    sides = noise_bench.pair_fingers(text)
    assert paths(sides["p"]) == ["x1", "x4", "x8"]
    assert sum(finger.multiplier for finger in sides["p"]) == 4


def test_unlabelled_tail_fails():
    with pytest.raises(noise_bench.BenchError, match="no sky130_fd_pr__pfet_01v8_lvt .* topp or topn"):
        noise_bench.pair_fingers((CASES / "noise_core_no_tail.spice").read_text())


def test_unequal_sides_fail():
    with pytest.raises(noise_bench.BenchError, match="unequal sides: 5 on topp, 3 on topn"):
        noise_bench.pair_fingers((CASES / "noise_core_unequal.spice").read_text())


def test_missing_core_fails():
    with pytest.raises(noise_bench.BenchError, match="no .subckt core"):
        noise_bench.pair_fingers(FLAT.read_text().replace("core", "switches"))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_flat_deck_sums_one_side_and_joins_node_names():
    sides = noise_bench.pair_fingers(FLAT.read_text())
    deck = noise_bench.build_deck(TEMPLATE.read_text(), TEMPLATE, "/run/header.spice", "/run/cells.spice", sides)
    probes = [f"@m.xcore.{name}.msky130_fd_pr__pfet_01v8_lvt[gm]" for name in ("x1", "x4", "x6", "x8")]
    assert f"let side_gm = {' + '.join(probes)}" in deck
    assert "v(xcore.xcomparator_latch_p)" in deck and "xcomparator.latch" not in deck
    assert "PAIR_" not in deck
    assert deck.splitlines()[0] == TEMPLATE.read_text().splitlines()[0]
    assert f".include {ROOT / 'bench' / 'comparator_logic.inc'}" in deck


def test_hierarchical_deck_keeps_node_names():
    sides = noise_bench.pair_fingers((CASES / "noise_core_hierarchical.spice").read_text())
    deck = noise_bench.build_deck(TEMPLATE.read_text(), TEMPLATE, "/run/header.spice", "/run/cells.spice", sides)
    assert "v(xcore.xcomparator.latch_p)" in deck
    assert "save @m.xcore.xcomparator.xpair_n1.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xcore.xcomparator.xpair_n2" in deck


# ------------------------------------------------------------------------------
# Log
# ------------------------------------------------------------------------------

def test_complete_log_gives_worst_total():
    value, labels = noise_bench.read_log((CASES / "noise_complete.log").read_text())
    assert value == pytest.approx(0.18215, rel=1e-9)
    assert labels[-1].startswith("Estimate from .noise")
    assert len(labels) == 7


def test_figure_other_than_worst_total_fails():
    text = (CASES / "noise_complete.log").read_text().replace("noise_mv = 0.18215", "noise_mv = 0.177256")
    with pytest.raises(spicelog.LogError, match="not the worst"):
        noise_bench.read_log(text)


def test_truncated_log_fails():
    with pytest.raises(spicelog.LogError, match="cut short"):
        noise_bench.read_log((CASES / "noise_truncated.log").read_text())


def test_failed_measure_fails():
    text = (CASES / "noise_complete.log").read_text().replace(
        "regeneration_start  =  5.072438e-07", "Error: measure  regeneration_start  when(WHEN) : out of interval")
    with pytest.raises(spicelog.LogError, match="error"):
        noise_bench.read_log(text)


def test_run_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setattr("sys.argv", ["noise_bench", str(TEMPLATE)])
    assert noise_bench.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err
