import csv
import dataclasses
import decimal
import hashlib
import json
import re
import tomllib
from pathlib import Path

from meadow import design as designs
from meadow.views.ports import port_table

FIGURE_LINE = re.compile(r"([a-z_][a-z0-9_]*) = (\S+)")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"(\S+) sample (\d+)")


class DatasheetError(designs.DesignError):
    status = 2


def number(text, where):
    try:
        value = decimal.Decimal(text)
    except decimal.InvalidOperation:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not value.is_finite():
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def existing(path, what):
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path}: no such file ({what})")
    if not path.is_file():
        raise DatasheetError(f"{path}: not a file ({what})")
    return path


# REPORT
@dataclasses.dataclass
class Report:
    path: Path
    name: str
    verdict: str
    inputs: dict
    items: dict  # spec item name to its entry

    @property
    def folder(self):
        return self.path.parent

    def item_state(self, row):
        item = self.items.get(row)
        if item is None:
            return None
        if item["status"] == "fail" and item.get("pending"):
            return "pending"
        return item["status"]


def read_report(path, cell):
    path = existing(path, "sign-off report")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path}: not a sign-off report (a JSON object is expected)")

    missing = [key for key in ("name", "verdict", "inputs", "checks") if key not in data]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)} in the report")
    if not isinstance(data["name"], str) or not isinstance(data["verdict"], str):
        raise DatasheetError(f"{path}: name and verdict must be strings")
    if data["name"] != cell:
        raise DatasheetError(f"{path}: the report of {data['name']}, not of {cell}")
    inputs = data["inputs"]
    if not isinstance(inputs, dict) or not all(isinstance(digest, str) for digest in inputs.values()):
        raise DatasheetError(f"{path}: inputs must map each file to its sha256")
    checks = data["checks"]
    spec = checks.get("spec") if isinstance(checks, dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise DatasheetError(f"{path}: no spec check with items in the report")

    items = {}
    for item in spec["items"]:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or "status" not in item:
            raise DatasheetError(f"{path}: a spec item without a name or status: {json.dumps(item)[:80]}")
        items[item["name"]] = item
    return Report(path, data["name"], data["verdict"], inputs, items)


def changed_inputs(report, root="."):
    """Inputs whose file is missing or whose sha256 differs from the report's."""
    changed = []
    for name, digest in sorted(report.inputs.items()):
        path = Path(root) / name
        if not path.is_file():
            changed.append((name, "missing"))
        elif hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append((name, "changed"))
    return changed


# VALUES
@dataclasses.dataclass
class Value:
    row: str
    where: str
    text: str
    unit: str
    netlist: str
    line: int

    @property
    def value(self):
        return decimal.Decimal(self.text)

    @property
    def sample(self):
        match = SAMPLE.fullmatch(self.where)
        return int(match[2]) if match else None


def read_values(path):
    path = existing(path, "values of the specification rows")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}:1: the header must be {','.join(VALUES_HEADER)}")
    values = []
    for index, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER) or not fields[0] or not fields[1]:
            raise DatasheetError(f"{path}:{index}: unparsed line {','.join(fields)!r}")
        number(fields[2], f"{path}:{index}")
        values.append(Value(fields[0], fields[1], fields[2], fields[3], fields[4], index))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


# CONFIGURATION
@dataclasses.dataclass
class Row:
    name: str
    figure: str
    about: str
    unit: str
    minimum: decimal.Decimal | None
    maximum: decimal.Decimal | None
    stretch: bool
    samples: int | None
    statistic: str | None
    corners: list | None
    source: str

    @property
    def limit_text(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum} to {self.maximum}"
        if self.maximum is not None:
            return f"at most {self.maximum}"
        return f"at least {self.minimum}"


@dataclasses.dataclass
class Config:
    path: Path
    files: list
    rows: list
    corners: list
    ports: list
    benches: list
    corner_entries: dict


def load_toml(path, files):
    path = existing(path, "sign-off configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        load_toml(name, files)
    files.append((path, data))


def limit(value, where):
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DatasheetError(f"{where}: the limit {value!r} is not a number")
    return decimal.Decimal(repr(value))


def read_config(path, cell):
    """Rows, corners and the cell's ports, included files first as signoff reads them."""
    files = []
    load_toml(path, files)
    rows, corners, ports, benches, entries = [], [], None, [], {}
    for file, data in files:
        for entry in data.get("spec", []):
            where = f"{file}: row {entry.get('name')}"
            if "name" not in entry or "figure" not in entry:
                raise DatasheetError(f"{file}: a [[spec]] row without a name or figure")
            minimum, maximum = limit(entry.get("min"), where), limit(entry.get("max"), where)
            if minimum is None and maximum is None:
                raise DatasheetError(f"{where}: no min or max")
            rows.append(Row(entry["name"], entry["figure"], entry.get("about", entry["name"]), entry.get("unit", ""),
                            minimum, maximum, bool(entry.get("stretch", False)), entry.get("samples"),
                            entry.get("statistic"), entry.get("corners"), str(file)))
        for entry in data.get("corner", []):
            corners.append(entry["name"])
            entries[entry["name"]] = entry
        benches += [entry["name"] for entry in data.get("bench", [])]
        for entry in data.get("cell", []):
            if entry.get("name") == cell:
                ports = entry.get("ports", "").split()
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    if not ports:
        raise DatasheetError(f"{path}: no [[cell]] {cell} with ports")
    return Config(Path(path), [str(file) for file, _ in files], rows, corners, ports, benches, entries)


# PORTS
def read_ports(path, ports):
    """The table under the heading Ports, as the views read it, which must list the cell's ports."""
    rows = port_table(existing(path, "design note with the port table"))
    named = [name for _, name, _, _ in rows]
    if sorted(named) != sorted(ports):
        raise DatasheetError(f"{path}: the port table lists {' '.join(named)}, the cell has {' '.join(ports)}")
    return ["Pin", "Direction", "Description"], [[name, direction, text] for _, name, direction, text in rows]


# PENDING
def read_pending(path, cell):
    """Rows naming the cell (or a variant of it) or the project's own meadow items."""
    path = existing(path, "pending list")
    found = []
    for index, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or ":" not in parts[0]:
            raise DatasheetError(f"{path}:{index}: unparsed line {line!r}")
        key, reason = parts[0], parts[1].strip()
        owner = key.split(":", 1)[0]
        if owner in (cell, "meadow") or owner.startswith(f"{cell}-"):
            found.append((key, reason))
    return found


# RUN LOGS
def run_figures(path):
    """Every 'name = number' line of a run's log, in order, as printed."""
    path = existing(path, "run log")
    figures = {}
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = FIGURE_LINE.fullmatch(line.strip())
        if match:
            number(match[2], f"{path}:{index}")
            figures.setdefault(match[1], []).append(match[2])
    return figures


def run_figure(path, name):
    figures = run_figures(path)
    if name not in figures:
        raise DatasheetError(f"{path}: no line '{name} = number'")
    if len(figures[name]) != 1:
        raise DatasheetError(f"{path}: {len(figures[name])} lines '{name} = number'")
    return figures[name][0]
