import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
# The X2 cells take the router up to half a minute each, so unit tests build these; make cells and signoff's
# lef and rebuilt checks take every cell.
QUICK = ("brenka_inv_1", "brenka_nand2_1", "brenka_nor2_1", "brenka_tiehi", "brenka_fill_1")
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))


@pytest.fixture(scope="session")
def repo():
    return REPO


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """The quick cells built once into a session folder, by cell name."""
    from brenka import build

    folder = tmp_path_factory.mktemp("gds")
    return {name: build.write_cell(name, folder) for name in QUICK}
