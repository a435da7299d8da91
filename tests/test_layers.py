from __future__ import annotations

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).parent.parent / "src" / "gyrator"
# each stage may import the stages before it; paper stands apart, and cli may import anything
CHAIN = ("gmid", "sizing", "characterise")
APART = ("paper",)


def stage_of(module: str) -> str:
    parts = module.split(".")
    return parts[1] if len(parts) > 1 and parts[1] in (*CHAIN, *APART, "cli") else ""


def allowed(own: str, other: str) -> bool:
    if own in ("cli", other) or other == "":
        return True
    if own in CHAIN and other in CHAIN:
        return CHAIN.index(other) < CHAIN.index(own)
    return False


def imports_of(path: Path, module: str) -> list[str]:
    package = module.split(".")[:-1] if path.name != "__init__.py" else module.split(".")
    found = []
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                base = ".".join(package[: len(package) - node.level + 1] + ([base] if base else []))
            if base == "gyrator":
                found += [f"gyrator.{alias.name}" for alias in node.names]
            elif base.startswith("gyrator."):
                found.append(base)
        elif isinstance(node, ast.Import):
            found += [alias.name for alias in node.names if alias.name.startswith("gyrator")]
    return found


def crossings(root: Path) -> list[str]:
    bad = []
    for path in sorted(root.rglob("*.py")):
        module = "gyrator." + ".".join(path.relative_to(root).with_suffix("").parts)
        for imported in imports_of(path, module):
            if not allowed(stage_of(module), stage_of(imported)):
                bad.append(f"{module} imports {imported}")
    return bad


def test_no_module_imports_a_stage_above_it() -> None:
    assert crossings(PACKAGE) == []


@pytest.mark.parametrize(
    "module, line, fails",
    [
        ("cells/x.py", "from gyrator.sizing.search import SLICES\n", True),
        ("cells/x.py", "from ..sizing.search import Device\n", True),
        ("gmid/x.py", "def f() -> None:\n    from gyrator.characterise import loops\n", True),
        ("gmid/x.py", "from ..characterise import loops\n", True),
        ("paper/x.py", "from gyrator import sizing\n", True),
        ("gmid/x.py", "from gyrator.paper import equations\n", True),
        ("sizing/x.py", "from gyrator.paper import equations\n", True),
        ("characterise/x.py", "from gyrator.paper.runs import PaperError\n", True),
        ("x.py", "import gyrator.gmid.lookup\n", True),
        ("sizing/x.py", "from gyrator.gmid.lookup import Tables\n", False),
        ("sizing/x.py", "from . import buffer\n", False),
        ("characterise/x.py", "from gyrator.sizing import bias\n", False),
        ("cells/x.py", "from gyrator.design import SLICES\n", False),
        ("cells/x.py", "from ..design import SLICES\n", False),
        ("cli.py", "from gyrator.paper import runs\n", False),
    ],
)
def test_a_planted_import_is_found(tmp_path: Path, module: str, line: str, fails: bool) -> None:
    path = tmp_path / module
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(line)
    assert bool(crossings(tmp_path)) == fails


def test_a_garbled_module_fails(tmp_path: Path) -> None:
    (tmp_path / "x.py").write_text("from gyrator import (\n")
    with pytest.raises(SyntaxError):
        crossings(tmp_path)
