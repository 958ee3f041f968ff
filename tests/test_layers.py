"""Import layers of the package"""

import ast
import shutil

import pytest

from conftest import REPO

# Lowest first: a module imports its own layer or a lower one
LAYERS = (
    ("ground", ("jabsizer.tomlfile", "jabsizer.kit", "jabsizer.spec", "jabsizer.record", "jabsizer.lut",
                "jabsizer.ngspice", "jabsizer.decks", "jabsizer.resistors")),
    ("writers and measure", ("jabsizer.netlist", "jabsizer.benches", "jabsizer.measure")),
    ("amp", ("jabsizer.amp",)),
    ("runs", ("jabsizer.runs",)),
    ("layout and views", ("jabsizer.layout", "jabsizer.views")),
    ("cli", ("jabsizer.cli", "jabsizer.__main__", "jabsizer")),
)
# Imports barred although the layers allow them
BARRED = (("jabsizer.amp", ("jabsizer.ngspice", "jabsizer.decks"), "the sizer's equations run no simulator"),)


def within(name, prefix):
    return name == prefix or name.startswith(prefix + ".")


def layer_of(name, root):
    # The package's own name covers its __init__ only, not every module
    matches = [(len(prefix), index) for index, (_, prefixes) in enumerate(LAYERS)
               for prefix in prefixes if within(name, prefix) and (prefix != root or name == root)]
    return max(matches)[1] if matches else None


def private(name):
    return name.startswith("_") and not (name.startswith("__") and name.endswith("__"))


def dotted(node, bound):
    """The module name an expression such as `ng` or `jabsizer.amp.levels` stands for, or None."""
    if isinstance(node, ast.Name):
        return bound.get(node.id)
    if isinstance(node, ast.Attribute):
        owner = dotted(node.value, bound)
        return owner and f"{owner}.{node.attr}"
    return None


def read(module, path, names, root):
    """Imports of the package in one file as (line, module), and uses of private names as (line, module, name)."""
    tree = ast.parse(path.read_text(), filename=str(path))
    base = module if path.name == "__init__.py" else module.rpartition(".")[0]
    imports, uses, bound = [], [], {}

    # Collect imports at every depth
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                if within(alias.name, root):
                    imports.append((node.lineno, alias.name))
                    bound[alias.asname or root] = alias.name if alias.asname else root
        elif isinstance(node, ast.ImportFrom):
            source = node.module or ""
            if node.level:
                parts = base.split(".")
                if node.level > len(parts):
                    raise ImportError(f"{path}:{node.lineno}: relative import above the package")
                source = ".".join(parts[:len(parts) - node.level + 1] + ([node.module] if node.module else []))
            if not within(source, root):
                continue
            for alias in node.names:
                if f"{source}.{alias.name}" in names:
                    imports.append((node.lineno, f"{source}.{alias.name}"))
                    bound[alias.asname or alias.name] = f"{source}.{alias.name}"
                elif (node.lineno, source) not in imports:
                    imports.append((node.lineno, source))
                if private(alias.name) and f"{source}.{alias.name}" not in names:
                    uses.append((node.lineno, source, alias.name))

    # Find private attributes of bound modules
    for node in ast.walk(tree):
        if isinstance(node, ast.Attribute) and private(node.attr):
            owner = dotted(node.value, bound)
            if owner in names:
                uses.append((node.lineno, owner, node.attr))
    return sorted(imports), sorted(uses)


def circles(edges):
    """The shortest circle through each module on a circle and not yet named in one."""
    found, named = [], set()
    for start in sorted(edges):
        if start in named:
            continue
        paths, queue, circle = {start: [start]}, [start], None
        while queue and not circle:
            module = queue.pop(0)
            for target in sorted(edges.get(module, ())):
                if target == start:
                    circle = paths[module] + [start]
                    break
                if target not in paths:
                    paths[target] = paths[module] + [target]
                    queue.append(target)
        if circle:
            named.update(circle)
            sites = ", ".join(edges[a][b] for a, b in zip(circle, circle[1:]))
            found.append(f"circle {' -> '.join(circle)} ({sites})")
    return found


