import pytest

from waitune_meas.netlist import NetlistError
from waitune_meas.parasitics import cell, farads, figures

CELL = """.subckt wt_int1 s1p s1n x1p x1n vss
X0 s1n x1p sky130_fd_pr__cap_mim_m3_1 w=29 l=29
C0 s1p vss 100f
C1 s1n vss 1.2e-13
C2 s1p x1n 136f
C3 s1n x1p 0.136p
C4 x1p vss 300f
C5 x1n vss 280f
C6 s1p x1p 10f
.ends
"""


def test_summing_node_wiring_leaves_out_the_coupling_across_c1():
    values = figures(cell(CELL, "wt_int1"))
    assert values["s1_wiring_ff"] == pytest.approx(120)
    assert values["s1_imbalance_ff"] == pytest.approx(10)
    assert values["x1_wiring_ff"] == pytest.approx(310)
    assert values["across_c1_pct"] == pytest.approx(1.0)


def test_units():
    assert farads("3.4e-16") == pytest.approx(3.4e-16)
    assert farads("12fF") == pytest.approx(12e-15)
    with pytest.raises(NetlistError):
        farads("big")


def test_a_schematic_has_no_wiring_and_fails():
    with pytest.raises(NetlistError, match="not an extracted netlist"):
        figures(cell(".subckt wt_int1 a b\nX0 a b sky130_fd_pr__cap_mim_m3_1 w=1 l=1\n.ends\n", "wt_int1"))


def test_missing_cell_fails():
    with pytest.raises(NetlistError):
        cell(".subckt other a\n.ends\n", "wt_int1")
