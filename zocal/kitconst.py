import argparse
import ast
import json
import operator
import os
import re
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from functools import cached_property
from importlib import metadata
from pathlib import Path

from zocal.pdk import KIT

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "tests/cases/kit_constants.toml"
REPORT = ROOT / "doc/kit_constants.rst"
RULE_DECKS = "libs.tech/klayout/tech/drc/rule_decks"
UNITS = {"ohm/sq": 1.0, "um": 1e-6, "1": 1.0, "layer": None}
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
SAME = 1e-9
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
ROW_FIELDS = {"group", "name", "unit", "package", "kit"}


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    group: str
    name: str
    unit: str
    package_file: str
    package_symbol: str
    kit_file: str
    kit_key: str
    package_value: object
    kit_value: object

    @property
    def layer(self):
        return self.unit == "layer"

    @property
    def absolute(self):
        return None if self.layer else tidy(self.package_value - self.kit_value)

    @property
    def relative(self):
        if self.layer or self.kit_value == 0:
            return None
        return self.absolute / self.kit_value

    @property
    def same(self):
        if self.layer:
            return self.package_value == self.kit_value
        return abs(self.absolute) <= SAME * max(1.0, abs(self.kit_value))


def tidy(value):
    """Drop the float noise of sums such as 0.35 - 0.26 - 0.02 + 0.05."""
    return float(f"{value:.12g}")


def spice_number(text):
    match = re.fullmatch(r"\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*\s*", str(text), re.I)
    if not match:
        raise StudyError(f"{text!r} is not a number")
    scale = SPICE_SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def read_text(path):
    try:
        return path.read_text()
    except FileNotFoundError:
        raise StudyError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise StudyError(f"{path}: not readable ({error})") from None


# python sources, read without running them

class PythonSource:
    def __init__(self, path):
        self.path = path
        try:
            self.tree = ast.parse(read_text(path), filename=str(path))
        except SyntaxError as error:
            raise StudyError(f"{path}: not readable Python ({error.msg}, line {error.lineno})") from None
        self.scopes = {}
        for node in ast.walk(self.tree):
            if isinstance(node, (ast.ClassDef, ast.FunctionDef)):
                self.scopes.setdefault(node.name, []).append(node)
        self._bindings = {}

    def scope(self, name):
        found = self.scopes.get(name, [])
        if not found:
            raise StudyError(f"{self.path}: no class or function {name}")
        if len(found) > 1:
            raise StudyError(f"{self.path}: {len(found)} classes or functions named {name}")
        return found[0]

    def constant(self, symbol):
        """NAME at module level, SCOPE.NAME anywhere inside a class or function, FUNCTION(NAME) as a default."""
        match = re.fullmatch(r"(\w+)\((\w+)\)|(\w+)\.(\w+)|(\w+)", symbol)
        if not match:
            raise StudyError(f"{self.path}: {symbol!r} is not a symbol")
        function, parameter, scope, name, top = match.groups()
        if function:
            return self.default(function, parameter)
        if top:
            bindings = self.bindings(self.tree, walk=False).get(top, [])
        else:
            bindings = self.bindings(self.scope(scope), walk=True).get(name, [])
        if not bindings:
            raise StudyError(f"{self.path}: {symbol} is not assigned")
        values = {self.literal(value, symbol) for value in bindings}
        if len(values) > 1:
            raise StudyError(f"{self.path}: {symbol} is assigned {len(bindings)} times with different values")
        return values.pop()

    def bindings(self, root, walk):
        """Name to the values bound to it, None where the binding is not a plain assignment."""
        key = (id(root), walk)
        if key not in self._bindings:
            found = {}
            for node in ast.walk(root) if walk else root.body:
                if isinstance(node, ast.Assign):
                    for target in node.targets:
                        if isinstance(target, ast.Name):
                            found.setdefault(target.id, []).append(node.value)
                        else:
                            for item in ast.walk(target):
                                if isinstance(item, ast.Name):
                                    found.setdefault(item.id, []).append(None)
                elif isinstance(node, ast.AnnAssign) and isinstance(node.target, ast.Name):
                    found.setdefault(node.target.id, []).append(node.value)
                elif isinstance(node, (ast.AugAssign, ast.For, ast.NamedExpr)):
                    for item in ast.walk(node.target):
                        if isinstance(item, ast.Name):
                            found.setdefault(item.id, []).append(None)
            self._bindings[key] = found
        return self._bindings[key]

    def default(self, function, parameter):
        node = self.scope(function)
        if not isinstance(node, ast.FunctionDef):
            raise StudyError(f"{self.path}: {function} is not a function")
        arguments = node.args
        positional = arguments.posonlyargs + arguments.args
        defaults = dict(zip([item.arg for item in positional[len(positional) - len(arguments.defaults):]],
                            arguments.defaults))
        defaults.update({item.arg: value for item, value in zip(arguments.kwonlyargs, arguments.kw_defaults)
                         if value is not None})
        if parameter not in defaults:
            raise StudyError(f"{self.path}: {function} has no parameter {parameter} with a default")
        return self.literal(defaults[parameter], f"{function}({parameter})")

    def literal(self, node, symbol):
        try:
            value = ast.literal_eval(node) if node is not None else None
        except (ValueError, TypeError, SyntaxError):
            value = None
        if isinstance(value, tuple) and len(value) == 2 and all(type(item) is int for item in value):
            return value
        if type(value) in (int, float):
            return value
        raise StudyError(f"{self.path}: {symbol} is not a number or a layer pair")


