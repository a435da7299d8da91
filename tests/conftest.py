from __future__ import annotations

from pathlib import Path

import pytest

from gyrator.design import PROVISIONAL
from gyrator.kit import Kit, load_kit
from gyrator.views import write_views

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def kit() -> Kit:
    return load_kit("sky130")


@pytest.fixture(scope="session")
def built(kit: Kit, tmp_path_factory: pytest.TempPathFactory) -> Path:
    build = tmp_path_factory.mktemp("build")
    write_views(PROVISIONAL, kit, build)
    return build
