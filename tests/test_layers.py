from __future__ import annotations

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).parent.parent / "src" / "gyrator"
# a stage may import its own modules and those of lower stages; paper stands beside the others
STAGES = {"gmid": 1, "sizing": 2, "characterise": 3, "paper": 1, "cli": 4}


def stage_of(module: str) -> tuple[str, int]:
    first = module.split(".")[1] if module.count(".") else ""
    return first, STAGES.get(first, 0)


def imports_of(path: Path) -> list[str]:
    found = []
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("gyrator"):
            found += [f"{node.module}.{alias.name}" if node.module == "gyrator" else node.module for alias in node.names]
        elif isinstance(node, ast.Import):
            found += [alias.name for alias in node.names if alias.name.startswith("gyrator")]
    return found


def crossings(root: Path) -> list[str]:
    bad = []
    for path in sorted(root.rglob("*.py")):
        module = "gyrator." + ".".join(path.relative_to(root).with_suffix("").parts)
        own, level = stage_of(module)
        for imported in imports_of(path):
            other, other_level = stage_of(imported)
            if other != own and (other_level > level or other_level == level and level > 0):
                bad.append(f"{module} imports {imported}")
    return bad


def test_no_module_imports_a_stage_above_it() -> None:
    assert crossings(PACKAGE) == []


@pytest.mark.parametrize(
    "module, line, fails",
    [
        ("cells/x.py", "from gyrator.sizing.search import SLICES\n", True),
        ("gmid/x.py", "def f() -> None:\n    from gyrator.characterise import loops\n", True),
        ("paper/x.py", "from gyrator import sizing\n", True),
        ("gmid/x.py", "from gyrator.paper import equations\n", True),
        ("sizing/x.py", "from gyrator.gmid.lookup import Tables\n", False),
        ("characterise/x.py", "from gyrator.sizing import bias\n", False),
        ("cells/x.py", "from gyrator.design import SLICES\n", False),
    ],
)
def test_a_planted_import_is_found(tmp_path: Path, module: str, line: str, fails: bool) -> None:
    path = tmp_path / module
    path.parent.mkdir(parents=True)
    path.write_text(line)
    assert bool(crossings(tmp_path)) == fails


def test_a_garbled_module_fails(tmp_path: Path) -> None:
    (tmp_path / "x.py").write_text("from gyrator import (\n")
    with pytest.raises(SyntaxError):
        crossings(tmp_path)
