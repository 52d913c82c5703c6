# ----------------------------------------------------------------------------
# test_cells.py    tests of the recipes' shared wiring
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from uvring import cells
from uvring.layout import LayoutError
from uvring.template import Template


class Recorder:
    """A stand-in drawing that keeps the wires a recipe would draw."""

    def __init__(self):
        self.t = Template()
        self.r = SimpleNamespace(wire=260, cnt=160, m1_space=180)
        self.name = "uvr_test"
        self.width = 6 * self.t.site
        self.wires = []

    def wire(self, net, x0, y0, x1, y1):
        self.wires.append((net, x0, y0, x1, y1))


def device(kind, drains):
    return SimpleNamespace(kind=kind, drains=drains, activ=SimpleNamespace(y0=610, y1=1350))


@pytest.mark.parametrize("column, fits", [
    ((1130, 1290), True),
    ((1070, 1230), True),
    ((1060, 1220), False),
    ((1180, 1340), False),
])
def test_shared_drain_column_must_lie_on_the_wire(column, fits):
    d = Recorder()
    n, p = device("nmos", [column]), device("pmos", [column])
    if fits:
        assert cells.drain_output(d, "Y", n, p) == 2
        assert d.wires[0][1] == 1070 and d.wires[0][3] == 1330
    else:
        with pytest.raises(LayoutError, match="off the wire of track 2"):
            cells.drain_output(d, "Y", n, p)


def test_drain_bars_take_the_rightmost_shared_track():
    d = Recorder()
    n = device("nmos", [(1130, 1290), (2150, 2310)])
    p = device("pmos", [(1130, 1290), (3170, 3330)])
    assert cells.drain_output(d, "Y", n, p) == 4


def test_drain_bars_with_no_shared_track_fail():
    d = Recorder()
    n = device("nmos", [(1130, 1290), (1200, 1300)])
    p = device("pmos", [(2150, 2310), (3170, 3330)])
    with pytest.raises(LayoutError, match="no track reaches both drain bars"):
        cells.drain_output(d, "Y", n, p)
