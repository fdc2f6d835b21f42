import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"

# The studies reach shared helpers through one module only, and the command table of the studies
# imports them all. The entry point joins the product's command line to the studies' commands.
SHARED = "die_tables"
STUDY_COMMANDS = "commands"
ENTRY = "__main__"


class LayoutError(Exception):
    pass


# IMPORTS
def imports(path, package):
    """(module, alias) of every embers module a file imports, module given as 'embers.x' or
    'embers.studies.y'. A file that cannot be read or parsed fails."""
    try:
        tree = ast.parse(path.read_bytes().decode("utf-8"), filename=str(path))
    except (OSError, UnicodeDecodeError, SyntaxError, ValueError) as error:
        raise LayoutError(f"{path.relative_to(package.parent)} cannot be read: {error}") from None
    inside = path.relative_to(package).parent.parts
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found += [(a.name, a.asname) for a in node.names if a.name.split(".")[0] == "embers"]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                parts = ["embers", *inside][:len(inside) + 2 - node.level]
                if len(parts) < 1:
                    raise LayoutError(f"{path.name} imports beyond the package")
                base = ".".join(parts + ([node.module] if node.module else []))
            else:
                base = node.module or ""
            if base.split(".")[0] != "embers":
                continue
            for a in node.names:
                named = f"{base}.{a.name}"
                found.append((named if _is_module(named, package) else base, a.asname))
        elif isinstance(node, ast.Call):
            name = node.func.attr if isinstance(node.func, ast.Attribute) else getattr(node.func, "id", "")
            if name in ("import_module", "__import__"):
                raise LayoutError(f"{path.relative_to(package.parent)} imports a module by name, which the layout "
                                  "check cannot follow")
    return found


def _is_module(dotted, package):
    parts = dotted.split(".")[1:]
    target = package.joinpath(*parts)
    return target.with_suffix(".py").is_file() or (target / "__init__.py").is_file() or target.is_dir()


def modules(package):
    product = {p.stem: p for p in package.glob("*.py")}
    studies = {p.stem: p for p in (package / "studies").glob("*.py")}
    if not product or not studies:
        raise LayoutError(f"{package} holds no product module or no study module")
    return product, studies


# RULES
def breaches(package):
    product, studies = modules(package)
    names = set(product) | set(studies)
    found = []
    for name, path in sorted(product.items()):
        if name == ENTRY:
            continue
        for module, _ in imports(path, package):
            if module == "embers.studies" or module.startswith("embers.studies."):
                found.append(f"product module {name} imports the study {module}")
    for name, path in sorted(studies.items()):
        if name == STUDY_COMMANDS:
            continue
        for module, _ in imports(path, package):
            parts = module.split(".")
            if parts[:2] == ["embers", "studies"] and parts[2:] and parts[2] not in (SHARED, "__init__"):
                found.append(f"study {name} imports the study {parts[2]}")
            if parts[:2] == ["embers", "studies"] and not parts[2:]:
                found.append(f"study {name} imports the whole study package")
    for name, path in sorted({**product, **{f"studies.{n}": p for n, p in studies.items()}}.items()):
        for module, alias in imports(path, package):
            if alias and alias != module.split(".")[-1] and alias in names:
                found.append(f"{name} imports {module} under the name of the module {alias}")
    for first in sorted(names):
        for second in sorted(names):
            if first != second and _one_word_more(first, second):
                found.append(f"module names {first} and {second} differ by one word")
    return found


def _one_word_more(short, long):
    """Whether long is short with one word added, words split at underscores."""
    a, b = short.strip("_").split("_"), long.strip("_").split("_")
    return len(b) == len(a) + 1 and any(b[:k] + b[k + 1:] == a for k in range(len(b)))


# THE PACKAGE
def test_embers_keeps_the_product_apart_from_the_studies():
    assert breaches(ROOT / "embers") == []


def test_every_study_module_is_checked():
    product, studies = modules(ROOT / "embers")
    assert SHARED in studies and STUDY_COMMANDS in studies and ENTRY in product
    assert "cli" in product and set(product) & set(studies) == {"__init__"}


# CASES
def test_clean_layout_passes():
    assert breaches(CASES / "clean" / "embers") == []


@pytest.mark.parametrize("case, message", [
    ("product_imports_study", "product module ring_search imports the study embers.studies.die_tables"),
    ("relative_product_import", "product module ring_search imports the study embers.studies.die_tables"),
    ("attempt_imports_attempt", "study curvature_rule imports the study correction_rule"),
    ("aliased_module", "imports embers.studies.die_tables under the name of the module correction_rule"),
    ("similar_names", "module names study and calibration_study differ by one word"),
])
def test_layout_breach_is_refused(case, message):
    assert any(message in found for found in breaches(CASES / case / "embers"))


@pytest.mark.parametrize("case, message", [
    ("unreadable", "cannot be read"),
    ("undecodable", "cannot be read"),
    ("dynamic_import", "by name"),
])
def test_module_that_cannot_be_followed_fails(case, message):
    with pytest.raises(LayoutError, match=message):
        breaches(CASES / case / "embers")


def test_missing_package_fails():
    with pytest.raises(LayoutError, match="no product module"):
        breaches(CASES / "missing" / "embers")
