from __future__ import annotations

from pathlib import Path

import pytest

from gyrator.corners import corner
from gyrator.design import Design, load
from gyrator.gmid import tables
from gyrator.kit import Kit, load_kit
from gyrator.views import write_views

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def kit() -> Kit:
    return load_kit("sky130")


@pytest.fixture(scope="session")
def design() -> Design:
    """The default target as sized by the tool, kept as a fixed input of the view and bench tests."""
    return load(CASES / "design_default.json")


@pytest.fixture(scope="session")
def built(kit: Kit, design: Design, tmp_path_factory: pytest.TempPathFactory) -> Path:
    build = tmp_path_factory.mktemp("build")
    write_views(design, kit, build)
    return build


@pytest.fixture(scope="session")
def tt_tables(kit: Kit, tmp_path_factory: pytest.TempPathFactory) -> Path:
    """The tables at tt alone, built by the tests themselves."""
    out = tmp_path_factory.mktemp("gmid")
    tables.build(kit, [corner("tt")], out, out / "runs", 1)
    return out
