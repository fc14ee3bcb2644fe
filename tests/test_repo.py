"""Repository content tests."""
import subprocess

from tests.conftest import ROOT

BUILT = (".gds", ".gds.gz", ".oas", ".def", ".odb", ".spef", ".raw", ".vcd")


def test_no_built_layout_or_waveform_is_tracked():
    r = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    files = r.stdout.split()
    assert files, "git ls-files listed nothing"
    bad = [f for f in files if f.lower().endswith(BUILT)]
    assert not bad, f"built files tracked: {bad}"


def imports(path, package):
    """The hvcol modules one source file imports, at any depth in the file."""
    import ast

    tree = ast.parse(path.read_text())
    here = package.split(".")
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found |= {a.name for a in node.names if a.name.split(".")[0] == "hvcol"}
        elif isinstance(node, ast.ImportFrom):
            base = ".".join(here[:len(here) - node.level + 1]) if node.level else ""
            module = ".".join(p for p in (base, node.module or "") if p)
            if module.split(".")[0] != "hvcol":
                continue
            found.add(module)
            found |= {f"{module}.{a.name}" for a in node.names}
    return found


def circle(graph):
    """One import circle of a module graph as a list of names, or None."""
    state = {}

    def visit(name, path):
        state[name] = "open"
        for m in sorted(graph[name]):
            if state.get(m) == "open":
                return path[path.index(m):] + [m]
            if m not in state:
                found = visit(m, path + [m])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_circle_finder_on_planted_graphs():
    assert circle({"a": {"b"}, "b": {"c"}, "c": set()}) is None
    assert circle({"a": {"b"}, "b": {"a"}}) == ["a", "b", "a"]
    assert circle({"b": {"a"}, "a": {"c"}, "c": {"b"}, "d": {"a"}}) == ["a", "c", "b", "a"]


def test_no_module_imports_in_a_circle():
    # map every module of hvcol to the modules it imports
    source = ROOT / "hvcol"
    modules = {}
    for path in source.rglob("*.py"):
        parts = ("hvcol",) + path.relative_to(source).with_suffix("").parts
        name = ".".join(parts[:-1]) if parts[-1] == "__init__" else ".".join(parts)
        package = name if parts[-1] == "__init__" else ".".join(parts[:-1])
        modules[name] = (path, package)
    graph = {name: {m for m in imports(path, package) if m in modules and m != name}
             for name, (path, package) in modules.items()}
    print(f"{len(graph)} modules, {sum(map(len, graph.values()))} imports")
    assert len(graph) > 30 and "hvcol.ruletest.report" in graph["hvcol.ruletest.__main__"]

    # find a circle
    found = circle(graph)
    assert found is None, "import circle: " + " -> ".join(found)