def evaluate(source, expression):
    """A symbol of a python source, or sums and products of its symbols."""
    try:
        tree = ast.parse(expression, mode="eval").body
    except SyntaxError:
        raise StudyError(f"{source.path}: expression {expression!r} does not parse") from None

    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return node.value
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.Name):
            return source.constant(node.id)
        if isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name):
            return source.constant(f"{node.value.id}.{node.attr}")
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and len(node.args) == 1
                and isinstance(node.args[0], ast.Name) and not node.keywords):
            return source.constant(f"{node.func.id}({node.args[0].id})")
        raise StudyError(f"{source.path}: expression {expression!r} holds {ast.unparse(node)!r}, "
                         "which is not a symbol or arithmetic")

    try:
        result = value(tree)
    except TypeError:
        raise StudyError(f"{source.path}: expression {expression!r} does arithmetic on a layer pair") from None
    return result if isinstance(result, tuple) else tidy(result)


# kit files

def scaled(text, unit):
    return tidy(spice_number(text) / UNITS[unit]) if UNITS.get(unit) else tidy(spice_number(text))


class JsonFile:
    def __init__(self, path):
        self.path = path
        try:
            self.data = json.loads(read_text(path))
        except json.JSONDecodeError as error:
            raise StudyError(f"{path}: not readable JSON ({error})") from None

    def value(self, key, unit):
        node = self.data
        for part in key.split("."):
            if not isinstance(node, dict) or part not in node:
                raise StudyError(f"{self.path}: no {key}")
            node = node[part]
        if type(node) in (int, float):
            return tidy(node)
        # the PyCell technology file writes SI values with a SPICE scale, so 0.07 um reads '0.07u'
        if isinstance(node, str) and UNITS.get(unit):
            return scaled(node, unit)
        raise StudyError(f"{self.path}: {key} is {node!r}, not a number")


