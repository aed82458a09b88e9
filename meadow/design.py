import dataclasses
import math
import tomllib
from pathlib import Path

from meadow import pdk


class DesignError(Exception):
    pass


KINDS = {"nfet", "pfet"}
GRID_NM = 10  # drawing grid of the kit's Magic device generators


@dataclasses.dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    w: float
    l: float
    fingers: int = 1
    stack: int = 1
    role: str = ""

    @property
    def model(self):
        return pdk.kit().model(self.kind)

    def instances(self):
        count = self.stack if self.stack > 1 else self.fingers
        if count == 1:
            return [f"X{self.name}"]
        return [f"X{self.name}_{index + 1}" for index in range(count)]


@dataclasses.dataclass(frozen=True)
class Capacitor:
    name: str
    w: float
    l: float
    fingers: int = 1
    role: str = ""

    model = "sky130_fd_pr__cap_mim_m3_1"

    def instances(self):
        if self.fingers == 1:
            return [f"X{self.name}"]
        return [f"X{self.name}_{index + 1}" for index in range(self.fingers)]

    def farads(self, passives="nominal"):
        area, change = pdk.kit().mim(passives)
        return area * (self.w + change) * (self.l + change) * self.fingers


@dataclasses.dataclass(frozen=True)
class Layout:
    floorplan: str
    nets: dict  # role: net
    devices: dict  # role: tuple of device names


@dataclasses.dataclass(frozen=True)
class Design:
    cell: str
    cdet_ff: float
    ibias_na: float
    ikrum_na: float
    devices: dict
    capacitors: dict
    source: str
    parasitics: dict = dataclasses.field(default_factory=dict)
    layout: Layout | None = None


def nanometres(value, what, error=DesignError):
    scaled = round(value * 1000)
    if abs(scaled - value * 1000) > 1e-6 or scaled % GRID_NM:
        raise error(f"{what} = {value} um is not on the {GRID_NM} nm grid that the generators need")
    return scaled


def _number(table, key, where, low, high=None):
    if key not in table:
        raise DesignError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: '{key}' must be a number, not {value!r}")
    # Refuse nan and inf first, because TOML reads both as floats and nan
    # fails both comparisons of the range check.
    if not math.isfinite(value):
        raise DesignError(f"{where}: '{key}' = {value} is not a finite number")
    if value < low or (high is not None and value > high):
        raise DesignError(f"{where}: '{key}' = {value} is outside {low} to {high}")
    return float(value)


def _size(table, key, where, low, high):
    value = _number(table, key, where, low, high)
    nanometres(value, f"{where}: '{key}'")
    return value


def _count(table, key, where):
    value = table.get(key, 1)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DesignError(f"{where}: '{key}' must be a whole number of at least 1, not {value!r}")
    return value


def _transistor(name, table):
    where = f"device {name}"
    if not isinstance(table, dict):
        raise DesignError(f"{where}: expected a table")
    unknown = set(table) - {"kind", "w", "l", "fingers", "stack", "role"}
    if unknown:
        raise DesignError(f"{where}: unknown keys {sorted(unknown)}")
    kind = table.get("kind")
    if kind not in KINDS:
        raise DesignError(f"{where}: 'kind' must be one of {sorted(KINDS)}, not {kind!r}")
    fingers = _count(table, "fingers", where)
    stack = _count(table, "stack", where)
    if fingers > 1 and stack > 1:
        raise DesignError(f"{where}: give either fingers or stack, not both")
    # thick-oxide limits of the kit's model bins
    return Transistor(name, kind, _size(table, "w", where, 0.42, 100.0), _size(table, "l", where, 0.5, 20.0),
                      fingers, stack, str(table.get("role", "")))


def _capacitor(name, table):
    where = f"capacitor {name}"
    if not isinstance(table, dict):
        raise DesignError(f"{where}: expected a table")
    unknown = set(table) - {"w", "l", "fingers", "role"}
    if unknown:
        raise DesignError(f"{where}: unknown keys {sorted(unknown)}")
    return Capacitor(name, _size(table, "w", where, 2.0, 30.0), _size(table, "l", where, 2.0, 30.0),
                     _count(table, "fingers", where), str(table.get("role", "")))


REQUIRED_DEVICES = ["m1", "m2", "m3", "m4", "m5", "m6", "m7", "m8", "m9", "m10", "m11", "m12", "m13", "m14",
                    "mpb", "mpn", "mnb", "mkp", "mkl", "mkd", "mpr", "mr"]
REQUIRED_CAPACITORS = ["cf", "ck", "ctail", "cref"]
# matched groups, each with the keys that must agree; a mirror's diode comes first
MATCHED = [
    ("input pair", ("m1", "m2"), ("kind", "w", "l", "fingers", "stack")),
    ("mirror on ibias", ("mpb", "m5", "m12", "mpn", "mpr"), ("kind", "w", "l")),
    ("mirror on nb", ("mnb", "m10", "m8"), ("kind", "w", "l")),
    ("mirror on kb", ("mkd", "m13"), ("kind", "w", "l")),
    ("mirror on ikrum", ("mkp", "mkl", "m14"), ("kind", "w", "l")),
]
# nodes of the schematic that a parasitic allowance may name, and cf for the coupling across C_F
PARASITIC_NODES = ["in", "out", "fold", "gp", "nb", "tail", "nk", "cf"]
TABLES = ["design", "device", "capacitor", "parasitics", "layout"]
DESIGN_KEYS = ["cell", "cdet_ff", "ibias_na", "ikrum_na"]
LAYOUT_KEYS = ["floorplan", "nets", "devices"]


