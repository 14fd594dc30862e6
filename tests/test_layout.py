import ast
import subprocess
import sys
from pathlib import Path

import networkx as nx

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "fern"

# the command line and the entry point that runs it
TOP = ("fern.cli", "fern.__main__")


def module_name(path, base) -> str:
    parts = path.relative_to(base).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(path, modules) -> set[str]:
    """FERN modules that a file imports anywhere, inside functions too."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
            names = [node.module] + [f"{node.module}.{alias.name}" for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            raise AssertionError(f"{path}: relative import, which this walk does not resolve")
        else:
            continue
        found.update(name for name in names if name in modules)
    return found


def import_graph(package=PACKAGE) -> nx.DiGraph:
    files = {module_name(path, package.parent): path for path in sorted(package.rglob("*.py"))}
    graph = nx.DiGraph()
    for name, path in files.items():
        graph.add_node(name)
        graph.add_edges_from((name, target) for target in imported(path, files) if target != name)
    return graph


def test_fern_has_no_import_circle():
    graph = import_graph()
    assert len(graph) > 40
    circles = [sorted(circle) for circle in nx.simple_cycles(graph)]
    assert circles == []


def test_lower_modules_never_import_the_command_line():
    graph = import_graph()
    assert sorted(graph.predecessors("fern.cli")) == ["fern.__main__"]
    lower = [name for name in graph if name not in TOP]
    assert [name for name in lower if "fern.cli" in nx.descendants(graph, name)] == []


def test_the_walk_finds_a_circle(tmp_path):
    package = tmp_path / "fern"
    (package / "paths").mkdir(parents=True)
    (package / "__init__.py").write_text("")
    (package / "paths" / "__init__.py").write_text("")
    (package / "low.py").write_text("def helper():\n    from fern.paths import high\n")
    (package / "paths" / "high.py").write_text("from fern import low\n")
    circles = [sorted(circle) for circle in nx.simple_cycles(import_graph(package))]
    assert circles == [["fern.low", "fern.paths.high"]]


def test_modules_that_benches_load_first_load_no_numpy():
    # benches limit BLAS to one thread after these imports, which only works
    # while numpy is not loaded yet
    code = ("import sys; import fern.cli, fern.common, fern.provenance, fern.runner, fern.tech; "
            "sys.exit('numpy' in sys.modules)")
    assert subprocess.run([sys.executable, "-c", code], cwd=ROOT).returncode == 0