class SpiceLibrary:
    """The .param lines of every .LIB section of an ngspice library."""

    def __init__(self, path):
        self.path = path
        lines = []
        for number, line in enumerate(read_text(path).splitlines(), 1):
            if line.startswith("+") and lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            elif line.strip() and not line.lstrip().startswith("*"):
                lines.append((number, line.strip()))
        self.sections, current = {}, None
        for number, line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".lib" and len(words) == 2:
                if current is not None:
                    raise StudyError(f"{path}: line {number} opens a section inside .LIB {current}")
                current = words[1]
                if current.lower() in self.sections:
                    raise StudyError(f"{path}: .LIB {current} is defined twice")
                self.sections[current.lower()] = []
            elif head == ".endl" and current is not None:
                current = None
            elif head == ".param" and current is not None:
                text = line[len(words[0]):]
                if not re.fullmatch(r"(\s*\w+\s*=\s*[^\s=]+)+\s*", text):
                    raise StudyError(f"{path}: line {number} is not a list of name = value: {line!r}")
                self.sections[current.lower()] += re.findall(r"(\w+)\s*=\s*([^\s=]+)", text)
        if current is not None:
            raise StudyError(f"{path}: .LIB {current} has no .ENDL")

    def value(self, key, unit):
        section, _, name = key.partition(".")
        if not name:
            raise StudyError(f"{self.path}: key {key!r} must read SECTION.PARAM")
        if section.lower() not in self.sections:
            raise StudyError(f"{self.path}: no .LIB {section}")
        found = [value for item, value in self.sections[section.lower()] if item == name]
        if len(found) != 1:
            raise StudyError(f"{self.path}: .LIB {section} sets {name} {len(found)} times, not once")
        return scaled(found[0], unit)


class LayerProperties:
    def __init__(self, path):
        self.path = path
        try:
            root = ElementTree.fromstring(read_text(path))
        except ElementTree.ParseError as error:
            raise StudyError(f"{path}: not readable XML ({error})") from None
        self.sources = {}
        for item in [*root.iter("properties"), *root.iter("group-members")]:
            name = (item.findtext("name") or "").strip()
            self.sources.setdefault(name, set()).add((item.findtext("source") or "").strip())

    def value(self, key, unit):
        sources = self.sources.get(key, set())
        if not sources:
            raise StudyError(f"{self.path}: no layer {key}")
        if len(sources) > 1:
            raise StudyError(f"{self.path}: layer {key} has {len(sources)} different sources")
        source = next(iter(sources))
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source)
        if not match:
            raise StudyError(f"{self.path}: layer {key} has the source {source!r}, not LAYER/DATATYPE")
        return int(match.group(1)), int(match.group(2))


READERS = {".json": JsonFile, ".lib": SpiceLibrary, ".lyp": LayerProperties}


# reading both sides

def installed_root(name="ihp-gdsfactory", version="2.0.1"):
    """The folder that holds the installed package, found from its metadata without importing it."""
    try:
        distribution = metadata.distribution(name)
    except metadata.PackageNotFoundError:
        raise StudyError(f"{name} is not installed (make setup installs it from requirements-nodeps.txt)") from None
    if distribution.version != version:
        raise StudyError(f"{name} {distribution.version} is installed, but the table was labelled on {version}")
    return Path(distribution.locate_file(""))


def kit_folder(pdk_root=None):
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError(f"PDK_ROOT is not set; it must name the folder that holds {KIT}")
    folder = Path(root) / KIT
    if not folder.is_dir():
        raise StudyError(f"{folder}: no such folder")
    return folder


def load_table(path):
    try:
        table = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: not readable TOML ({error})") from None
    package = table.get("package")
    if not isinstance(package, dict) or not {"name", "version"} <= package.keys():
        raise StudyError(f"{path}: no [package] table with name and version")
    rows = table.get("value")
    if not isinstance(rows, list) or not rows:
        raise StudyError(f"{path}: no [[value]] rows")
    names = set()
    for index, row in enumerate(rows, 1):
        where = f"{path}: row {index}"
        if not isinstance(row, dict) or set(row) != ROW_FIELDS:
            raise StudyError(f"{where} must have exactly the fields {sorted(ROW_FIELDS)}")
        if not isinstance(row["package"], dict) or set(row["package"]) != {"file", "symbol"}:
            raise StudyError(f"{where}: package must give file and symbol")
        if not isinstance(row["kit"], dict) or set(row["kit"]) != {"file", "key"}:
            raise StudyError(f"{where}: kit must give file and key")
        texts = [row["group"], row["name"], row["unit"], *row["package"].values(), *row["kit"].values()]
        if not all(isinstance(text, str) and text for text in texts):
            raise StudyError(f"{where}: every field must be a text or a table of texts")
        if row["unit"] not in UNITS:
            raise StudyError(f"{where}: unit {row['unit']!r} is not one of {sorted(UNITS)}")
        if row["name"] in names:
            raise StudyError(f"{where}: {row['name']!r} is named twice")
        names.add(row["name"])
    return package, rows