def _plain(value):
    return isinstance(value, str) and value.isidentifier()


def _layout(table, devices, path):
    unknown = sorted(set(table) - set(LAYOUT_KEYS))
    if unknown:
        raise DesignError(f"{path}: [layout] has unknown keys {unknown} (known: {', '.join(LAYOUT_KEYS)})")
    if "floorplan" not in table:
        raise DesignError(f"{path}: [layout] 'floorplan' is missing")
    if not _plain(table["floorplan"]):
        raise DesignError(f"{path}: [layout] 'floorplan' must be a plain name, not {table['floorplan']!r}")
    for key in ("nets", "devices"):
        if not isinstance(table.get(key, {}), dict):
            raise DesignError(f"{path}: [layout] '{key}' must be the table [layout.{key}], not {table[key]!r}")

    nets = dict(table.get("nets", {}))
    for role, net in nets.items():
        if not _plain(net):
            raise DesignError(f"{path}: [layout.nets] '{role}' must name one net, not {net!r}")

    roles = {}
    for role, names in table.get("devices", {}).items():
        names = [names] if isinstance(names, str) else names
        if not isinstance(names, list) or not names or not all(_plain(name) for name in names):
            raise DesignError(f"{path}: [layout.devices] '{role}' must name a device or a list of devices, not {names!r}")
        unknown = [name for name in names if name not in devices]
        if unknown:
            raise DesignError(f"{path}: [layout.devices] '{role}' names {', '.join(unknown)}, not a transistor of the design")
        if len(set(names)) != len(names):
            raise DesignError(f"{path}: [layout.devices] '{role}' names a device twice in {names}")
        roles[role] = tuple(names)
    return Layout(table["floorplan"], nets, roles)


def read_text(path, what, error=DesignError):
    """The UTF-8 text of a file, or one line naming why it cannot be read."""
    path = Path(path)
    article = "an" if what[0] in "aeiou" else "a"
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise error(f"{path}: no such {what}") from None
    except IsADirectoryError:
        raise error(f"{path}: is a directory, not {article} {what}") from None
    except UnicodeDecodeError as problem:
        raise error(f"{path}: not UTF-8 text (byte {problem.object[problem.start]:#04x} at offset {problem.start})") from None
    except OSError as problem:
        raise error(f"{path}: cannot read the {what} ({problem.strerror})") from None


def read_toml(path, what, error=DesignError):
    """The parsed TOML of a file, or one line naming why it cannot be read."""
    path = Path(path)
    text = read_text(path, what, error)
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: not valid TOML ({problem})") from None


def load(path):
    path = Path(path)
    data = read_toml(path, "design file")

    # TABLES AND KEYS
    unknown = sorted(set(data) - set(TABLES))
    if unknown:
        raise DesignError(f"{path}: unknown tables or keys {unknown} (known: {', '.join(TABLES)})")
    for name, table in data.items():
        if not isinstance(table, dict):
            raise DesignError(f"{path}: '{name}' must be the table [{name}], not {table!r}")
    top = data.get("design")
    if top is None:
        raise DesignError(f"{path}: the [design] table is missing")
    unknown = sorted(set(top) - set(DESIGN_KEYS))
    if unknown:
        raise DesignError(f"{path}: [design] has unknown keys {unknown} (known: {', '.join(DESIGN_KEYS)})")
    cell = top.get("cell")
    if not isinstance(cell, str) or not cell.isidentifier():
        raise DesignError(f"{path}: [design] 'cell' must be a plain name, not {cell!r}")

    devices = {name: _transistor(name, table) for name, table in data.get("device", {}).items()}
    capacitors = {name: _capacitor(name, table) for name, table in data.get("capacitor", {}).items()}
    missing = [name for name in REQUIRED_DEVICES if name not in devices]
    missing += [name for name in REQUIRED_CAPACITORS if name not in capacitors]
    if missing:
        raise DesignError(f"{path}: devices missing from the design: {', '.join(missing)}")
    extra = sorted(set(devices) - set(REQUIRED_DEVICES)) + sorted(set(capacitors) - set(REQUIRED_CAPACITORS))
    if extra:
        raise DesignError(f"{path}: devices that the schematic has no place for: {', '.join(extra)}")

    for group, names, keys in MATCHED:
        first = devices[names[0]]
        for name in names[1:]:
            for key in keys:
                if getattr(devices[name], key) != getattr(first, key):
                    raise DesignError(f"{path}: the {group} must be of equal units, but {first.name} and {name} "
                                      f"differ in {key} ({getattr(first, key)} and {getattr(devices[name], key)})")

    parasitics = data.get("parasitics", {})
    unknown = sorted(set(parasitics) - set(PARASITIC_NODES))
    if unknown:
        raise DesignError(f"{path}: [parasitics] names nodes that the schematic does not have: {', '.join(unknown)}")
    parasitics = {node: _number(parasitics, node, "[parasitics]", 0.0, 10000.0) * 1e-15 for node in parasitics}

    # a design without [layout] still renders and sizes, and the layout command refuses it
    layout = _layout(data["layout"], devices, path) if "layout" in data else None

    return Design(cell, _number(top, "cdet_ff", "[design]", 0.0, 1000.0), _number(top, "ibias_na", "[design]", 1.0, 10000.0),
                  _number(top, "ikrum_na", "[design]", 0.1, 1000.0), devices, capacitors, path.as_posix(), parasitics, layout)
