# ------------------------------------------------------------------
# test_imports.py  import graph of the thimo package
# ------------------------------------------------------------------

import ast
import importlib
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "thimo"


def module_name(path):
    parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


MODULES = {module_name(path): path for path in sorted(PACKAGE.rglob("*.py"))}


def imported(name, path):
    """Every thimo module that a file names in an import statement, at any depth of the file."""
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = package
            for _ in range(node.level - 1):
                base = base.rpartition(".")[0]
            if node.level:
                base = f"{base}.{node.module}" if node.module else base
            else:
                base = node.module
            found.add(base)
            # from . import kit names a module, from .kit import X names a value
            found.update(f"{base}.{alias.name}" for alias in node.names if f"{base}.{alias.name}" in MODULES)
    return {module for module in found if module in MODULES}


GRAPH = {name: imported(name, path) for name, path in MODULES.items()}


# ------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------

def test_reader_resolves_relative_imports():
    assert "thimo.pair" in GRAPH["thimo.sizing"]
    assert "thimo.design" in GRAPH["thimo.sizing"]
    assert "thimo.simulate" in GRAPH["thimo.cli"]
    assert "thimo.layout.build" in GRAPH["thimo.cli"]


def test_reader_sees_an_import_inside_a_function(tmp_path):
    path = tmp_path / "late.py"
    path.write_text("def main():\n    from .cli import main as command\n    return command()\n")
    assert imported("thimo.late", path) == {"thimo.cli"}


def test_reader_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "garbled.py"
    path.write_text("from . import (\n")
    with pytest.raises(SyntaxError):
        imported("thimo.garbled", path)


# ------------------------------------------------------------------
# Package
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(MODULES))
def test_every_module_imports(name):
    importlib.import_module(name)


@pytest.mark.parametrize("name", sorted(set(MODULES) - {"thimo.cli"}))
def test_no_module_imports_the_command_line(name):
    assert "thimo.cli" not in GRAPH[name]


def test_no_import_loop():
    def loop_from(start, trail):
        for module in sorted(GRAPH[trail[-1]]):
            if module == start:
                return trail + [module]
            if module not in trail:
                found = loop_from(start, trail + [module])
                if found:
                    return found
        return None

    loops = [loop for loop in (loop_from(name, [name]) for name in sorted(GRAPH)) if loop]
    assert not loops, " -> ".join(loops[0])
