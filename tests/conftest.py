# ----------------------------------------------------------------------------
# conftest.py    shared paths of the uvring tests
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

TOP = Path(__file__).resolve().parent.parent
CASES = TOP / "tests" / "cases"
sys.path.insert(0, str(TOP))


def library_cells():
    """The library's cells, from the one list that the Makefile and every module read."""
    from uvring import library
    return library.cells()


CELLS = library_cells()


@pytest.fixture
def cases():
    return CASES


def listed(key):
    """signoff/pending holds a row of this key, a listed miss."""
    return any(line.split()[:1] == [key] for line in (TOP / "signoff" / "pending").read_text().splitlines())


def built(path):
    """A built file that a test reads; a missing one fails the test."""
    path = TOP / path
    if not path.is_file():
        pytest.fail("%s is not built; run make first" % path.relative_to(TOP))
    return path


def unlabelled_inv_x1(folder):
    """A copy of the built uvr_inv_x1 with its Metal1 labels removed, written to folder."""
    import klayout.db as db
    from uvring import kit
    layout = db.Layout()
    layout.read(str(built("build/gds/uvr_inv_x1.gds")))
    layout.clear_layer(layout.find_layer(*kit.layer("Metal1.text")))
    folder.mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "uvr_inv_x1.gds"))
    return folder / "uvr_inv_x1.gds"
