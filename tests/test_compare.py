"""zicel/characterise/compare.py: the kit's cells read as zicel Cells, and the comparison
bench measuring something real: the kit inverter on our bench against the
kit's own Liberty at the same FO4 slew and load."""
from zicel import logic
from zicel.characterise import compare

FACTOR = 1.5          # a bench measuring the wrong node, edge or unit is off by more
LEAK_FACTOR = 2.0


def test_kit_cells_read_from_the_kit():
    inv = compare.kit_cell("sg13g2_inv_1")
    assert list(inv.pins) == ["Y", "A"] and inv.logic == {"Y": "!(A)"}
    lat = compare.kit_cell("sg13g2_dlhq_1")
    assert lat.logic == {"Q": {"set": "GATE & D", "reset": "GATE & !D"}}
    keys = {a.key: a for a in logic.Logic(lat).arcs()}
    assert {"Dr_Qr", "Df_Qf"} <= set(keys)
    assert keys["Dr_Qr"].pre.vec[lat.inputs.index("GATE")] == 1   # D -> Q with GATE open


def test_kit_liberty_operators_read():
    """The kit Liberty writes AND / OR as * / + ("(A*B)"): read as & / |, so the gates' peers load."""
    and2, or2 = compare.kit_cell("sg13g2_and2_1"), compare.kit_cell("sg13g2_or2_1")
    assert and2.logic == {"X": "(A&B)"} and or2.logic == {"X": "(A|B)"}
    assert logic.evaluate(logic.functions(and2)["X"], {"A": 1, "B": 0}) == 0
    assert logic.evaluate(logic.functions(or2)["X"], {"A": 1, "B": 0}) == 1


def test_kit_inverter_bench_against_kit_liberty():
    inv = compare.register_kit([compare.KIT_INV])[0]
    point = compare.fo4(inv, compare.KIT_CORNER, "test_compare")
    ours = compare.cell_figures(inv, compare.KIT_CORNER, point, "test_compare")
    lib = compare.kit_lib_figures(compare.KIT_INV, ["A"], point["slew"], point["load"])
    for q in ("delay", "energy"):
        r = ours["main"][q] / lib[q]
        assert 1 / FACTOR <= r <= FACTOR, f"{q}: bench {ours['main'][q]:.4g}, kit Liberty {lib[q]:.4g} (x{r:.2f})"
    r = ours["leakage"] / lib["leakage"]
    assert 1 / LEAK_FACTOR <= r <= LEAK_FACTOR, f"leakage: bench {ours['leakage']:.4g} pW, kit {lib['leakage']:.4g} pW"
