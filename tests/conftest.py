# ----------------------------------------------------------------------------
# conftest.py    shared paths of the uvring tests
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

TOP = Path(__file__).resolve().parent.parent
CASES = TOP / "tests" / "cases"
sys.path.insert(0, str(TOP))


@pytest.fixture
def cases():
    return CASES


def built(path):
    """A built file that a test reads; a missing one fails the test."""
    path = TOP / path
    if not path.is_file():
        pytest.fail("%s is not built; run make first" % path.relative_to(TOP))
    return path
