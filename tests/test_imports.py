"""The package's import graph: no two modules import each other (a module that reads another's code is read by
it in turn only through a third), counting imports inside functions as well as at the top. The check reads the
sources with ast; it runs nothing."""

import ast
from pathlib import Path

import pytest

from conftest import ROOT


def module_names(root: Path) -> dict[str, Path]:
    out = {}
    for f in (root / "wicket_sizer").rglob("*.py"):
        parts = f.relative_to(root).with_suffix("").parts
        out[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = f
    return out


def imports_of(name: str, path: Path, known: dict[str, Path]) -> set[str]:
    """The package's modules that one module imports anywhere in its text (top level and inside functions)."""
    got = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            got |= {a.name for a in node.names}
        elif isinstance(node, ast.ImportFrom):
            base = name.split(".")
            if node.level:
                base = base[:len(base) - node.level + (1 if path.name == "__init__.py" else 0)]
            mod = ".".join(base + ([node.module] if node.module else []))
            got.add(mod)
            got |= {f"{mod}.{a.name}" for a in node.names}
    return {m for m in got if m in known and m != name and m != "wicket_sizer"}


def mutual_pairs(root: Path) -> list[tuple[str, str]]:
    known = module_names(root)
    graph = {n: imports_of(n, p, known) for n, p in known.items()}
    return sorted({tuple(sorted((a, b))) for a in graph for b in graph[a] if a in graph[b]})


def test_no_two_modules_of_the_package_import_each_other():
    # Case: the package as committed. Figure: no pair of modules that import each other.
    assert mutual_pairs(ROOT) == []


@pytest.mark.parametrize("second", ["from .one import x\n", "def late():\n    from . import one\n"])
def test_the_check_finds_two_modules_that_import_each_other(tmp_path, second):
    # Case: a made-up package of two modules, the second importing the first at its top or inside a function.
    # Figure: the pair found either way.
    pkg = tmp_path / "wicket_sizer" / "cell"
    pkg.mkdir(parents=True)
    (tmp_path / "wicket_sizer" / "__init__.py").write_text("")
    (pkg / "__init__.py").write_text("")
    (pkg / "one.py").write_text("from .two import y\nx = 1\n")
    (pkg / "two.py").write_text(second + "y = 2\n")
    assert mutual_pairs(tmp_path) == [("wicket_sizer.cell.one", "wicket_sizer.cell.two")]


def test_the_check_fails_on_a_module_it_cannot_parse(tmp_path):
    # Case: a module of garbled text. Figure: the check raises, it never reads the package as clean.
    (tmp_path / "wicket_sizer").mkdir()
    (tmp_path / "wicket_sizer" / "__init__.py").write_text("")
    (tmp_path / "wicket_sizer" / "bad.py").write_text("def (:\n")
    with pytest.raises(SyntaxError):
        mutual_pairs(tmp_path)
