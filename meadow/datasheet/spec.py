import dataclasses
import decimal

from meadow.datasheet.sources import DatasheetError


@dataclasses.dataclass
class Margin:
    value: object  # sources.Value
    amount: decimal.Decimal  # in the row's unit, negative when missed
    bound: decimal.Decimal  # the limit that binds

    @property
    def met(self):
        return self.amount >= 0

    @property
    def percent(self):
        if self.bound == 0:
            return None
        return self.amount / abs(self.bound) * 100


def margin(row, value):
    figure = value.value
    distances = []
    if row.maximum is not None:
        distances.append((row.maximum - figure, row.maximum))
    if row.minimum is not None:
        distances.append((figure - row.minimum, row.minimum))
    amount, bound = min(distances, key=lambda distance: distance[0])
    return Margin(value, amount, bound)


def worst(row, values):
    """The value nearest to a limit or furthest past it; the first of equals."""
    if not values:
        raise DatasheetError(f"row {row.name}: no values")
    found = None
    for value in values:
        candidate = margin(row, value)
        if found is None or candidate.amount < found.amount:
            found = candidate
    return found


def least(values):
    found = values[0]
    for value in values[1:]:
        if value.value < found.value:
            found = value
    return found


def greatest(values):
    found = values[0]
    for value in values[1:]:
        if value.value > found.value:
            found = value
    return found


def short(amount, digits=4):
    if amount == 0:
        return "0"
    return f"{float(amount):.{digits}g}"


@dataclasses.dataclass
class Line:
    """One row of the specification as the datasheet shows it."""
    row: object  # sources.Row
    kind: str  # corners, samples, other or absent
    values: list
    by_corner: dict
    worst: Margin | None
    signoff: str

    @property
    def status(self):
        if self.worst is None:
            return "not measured"
        return "met" if self.worst.met else "missed"


def lines(config, values, report, samples=None):
    """Every row of the configuration with its values; values of unknown rows are refused.

    samples, where given, is the count of a run with --samples in place of each row's own.
    """
    known = {row.name for row in config.rows}
    for value in values:
        if value.row not in known:
            raise DatasheetError(f"values.csv:{value.line}: row {value.row} is not in {config.path}")

    found = []
    for row in config.rows:
        mine = [value for value in values if value.row == row.name]
        state = report.item_state(row.name) if report else None
        if report and state is None and not row.stretch:
            raise DatasheetError(f"{report.path}: no spec item {row.name}, which {row.source} lists")
        signoff = "stretch" if row.stretch else state

        if not mine:
            if state == "pass":
                raise DatasheetError(f"{report.path}: row {row.name} passed, but values.csv holds no value of it")
            found.append(Line(row, "absent", [], {}, None, signoff))
            continue

        by_corner = {}
        if row.samples and not row.statistic:
            kind = "samples"
            if any(value.sample is None for value in mine):
                raise DatasheetError(f"values.csv:{mine[0].line}: row {row.name} holds a value that is not a sample")
            count = samples or row.samples
            if sorted(value.sample for value in mine) != list(range(1, count + 1)):
                raise DatasheetError(f"values.csv: row {row.name} holds {len(mine)} samples, not samples 1 to {count}")
        elif all(value.where in config.corners for value in mine):
            kind = "corners"
            for value in mine:
                by_corner.setdefault(value.where, []).append(value)
            expected = row.corners or config.corners
            missing = [corner for corner in expected if corner not in by_corner]
            if missing and state == "pass":
                raise DatasheetError(f"values.csv: row {row.name} passed with no value at {', '.join(missing)}")
        else:
            kind = "other"
        found.append(Line(row, kind, mine, by_corner, worst(row, mine), signoff))
    return found