def check(package):
    """Every breach of the layers in the package folder, one line each."""
    if not package.is_dir():
        raise FileNotFoundError(f"no package folder at {package}")
    root = package.name

    # Name every module, a package by its __init__
    modules = {}
    for path in sorted(package.rglob("*.py")):
        parts = path.relative_to(package.parent).with_suffix("").parts
        modules[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = path
    if not modules:
        raise FileNotFoundError(f"no modules in {package}")
    names = set(modules) | {name.rsplit(".", depth)[0] for name in modules for depth in range(1, name.count(".") + 1)}

    def named(name):
        layer = layer_of(name, root)
        return f"{name} ({LAYERS[layer][0]})" if layer is not None else name

    problems, edges = [], {}
    for module, path in modules.items():
        where = path.relative_to(package.parent).as_posix()
        layer = layer_of(module, root)
        if layer is None:
            problems.append(f"{where}: {module} lies in no layer")
        imports, uses = read(module, path, names, root)

        # Check each import against the layers
        for line, target in imports:
            if target not in names:
                problems.append(f"{where}:{line}: {module} imports {target}, no module of the package")
            if target == module:
                continue
            edges.setdefault(module, {}).setdefault(target, f"{where}:{line}")
            above = layer_of(target, root)
            if layer is not None and above is not None and above > layer:
                problems.append(f"{where}:{line}: {named(module)} imports {named(target)}")
            for importer, barred, reason in BARRED:
                if within(module, importer) and any(within(target, prefix) for prefix in barred):
                    problems.append(f"{where}:{line}: {named(module)} imports {named(target)}: {reason}")

        # Report private names used outside their module
        for line, owner, name in uses:
            if owner != module:
                problems.append(f"{where}:{line}: {module} uses {name}, private to {owner}")
    return problems + circles(edges)


@pytest.fixture
def copy(tmp_path):
    shutil.copytree(REPO / "jabsizer", tmp_path / "jabsizer", ignore=shutil.ignore_patterns("__pycache__"))
    return tmp_path / "jabsizer"


def append(path, *lines):
    """Append the lines to the file and give the number of the last one."""
    text = path.read_text().rstrip() + "\n\n\n" if path.exists() else ""
    text += "\n".join(lines) + "\n"
    path.write_text(text)
    return text.count("\n")


def test_the_tree_keeps_its_layers():
    problems = check(REPO / "jabsizer")
    print("\n".join(problems))
    assert problems == [], f"{len(problems)} problems"


def test_an_upward_import_inside_a_function_is_found(copy):
    line = append(copy / "ngspice.py", "def planted():", "    from jabsizer import cli")
    assert f"jabsizer/ngspice.py:{line}: jabsizer.ngspice (ground) imports jabsizer.cli (cli)" in check(copy)


def test_a_circle_between_ground_modules_is_found(copy):
    append(copy / "record.py", "def planted():", "    from jabsizer import spec")
    append(copy / "spec.py", "import jabsizer.record")
    found = [p for p in check(copy) if p.startswith("circle ")]
    assert any("jabsizer.record ->" in p and "jabsizer.spec ->" in p for p in found), found


@pytest.mark.parametrize("lines, owner, name", [
    (("from jabsizer.ngspice import _planted",), "jabsizer.ngspice", "_planted"),
    (("from jabsizer.amp import levels", "levels._Devices"), "jabsizer.amp.levels", "_Devices"),
    (("import jabsizer.ngspice as ng", "ng._planted"), "jabsizer.ngspice", "_planted"),
    (("import jabsizer.amp.levels", "jabsizer.amp.levels._Devices"), "jabsizer.amp.levels", "_Devices"),
], ids=["from-import", "module-name", "module-alias", "dotted-path"])
def test_a_private_name_used_outside_its_module_is_found(copy, lines, owner, name):
    line = append(copy / "cli.py", *lines)
    assert f"jabsizer/cli.py:{line}: jabsizer.cli uses {name}, private to {owner}" in check(copy)


def test_a_module_in_no_layer_is_found(copy):
    append(copy / "stray.py", '"""Stray module"""')
    assert "jabsizer/stray.py: jabsizer.stray lies in no layer" in check(copy)


def test_the_sizer_running_the_simulator_is_found(copy):
    line = append(copy / "amp" / "planted.py", "from jabsizer import ngspice")
    assert (f"jabsizer/amp/planted.py:{line}: jabsizer.amp.planted (amp) imports jabsizer.ngspice (ground): "
            "the sizer's equations run no simulator") in check(copy)


def test_a_clean_package_passes_and_one_upward_import_fails(tmp_path):
    package = tmp_path / "jabsizer"
    package.mkdir()

    # Write two ground modules and a writer
    (package / "tomlfile.py").write_text(
        "_UNIT = 1e-6\n\n\nclass Table:\n    def __init__(self):\n        self._scale = _UNIT\n")
    (package / "spec.py").write_text("from jabsizer import tomlfile\n\nTABLE = tomlfile.Table()\n")
    (package / "netlist.py").write_text("from . import tomlfile\n\n\ndef write():\n    return tomlfile.Table()\n")
    assert check(package) == []

    # Plant one upward import
    line = append(package / "spec.py", "def planted():", "    from jabsizer.netlist import write")
    assert check(package) == [
        f"jabsizer/spec.py:{line}: jabsizer.spec (ground) imports jabsizer.netlist (writers and measure)"]


def test_garbled_input_fails(copy, tmp_path):
    with pytest.raises(FileNotFoundError):
        check(tmp_path / "missing" / "jabsizer")
    (copy / "broken.py").write_text("def broken(:\n")
    with pytest.raises(SyntaxError):
        check(copy)
