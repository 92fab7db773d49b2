import ast
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def bench_imports(path, names):
    """The bench modules that PATH imports, at the top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("benches.")}
        elif isinstance(node, ast.ImportFrom) and node.module == "benches":
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("benches."):
            found.add(node.module.split(".")[1])
    return found & names


def cycle(graph):
    """One import cycle as a list of modules, or None."""
    state = {}

    def visit(module, path):
        state[module] = "open"
        for target in sorted(graph[module]):
            if state.get(target) == "open":
                return path[path.index(target):] + [target]
            if target not in state:
                found = visit(target, path + [target])
                if found:
                    return found
        state[module] = "done"
        return None

    for module in sorted(graph):
        if module not in state:
            found = visit(module, [module])
            if found:
                return found
    return None


def test_no_import_cycle():
    names = {path.stem for path in BENCHES.glob("*.py")}
    graph = {path.stem: bench_imports(path, names) - {path.stem} for path in BENCHES.glob("*.py")}
    assert graph["duty"] >= {"driverdeck"} and graph["modelflow"] >= {"driverdeck"}
    found = cycle(graph)
    assert found is None, "benches import each other: " + " -> ".join(found)


def test_cycle_is_found():
    assert cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert cycle({"a": {"b"}, "b": set()}) is None
