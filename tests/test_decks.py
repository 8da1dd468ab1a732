# ==============================================================================
# test_decks.py
# Deck composition against flat and hierarchical netlists
# ==============================================================================

from pathlib import Path

from fulsar import decks

ROOT      = Path(__file__).resolve().parent.parent
CONVERTER = ROOT / "bench" / "converter.sp"
PORTS     = ("vinp vinn vref clk en sample dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 "
             "dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 outp outn vdda vssa")


def stub(tmp_path, body):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt fulsar {PORTS}\n{body}\n.ends fulsar\n")
    return netlist


def test_flat_macro_gets_joined_probes(tmp_path):
    netlist = stub(tmp_path, "X12 xcore_decision_p xcore_decision_n vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                             "C3 topp vssa 1p")
    deck = decks.compose(CONVERTER, "header.spice", netlist, ROOT)
    assert "v(xdut.xcore_decision_p)" in deck and "v(xdut.xcore_decision_n)" in deck
    assert "xdut.xcore.decision" not in deck
    assert "fulsar.spice comes from the netlist" in deck


def test_hierarchical_macro_keeps_its_probes(tmp_path):
    netlist = stub(tmp_path, "xcore vinp vinn topp topn clk en sample outp outn vdda vssa core")
    deck = decks.compose(CONVERTER, "header.spice", netlist, ROOT)
    assert "v(xdut.xcore.decision_p)" in deck
    assert "xcore_decision" not in deck


def test_device_probes_are_left_alone(tmp_path):
    deck = "xdut a b fulsar\n.save @m.xdut.xcore.xpair.msky130_fd_pr__pfet_01v8_lvt[gm] v(xdut.xcore.outp)\n"
    netlist = ".subckt fulsar a b\nX1 a b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    flat = decks.flat_probes(deck, netlist)
    assert "@m.xdut.xcore.xpair" in flat
    assert "v(xdut.xcore_outp)" in flat