class Study:
    def __init__(self, table=TABLE, package_root=None, pdk_root=None):
        self.table = Path(table)
        self.package, self.entries = load_table(self.table)
        if package_root is None:
            package_root = installed_root(self.package["name"], self.package["version"])
        self.package_root = Path(package_root)
        self.kit = kit_folder(pdk_root)
        self._files = {}

    def read(self, path, reader):
        # a file that failed to read fails again for every row that names it
        if path not in self._files:
            try:
                self._files[path] = reader(path)
            except StudyError as error:
                self._files[path] = error
        if isinstance(self._files[path], StudyError):
            raise self._files[path]
        return self._files[path]

    def package_value(self, entry):
        return evaluate(self.read(self.package_root / entry["file"], PythonSource), entry["symbol"])

    def kit_value(self, entry, unit):
        path = self.kit / entry["file"]
        if path.suffix == ".py":
            return evaluate(self.read(path, PythonSource), entry["key"])
        if path.suffix not in READERS:
            raise StudyError(f"{path}: no reader for {path.suffix or 'a file without a suffix'}")
        return self.read(path, READERS[path.suffix]).value(entry["key"], unit)

    @cached_property
    def rows(self):
        rows, errors = [], {}
        for entry in self.entries:
            try:
                package = self.package_value(entry["package"])
                kit = self.kit_value(entry["kit"], entry["unit"])
                layer = entry["unit"] == "layer"
                if isinstance(package, tuple) != layer or isinstance(kit, tuple) != layer:
                    raise StudyError(f"unit {entry['unit']}, but the values are {number(package)} and {number(kit)}")
            except StudyError as error:
                errors.setdefault(str(error), []).append(entry["name"])
                continue
            rows.append(Row(entry["group"], entry["name"], entry["unit"], entry["package"]["file"],
                            entry["package"]["symbol"], entry["kit"]["file"], entry["kit"]["key"], package, kit))
        if errors:
            lines = []
            for message, names in errors.items():
                shown_names = names[:3] + ([f"{len(names) - 3} more rows"] if len(names) > 3 else [])
                lines.append(f"{listing(shown_names)}: {message}")
            raise StudyError("\n".join(lines))
        return rows

    @cached_property
    def deck_keys(self):
        """Rule-table keys that a rule file of the DRC deck reads."""
        folder = self.kit / RULE_DECKS
        files = sorted(folder.rglob("*.drc"))
        if not files:
            raise StudyError(f"{folder}: no rule files")
        return {key for path in files for key in re.findall(r"drc_rules\[['\"](\w+)['\"]\]", read_text(path))}


def largest(rows):
    """The row of the greatest relative difference; the first in table order on a tie."""
    best = None
    for row in rows:
        if row.relative is not None and (best is None or abs(row.relative) > abs(best.relative)):
            best = row
    return best


# report

def number(value):
    if isinstance(value, tuple):
        return f"{value[0]}/{value[1]}"
    return f"{value:g}"


