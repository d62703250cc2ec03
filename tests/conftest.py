import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))


@pytest.fixture(scope="session")
def repo():
    return REPO


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every recipe built once into a session folder, by cell name."""
    from brenka import build
    from brenka.recipes import RECIPES

    folder = tmp_path_factory.mktemp("gds")
    return {name: build.write_cell(name, folder) for name in sorted(RECIPES)}
