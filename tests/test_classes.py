# ==============================================================================
# test_classes.py  Class tables, when groups and class spreads
# ==============================================================================
import numpy as np
import pytest

from vexarc.characterise.nominal import KINDS, Member, PointStore, class_spreads, class_table, timing_groups
from vexarc.logic.arcs import Arc, ArcClass, CellLogic

PS    = 1e-12
SLEWS = [10 * PS, 100 * PS]
LOADS = [1e-15, 10e-15]
CELL  = "sg13g2_mux2_1"

# two members of one class, and a second class of one member
RISING  = Member(CELL, "S", "X", "positive_unate", (("A0", 0), ("A1", 1)), 0, 0)
SECOND  = Member(CELL, "S", "X", "positive_unate", (("A0", 1), ("A1", 1)), 0, 0)
FALLING = Member(CELL, "S", "X", "negative_unate", (("A0", 1), ("A1", 0)), 0, 1)


def fill(store: PointStore, member: Member, table: np.ndarray) -> None:
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            store.add(member, slew, load, {kind: table[i, j] + k * PS for k, kind in enumerate(KINDS)})


def mux_logic() -> CellLogic:
    classes = [ArcClass("positive_unate", [], [{"A0": 0, "A1": 1}], "!A0&A1"),
               ArcClass("negative_unate", [], [{"A0": 1, "A1": 0}], "A0&!A1")]
    return CellLogic(CELL, ["A0", "A1", "S"], ["X"], {"X": "(A0&!S)|(A1&S)"},
                     [Arc("S", "X", "non_unate", classes)])


def one_class_logic() -> CellLogic:
    return CellLogic(CELL, ["A0", "A1", "S"], ["X"], {"X": "(A0&!S)|(A1&S)"},
                     [Arc("S", "X", "positive_unate", [ArcClass("positive_unate", [], [{}, {}])])])


# ------------------------------------------------------------------------------
# Slowest member
# ------------------------------------------------------------------------------
def test_member_without_result_fails():
    store = PointStore()
    fill(store, RISING, np.full((2, 2), 30 * PS))
    for order in ([RISING, SECOND], [SECOND, RISING]):
        with pytest.raises(ValueError, match="no measured result"):
            class_table(store, order, "cell_rise", SLEWS, LOADS)


def test_default_group_takes_slowest_class():
    store = PointStore()
    rising = np.array([[30.0, 50.0], [20.0, 90.0]]) * PS
    falling = np.array([[40.0, 45.0], [25.0, 80.0]]) * PS
    fill(store, RISING, rising)
    fill(store, FALLING, falling)

    groups = timing_groups(mux_logic(), [RISING, FALLING], store, SLEWS, LOADS)
    assert [(group.when, group.sense) for group in groups] == [
        ("", "non_unate"), ("!A0&A1", "positive_unate"), ("A0&!A1", "negative_unate")]
    assert np.array_equal(groups[0].tables["cell_rise"], np.maximum(rising, falling))
    assert np.array_equal(groups[1].tables["cell_rise"], rising)
    assert np.array_equal(groups[2].tables["cell_fall"], falling + PS)


# ------------------------------------------------------------------------------
# Spread within a class
# ------------------------------------------------------------------------------
def test_spread_in_both_orders():
    # the two members cross over: 10 ps apart at (0, 0), 4 ps the other way at (1, 1)
    first = np.array([[40.0, 50.0], [60.0, 96.0]]) * PS
    second = np.array([[30.0, 50.0], [60.0, 100.0]]) * PS
    logic = one_class_logic()
    for a, b in ((first, second), (second, first)):
        store = PointStore()
        fill(store, RISING, a)
        fill(store, SECOND, b)
        spreads = class_spreads(logic, [RISING, SECOND], store, SLEWS, LOADS)
        [spread] = [item for item in spreads if item.kind == "cell_rise"]
        assert spread.members == 2
        assert spread.spread == pytest.approx(10 * PS, rel=1e-12)
        assert spread.share == pytest.approx(10 / 40, rel=1e-12)
        assert spread.slowest == (RISING if a is first else SECOND).label


@pytest.mark.parametrize("first, second, share, slowest", [
    # 10 ps apart at (0, 0) with RISING slower, 4 ps at (1, 1)
    ([[40.0, 50.0], [60.0, 96.0]], [[30.0, 50.0], [60.0, 100.0]], 10 / 40,  RISING),
    # 4 ps apart at (0, 0), 10 ps at (1, 1) with SECOND slower
    ([[40.0, 50.0], [60.0, 90.0]], [[44.0, 50.0], [60.0, 100.0]], 10 / 100, SECOND),
])
def test_spread_members_listed_in_both_orders(first, second, share, slowest):
    logic = one_class_logic()
    store = PointStore()
    fill(store, RISING, np.array(first) * PS)
    fill(store, SECOND, np.array(second) * PS)
    for order in ([RISING, SECOND], [SECOND, RISING]):
        [spread] = [item for item in class_spreads(logic, order, store, SLEWS, LOADS) if item.kind == "cell_rise"]
        assert spread.spread == pytest.approx(10 * PS, rel=1e-12)
        assert spread.share == pytest.approx(share, rel=1e-12)
        assert spread.slowest == slowest.label