def difference(row):
    if row.same:
        return "none"
    if row.layer:
        return "differs"
    if row.relative is None:
        return f"{row.absolute:+g} (the kit's value is 0)"
    return f"{row.absolute:+g} ({row.relative * 100:+.1f} %)"


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def report(study):
    rows = study.rows
    deck_table = f"{RULE_DECKS}/sg13g2_tech_default.json"
    unread = sorted({row.kit_key.split(".")[-1] for row in rows
                     if row.kit_file == deck_table and row.kit_key.split(".")[-1] not in study.deck_keys})
    differing = [row for row in rows if not row.same]
    worst = largest(rows)
    name, version = study.package["name"], study.package["version"]
    lines = [f".. generated by zocal/kitconst.py (make kit-constants) from {shown(study.table)}",
             f"   on {name} {version} and the kit under $PDK_ROOT/{KIT}; rerun it rather than editing", ""]
    lines += ["Kit constants in ihp-gdsfactory", "===============================", ""]
    lines += wrap(
        f"{name} {version} hard-codes resistor sheet values, layout rule values and layer numbers in its"
        " technology table, in its resistor and HBT cells and in its SAX model constants. The sheet values,"
        " the named geometry constants of the rsil, rppd, rhigh and npn13G2 cells, the contact, via, metal and"
        " MOSFET rules of the technology table and the layers that those cells draw are compared here with the"
        " kit's own values: the typical corner of the ngspice resistor library, the rule table of the KLayout DRC"
        " deck, the PyCell technology file where the value is a device limit, the kit's npn13G2 PyCell and the"
        " layer properties. The constants of the RF transistors, inductors, pads and seal ring are not compared."
        " Zocal takes every value from the kit and none from ihp-gdsfactory, so the differences are reported and"
        " are never pass marks.")
    lines.append("")
    lines += wrap(
        f"The package's files are read as source text and never imported. Paths on the {name} side are inside"
        f" the installed package, and paths on the kit side are under ``$PDK_ROOT/{KIT}``. The DRC deck merges"
        " the PyCell library's copy of the rule table with its own, and its own wins, so the deck's own table is"
        " the one read. A difference is the ihp-gdsfactory value minus the kit's, and the relative difference is"
        " taken against the kit's value.")
    lines.append("")
    lines += [".. list-table::", "   :header-rows: 1", "   :widths: 22 26 26 8 8 6 12", ""]
    header = ["value", f"{name} source", "kit source", name, "kit", "unit", "difference"]
    for cells in [header] + [[row.name, f"``{row.package_file}`` ``{row.package_symbol}``",
                              f"``{row.kit_file}`` ``{row.kit_key}``", number(row.package_value),
                              number(row.kit_value), row.unit, difference(row)] for row in rows]:
        lines += [f"   * - {cells[0]}"] + [f"     - {cell}" for cell in cells[1:]]
    lines += ["", "Differences", "-----------", ""]
    summary = f"{len(differing)} of the {len(rows)} compared values {'differs' if len(differing) == 1 else 'differ'}."
    if worst is not None and not worst.same:
        summary += (f" The largest relative difference is in the {worst.name}, where {name} has"
                    f" {number(worst.package_value)} and the kit {number(worst.kit_value)} ({worst.unit}).")
    lines += wrap(summary) + [""]
    for group in dict.fromkeys(row.group for row in rows):
        members = [row for row in rows if row.group == group]
        changed = [row.name for row in members if not row.same]
        if changed:
            verb = "differs" if len(changed) == 1 else "differ"
            text = f"{group[0].upper() + group[1:]}: {len(changed)} of {len(members)} {verb} ({listing(changed)})."
        else:
            text = f"{group[0].upper() + group[1:]}: all {len(members)} agree."
        lines += wrap("- " + text, indent="  ")
    lines.append("")
    if unread:
        lines += wrap(
            "No rule file of the DRC deck reads these keys of its rule table, so they are compared as the table"
            " states them, and the deck's extra rules check them, where at all, with numbers of their own:"
            f" {listing(unread)}.")
        lines.append("")
    return "\n".join(lines)


def wrap(text, width=100, indent=""):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = indent + word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m zocal.kitconst")
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--out", type=Path, default=REPORT)
    parser.add_argument("--package-root", type=Path,
                        help="folder that holds the package's ihp/ (default: the installed one)")
    parser.add_argument("--pdk-root", help="folder that holds ihp-sg13g2 (default: $PDK_ROOT)")
    arguments = parser.parse_args(argv)
    try:
        study = Study(arguments.table, arguments.package_root, arguments.pdk_root)
        text = report(study)
    except StudyError as error:
        for line in str(error).splitlines():
            print(f"kit-constants: error: {line}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    differing = sum(not row.same for row in study.rows)
    print(f"kit-constants: {len(study.rows)} values compared, {differing} differ; "
          f"differences are reported, not judged; wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
