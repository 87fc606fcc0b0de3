# Module layering tests

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "embsizer"

# Rank of each module inside embsizer; a cell module may import only modules of a lower rank
RANKS = {
    "design": 0, "equations": 0, "lookup": 0, "modulator": 0, "predictions": 0, "spice": 0, "tables": 0,
    "layout": 0, "layout.kit": 0,
    "first_stage": 1, "varsource": 1,
    "amplifier": 2,
    "integrator": 3,
    "sizing": 4,
}
CELLS = ("first_stage", "varsource", "amplifier", "integrator")


def imported(source, package=PACKAGE):
    """Return the embsizer modules that a top-level module's source imports, at any depth of its body."""
    names = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names |= {alias.name.removeprefix("embsizer.") for alias in node.names
                      if alias.name.startswith("embsizer.")}
        elif isinstance(node, ast.ImportFrom):
            if node.level == 0 and not (node.module or "").startswith("embsizer"):
                continue
            if node.level > 1:
                raise ValueError(f"line {node.lineno}: an import {node.level} levels up leaves the package")
            base = (node.module or "").removeprefix("embsizer").removeprefix(".")
            for alias in node.names:
                target = f"{base}.{alias.name}" if base else alias.name
                if (package / f"{target.replace('.', '/')}.py").is_file():
                    names.add(target)
                elif base:
                    names.add(base)
                else:
                    raise ValueError(f"line {node.lineno}: embsizer has no module {alias.name}")
    return names


def misplaced(cell, source):
    """Return the imports of a cell module that are not below it in RANKS."""
    rank = RANKS[cell]
    return sorted(name for name in imported(source) if RANKS.get(name, rank) >= rank)


@pytest.mark.parametrize("cell", CELLS)
def test_cell_imports_only_modules_below_it(cell):
    source = (PACKAGE / f"{cell}.py").read_text()
    names = sorted(imported(source))
    print(f"layering: {cell} (rank {RANKS[cell]}) imports {', '.join(names)}")
    assert misplaced(cell, source) == []


def test_every_ranked_module_exists():
    for name in RANKS:
        path = PACKAGE / f"{name.replace('.', '/')}.py"
        assert path.is_file() or (PACKAGE / name / "__init__.py").is_file(), name


@pytest.mark.parametrize("source, found", [
    ("from . import lookup, varsource\n", []),
    ("from .layout.kit import kit_root\n", []),
    ("def main():\n    from . import sizing as sizing_file\n", ["sizing"]),
    ("import embsizer.sizing\n", ["sizing"]),
    ("from embsizer import integrator\n", ["integrator"]),
    ("from .amplifier import device_size\n", ["amplifier"]),
    ("from . import settling\n", ["settling"]),
    ("import numpy\nfrom scipy import optimize\n", []),
])
def test_misplaced_imports_are_found(source, found):
    print(f"layering: {source.strip()!r} in amplifier")
    assert misplaced("amplifier", source) == found


@pytest.mark.parametrize("source", ["from . import nomodule\n", "from .. import sizing\n", "from . import (\n"])
def test_unreadable_import_fails(source):
    with pytest.raises((ValueError, SyntaxError)):
        misplaced("amplifier", source)
